# Macro transients stopping on the extracted row

The CI run of df88ee5 on 2026-12-25 (extracted row in all 16 places, bitline margin of 12 stages, 50 ps step from 0.3 to 7.5 ns after every edge that starts an access, reltol 1e-3, KLU) ran the function bench to its end with no error at tt, sf and fs, and 21 of the 22 retention runs with no bit error. Four macro transients stopped with 'timestep too small', each with a Newton iterate that ngspice blamed on a node of the bench's clock buffer or on CLK:

| bench | corner | stopped at | after the edge | step limit there |
|---|---|---|---|---|
| function | ss | 1380.67 ns | 10.67 ns, 0.67 ns after CLK fell | circuit's edges |
| function | ff | 1972.33 ns | 2.33 ns | 50 ps |
| retention, pattern 0, 1.08 V | ss | 135.11 ns | 5.11 ns | 50 ps |
| power | tt | 233.14 ns | 3.14 ns | 50 ps |

The same benches on the schematic row, with a bitline margin of 4 stages and the window closing at 5.0 ns, had run to their end at every corner (see the note on the step window), so the stops are not a matter of the window alone: three of the four fell where the step was already held to 50 ps. The access bench, which reads at reltol 1e-4, never stopped. The power bench now runs at reltol 1e-4 too, at about twice the CPU per cycle. The function bench cannot take that cost within CI's time, so a cure for the function and retention runs at ss and ff is still to be found.

The same CI run also left two hold_snm samples at ss, -40 C (16 and 26) without an operating point, and five read_margin samples (tt 13, ff 25 and 29, sf 6 and 27) without a figure. At the time this was put down to an operating point of the read deck that needed gmin stepping; hand runs later showed that this held only for tt 13, whose offset search needed it, and that the other four searches stopped with 'timestep too small' at a 50 ps step (see the note on the read margin bench's operating point).

Two changes were tried by hand on the retention run that stopped, at ss, 1.08 V, pattern 0, with `signoff sim signoff/tisane.toml retention --corner ss --at vdd=1.08 --at pattern=0`. With the step in the window held to 25 ps instead of 50 ps, it ran to its end with no bit error, at 28.2 s of CPU a cycle against 22 s. At reltol 1e-4 it also ran to its end with no bit error, at 49.7 s a cycle. With 25 ps and a second window around the clock's fall, which the function stop at ss calls for, it ran to its end with no bit error at 32.8 s a cycle. That last recipe is what the macro benches now use.

With that recipe the function bench ran to its end at ss and at ff, by hand with `signoff sim signoff/tisane.toml function --corner X`, three simulations on the machine. Both had 0 bit errors, 0 cell errors, 0 reset errors and 0 rows left selected. The run at ss took 31.5 s and 1,519 iterations a cycle, and the run at ff 26.6 s and 1,290.

## Result

In the CI run of fc5106d on 2026-12-26, with the 25 ps step, the window at the clock's fall and power at reltol 1e-4, every macro transient ran to its end: function at all five corners, the 20 retention runs and the two at 0.95 V, power and access, with no bit, cell or read error. A function cycle cost 28.6 to 33.1 s of CPU there, against 17.7 to 19.1 s with the 50 ps window in the CI run of df88ee5.
