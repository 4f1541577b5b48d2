# Start-up bench on a steady supply

The first runs of the start-up calibration bench did not ramp the supply. The bench set t_ramp = 1 us, but the shared channel include also set t_ramp = 0 as a default, and ngspice takes the later .param, so the supply was at VDD from t = 0 and the operating-point servo was on. The runs read as a settled start with a late release, which is why they stored the same codes as the settled reference. It was found by reading the initial transient solution of the log, which showed VDD at 1.32 V at ff_hot.

Fix: the include no longer defines t_ramp, and every bench that includes it sets its own. The initial solution of the start-up runs now shows VDD at 0 V.
