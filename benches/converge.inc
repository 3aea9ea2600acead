* The integrating nodes sit on cascoded loads of under 1 nS and the two-integrator loop has a
* DC gain near 1e6, so Newton steps converge slowly. When they run out, ngspice falls back to
* gmin stepping, whose trial points push the resistor bodies outside their model's range and
* void the run. A 10 GOhm shunt on every node (0.04% of gm_q) and 500 iterations let the
* operating point converge directly. The power-down bench leaves the shunt out, since it
* would hide a floating node there.
.option rshunt=1e10 itl1=500
