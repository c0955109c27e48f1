# Retention write deck ran five times slower

Giving `tran` a start time for the saved window shrank ngspice's default maximum step to (tstop - tstart) / 50, about 10 ps, and the write deck of the retention bench ran about five times slower.

The maximum step is now given explicitly (1 ns), so the circuit's edges set the step.
