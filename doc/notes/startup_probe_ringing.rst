Start-up probe currents rang
============================

Trapezoidal integration made the probe currents of the startup bench alternate by about 1 nA from
step to step, which read as a branch current that never settled. The bench now runs with gear
integration.
