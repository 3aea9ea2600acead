* Newton steps converge slowly on the two-integrator loop, whose DC gain is near 1e6, so the
* iteration limit is raised. The gmin-stepping fallback must never run, because its trial
* points drive the behavioural resistor bodies outside their model and void the run.
.option itl1=500
