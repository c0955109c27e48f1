# Iterations of a macro cycle

Every macro transient (function, retention, power, access) holds its step at 25 ps over fixed windows of each cycle that opens a row and leaves it to the circuit's edges elsewhere (see the note on the step window). A cycle's CPU follows its Newton iterations, and nearly all of them are spent inside the windows.

## Measurement

The decks were those that `signoff sim` wrote at commit 403715d (extracted row, schematic periphery), cut to their first cycles and run by hand with `ngspice -b`, with `rusage` printed at every pause of the control loop. The function deck is the 105-cycle bench of that commit, whose first cycles are writes. The retention decks read a new row from standby in every cycle. At ff the retention deck is the one with the standby supply at 0.95 V, which ramps to 1.32 V 6 ns before the first edge. Other simulations shared the machine, so the CPU seconds vary by about a factor of two between runs and the iterations are the measure.

The tolerances in force are those of the kit's header and ngspice's defaults, except where a bench sets its own.

| option | function, power | retention, access (read deck) |
|---|---|---|
| reltol | 1e-3 (power 1e-4) | 1e-3 (access 1e-4) |
| abstol | 1e-12 | 1e-21 |
| gmin | 1e-12 | 1e-21 |
| vntol | 1e-6 | 1e-6 |
| chgtol | 1e-14 | 1e-14 |
| trtol | 7 | 7 |
| itl4 | 10 | 10 |
| method | gear, order 2 | gear, order 2 |
| solver | KLU | KLU |

## Events of a cycle

Times are in ns after the rising edge, read from the saved waveforms at the half supply (VPWR at 95 % and VGND at 5 % of the supply). The function cycles are writes of row 0 and the retention cycles are reads of rows 1 to 3.

| event | ff, 1.32 V, 125 C | ss, 1.08 V, -40 C |
|---|---|---|
| PREB rises (precharge off) | 0.52 | 1.12 |
| SEL rises | 0.81 | 1.74 |
| VGND of a standby row recovered | 0.91 | 1.85 |
| VPWR of a standby row recovered | 1.25 | 2.74 |
| WL rises | 1.67 | 3.85 |
| SAE fires (read) | 2.32 | 5.02 |
| a write's flip, VGND at its peak | 2.07 | 4.85 |
| a write's flip, VGND back under 5 % | 2.54 | 5.5 |
| a write's flip, VPWR back over 95 % | 3.55 | 4.6 |
| WL falls | 3.15 | 6.71 |
| PREB falls (precharge on) | 3.48 | 7.44 |

The access bench prints the rails at WL rise and at SAE, and at ss it gave the same access time (5.23 ns) as the CI run of dc0d715.

At the clock's fall the truncation error held the step under 25 ps for 0.25 ns at both corners (about twice the points of the held step in that interval), as the clock buffer, the input buffers and the registers' master latches switch, and did not limit it after 1 ns.

## Iterations before

Per cycle, averaged over 5 function cycles and 4 retention cycles at ss and 5 function cycles and 1 retention cycle at ff. Windows are in ns after the edge.

| bench, corner | held 0.3 to 7.5 (function 11.5) | free 7.5 to 9.8 | held 9.8 to 11.5 | free to the next edge | a cycle |
|---|---|---|---|---|---|
| function, ss | 1,585 it, 455 points | | | 77 it, 24 points | 1,662 it, 479 points |
| function, ff | 1,355 it, 457 points | | | 86 it, 25 points | 1,441 it, 482 points |
| retention, ss | 1,141 it, 289 points | 106 it, 19 points | 257 it, 75 points | 84 it, 25 points | 1,590 it, 408 points |
| retention, ff | 967 it, 290 points | 26 it, 10 points | 214 it, 75 points | 83 it, 24 points | 1,290 it, 399 points |

A held point took 3.3 to 4.0 iterations while the pulse was under way and about 2 where the circuit was quiet (ff after 5.6 ns). The free stretch after the pulse at ss took 5.5 iterations a point, with about 3 points of the 19 rejected by the truncation error.

## Tolerances

Each was tried on the first read of the retention deck at ss, the window as before (289 held points in 0.3 to 7.5 ns), unless noted.

| change | iterations in the window | note |
|---|---|---|
| none | 1,148 | |
| abstol 1e-12 in the transient | 1,146 | |
| abstol 1e-12, vntol 1e-5 | 1,132 | |
| abstol 1e-12, vntol 1e-4 | 1,104 | 4 % fewer |
| method trap | 1,131 | |
| gear order 1 (maxord 1) | 1,732 | 437 points, 99 rejected |
| itl4 25, windows as chosen below | same as without | no point needed more than 10 iterations |
| trtol 2, windows as chosen below | free stretch 476 it, 108 points, 32 rejected | against 329 it, 54 points, 11 rejected |

