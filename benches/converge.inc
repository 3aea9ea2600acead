* Newton steps converge slowly on the two-integrator loop, whose DC gain is near 1e6, so the
* iteration limit is raised. gmin and source stepping are switched off, because their trial
* points drive the behavioural resistor bodies outside their model and void the run. Should
* Newton steps from the hints fail, the operating point comes from a 5 ms transient instead,
* which is 25 times the slowest time constant of the core and lands within a microvolt of the
* DC solution. It is a last resort that costs about 10 s an operating point, and the log then
* says "Transient op started".
.option itl1=500
.control
optran 1 0 0 10u 5m 0
echo "operating-point fallback armed: 5 ms transient"
.endc
