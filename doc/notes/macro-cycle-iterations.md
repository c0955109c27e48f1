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