None lowers the iterations a point by more than a few percent. The iterations are set by reltol on the node voltages at a point that moves by up to a few hundred millivolts a step, and reltol stays as it is. No tolerance changed.

## Windows

Freeing the whole cycle stopped both benches at ss inside the pulse (see the note on free steps through a row's opening), so the window must keep the row's opening, the sense amplifier and a write's flip at ss. A window from 0.5 to 4.5 ns left the sense amplifier at ss to free steps and cost 1,528 iterations in the first retention cycle at ss, because the free stretch to the fall then took 513 iterations with 16 points rejected. The chosen windows are:

| window | from | to | backed by |
|---|---|---|---|
| opening | 0.3 ns after the edge | 5.6 ns after the edge | before PREB and SEL rise at ff (0.52, 0.81 ns), past SAE at ss (5.02 ns) and past a write's flip at ss (5.5 ns) |
| fall | 0.2 ns before the fall | 1.0 ns after the fall | the steps the truncation error shortens (0.25 ns) and the free-step stop 0.67 ns after the fall at ss |

The function bench now uses the same windows. The wordline's fall and the precharge at ss (6.7 to 7.6 ns) run on free steps.

## Iterations after

The same cut decks with the chosen windows, per cycle (2 function cycles, 1 retention cycle).

| bench, corner | held 0.3 to 5.6 | free 5.6 to 9.8 | held 9.8 to 11.0 | free to the next edge | a cycle | before |
|---|---|---|---|---|---|---|
| function, ss | 836 it | 332 it, 12.5 rejected | 198 it | 74 it | 1,440 it, 346 points | 1,662 it |
| function, ff | 808 it | 28 it | 174 it | 84 it | 1,094 it, 304 points | 1,441 it |
| retention, ss | 846 it | 329 it, 11 rejected | 197 it | 78 it | 1,450 it, 345 points | 1,590 it |
| retention, ff | 815 it | 29 it | 174 it | 84 it | 1,102 it, 304 points | 1,290 it |

The cut is 9 to 13 % at ss and 15 to 24 % at ff, far from half. At ss the pulse fills the whole window, and the free stretch after it costs six iterations a point, so narrowing the window further only moves the iterations out of it.

## Validation

The windows were validated with `signoff sim signoff/tisane.toml BENCH` at commit 7fe8b40 (the generators as committed, with the 45-cycle function plan), extracted row, up to four of these runs at a time with other simulations on the machine. The machine carried a load of about 12 on its 8 cores throughout, so the CPU a cycle is well above the CI run of dc0d715 and compares only within this table. Iterations a cycle are the transient's own over the bench's 50 MHz cycles (16.25 for retention). Before, in this session and on the same load, retention at ss, 1.08 V, pattern 0 took 1,560 iterations and 66.8 s a cycle, and access at ss took 2,195 iterations and 135 s a cycle (its read spans 0.95 of a cycle).

| bench | corner | supply, pattern | end reached | bit errors | other figures | CPU a cycle | iterations a cycle |
|---|---|---|---|---|---|---|---|
| retention | ff | 1.08 V, pattern 0 | yes | 0 | cell supply in standby 0.5537 V | 44.7 s | 1,152 |
| retention | ff | 1.32 V, pattern 0 | yes | 0 | cell supply in standby 0.7627 V | 41.1 s | 1,112 |
| retention | ff | 1.08 V, pattern 1 | yes | 0 | cell supply in standby 0.5537 V | 42.6 s | 1,152 |
| retention | ff | 1.32 V, pattern 1 | yes | 0 | cell supply in standby 0.7627 V | 40.7 s | 1,110 |
| retention | fs | 1.08 V, pattern 0 | yes | 0 | cell supply in standby 0.4285 V | 51.2 s | 1,253 |
| retention | fs | 1.32 V, pattern 0 | yes | 0 | cell supply in standby 0.6319 V | 45.3 s | 1,153 |
| retention | fs | 1.08 V, pattern 1 | stopped by hand at 22:50, unfinished | | | | |
| retention | fs | 1.32 V, pattern 1 | stopped by hand at 22:50, unfinished | | | | |
| retention | sf | 1.08 V, pattern 0 | yes | 0 | cell supply in standby 0.5211 V | 47.2 s | 1,230 |
| retention | sf | 1.32 V, pattern 0 | yes | 0 | cell supply in standby 0.7347 V | 43.4 s | 1,128 |
| retention | sf | 1.08 V, pattern 1 | yes | 0 | cell supply in standby 0.5211 V | 46.5 s | 1,230 |
| retention | sf | 1.32 V, pattern 1 | yes | 0 | cell supply in standby 0.7347 V | 45.4 s | 1,129 |
| retention | ss | 1.08 V, pattern 0 | yes | 0 | cell supply in standby 0.3723 V | 49.3 s | 1,457 |
| retention | ss | 1.32 V, pattern 0 | yes | 0 | cell supply in standby 0.5275 V | 43.3 s | 1,257 |
| retention | ss | 1.08 V, pattern 1 | yes | 0 | cell supply in standby 0.3723 V | 53.2 s | 1,462 |
| retention | ss | 1.32 V, pattern 1 | yes | 0 | cell supply in standby 0.5275 V | 48.6 s | 1,241 |
| retention | tt | 1.08 V, pattern 0 | yes | 0 | cell supply in standby 0.6568 V | 47.7 s | 1,288 |
| retention | tt | 1.32 V, pattern 0 | yes | 0 | cell supply in standby 0.8420 V | 44.5 s | 1,151 |
| retention | tt | 1.2 V, standby 0.95 V, pattern 0 | stopped by hand at 22:50, unfinished | | | | |
| retention | tt | 1.08 V, pattern 1 | yes | 0 | cell supply in standby 0.6568 V | 46.9 s | 1,283 |
| retention | tt | 1.32 V, pattern 1 | yes | 0 | cell supply in standby 0.8420 V | 39.8 s | 1,154 |
| access | tt | 1.08 V | yes | | 3.9487 ns; rails at WL -2.63, 4.47 mV; at SAE 2.10, 200.6 mV; split 171.9 mV | 99.6 s | 2,095 |
| access | ss | 1.08 V | yes | | 5.2324 ns; rails at WL -2.63, 3.79 mV; at SAE 1.84, 166.1 mV; split 162.4 mV | 121.7 s | 2,378 |
| access | ff | 1.08 V | yes | | 3.0923 ns; rails at WL -0.64, 6.04 mV; at SAE 8.41, 236.8 mV; split 184.7 mV | 90.7 s | 1,823 |
| access | sf | 1.08 V | yes | | 3.8248 ns; rails at WL -2.31, 5.29 mV; at SAE 1.63, 214.8 mV; split 153.9 mV | 82.5 s | 1,757 |
| access | fs | 1.08 V | yes | | 4.1571 ns; rails at WL 0.58, 4.97 mV; at SAE 8.26, 210.9 mV; split 199.9 mV | 85.4 s | 1,796 |
| retention | tt | 1.2 V, standby 0.95 V, pattern 1 | not started | | | | |
| power | tt | 1.2 V | yes | 0 read errors | 95.03 uW active, 4.27 uW into the pins | 91.3 s | 1,917 |
| function, 45 cycles | ss | 1.08 V | yes | 0 bit, 0 cell, 0 reset | no row left selected | 56.5 s | 1,419 |
| function, 45 cycles | ff | 1.32 V | stopped by hand at 219.8 ns (cycle 10), no error before | | | | |

Every run that reached its end gave the figures of the CI run of dc0d715: access times of 3.95, 5.23, 3.09, 3.82 and 4.16 ns at tt, ss, ff, sf and fs, and at ss every printed digit of the access run before the change, 95.0 uW at tt and no bit error. No transient stopped. Against that CI run the iterations a cycle fell from 1,642 to 1,419 in the function run at ss (the plan is now 45 cycles, not 105) and from 2,093 to 1,917 in power, and retention at ss, 1.08 V fell from 1,560 to 1,457 to 1,462. Access rose by 8 % at ss (2,195 to 2,378), because its read ends at 19 ns and the free steps after 5.6 ns run at its reltol of 1e-4 through the wordline's fall and the precharge.

## Free steps with a tighter truncation tolerance

A lower trtol shortens the steps only where the circuit moves, which could replace the windows. The retention deck of ss, 1.08 V, pattern 0 that `signoff sim` wrote at 0c9d1f2 (eight reads then) was cut to its first 50 ns (two reads) and run by hand with `ngspice -b`, with the step left free over the whole run.

| step control | result | transient iterations to 50 ns |
|---|---|---|
| windows as committed | to the end | 3,010 |
| free, trtol 7 (default) | stopped at 33.47 ns, 3.47 ns after the second edge | |
| free, trtol 2 | to the end | 3,366 |
| free, trtol 1 | to the end | 3,809 |

The tighter tolerance carried both reads through, but at 12 and 27 % more iterations than the windows, so the windows stay. Two reads are too few to show that a free step at trtol 2 holds over whole runs at every corner, and that was not tried.
