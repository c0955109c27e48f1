# CPU of a CI run

The CI run of dc0d715 took 6,164 s on the machine that submitted it, and a run of .ci/run on a clean clone of 403715d took 8,685 s on another 8-core machine, where the benches held a core for about 1,060 minutes: function 400, read_margin 295, retention 266 and the rest about 100. Nearly all of it was spent in the macro transients and in the read margin's offset search. A macro transient costs a fixed number of Newton iterations a cycle, most of them inside the 25 ps step windows (see the note on the macro cycle's iterations), and one iteration of the whole macro evaluates every one of its 3,100 PSP devices, because ngspice bypasses no OSDI device. The CPU of a run therefore follows the cycles it simulates and the iterations of each cycle.

## Changes

| change | before | after | measured by |
|---|---|---|---|
| function plan | 105 cycles, the checkerboard written into all 64 words first | 45 cycles: every cell started at the checkerboard, writes into every row and column select and into the words of the four corner cells, the reset during a write, the reads and the parked clock as before; every cell compared at the end | `signoff sim signoff/tisane.toml function --corner ss` at b5dacd0, old windows: 0 bit, cell and reset errors, 0 rows selected, 1,627 iterations a cycle |
| step windows | 25 ps from 0.3 to 7.5 ns after each opening edge (function to 11.5 ns) and around the clock's fall | 0.3 to 5.6 ns and 0.2 ns before to 1.0 ns after the fall, in every macro bench | the note on the macro cycle's iterations: 6 to 14 % fewer iterations a cycle at ss, up to 24 % at ff |
| retention reads | one read of every row, 16.25 cycles a run | one read of every other row, 8.25 cycles a run; the even rows with the checkerboard, the odd rows with its inverse, so the two runs of a corner and supply still read every row | ss, 1.08 V, pattern 0 at f4261c3, old windows: 0 bit errors, settled cell supply 372.3 mV, 12,770 iterations against 25,359 for the 16 reads |
| read margin search | eight reads of the whole access a sample | probes from the read's own state ahead of SAE, on the same grid | the note on the read margin search's cost: 0.48 of the CPU of a sample, every offset within one step of the grid |
| function plan, second cut | 45 cycles | 38 cycles: one write into each row (row r on select r mod 4, so that each select takes four rows and all four words), the two far-corner words that those miss, the second of them the write that the reset interrupts, a write on the reset edge that must not happen, the 18 reads, the idle cycle and the parked clock | `signoff sim signoff/tisane.toml function --corner ss` at 90a6f4a: 0 bit, cell and reset errors, 0 rows selected, 1,405 iterations a cycle; the same at ff at 6412e2a with 1,089 |
| parked clock edge | a window at the clock's fall after every opening edge | none after the last edge, where the clock stays high | the note on the stop on resuming after the parked clock edge |
| retention reads, second cut | one read of every other row, 8.25 cycles a run | one read of every fourth row, 4.25 cycles a run; the four runs of a corner (two patterns at two supply ends) read every row once | ss, 1.08 V, pattern 0 at 45b5a07: 0 bit errors, cell supply 372.3 mV, 6,019 iterations against 12,141 for eight reads; ff, 1.32 V, pattern 1: 0, 762.7 mV; all four runs and both 0.95 V runs at sf and at tt: 0 bit errors, cell supplies as before |
| read margin read and probes | the read to 1.1 ns past SAE and each probe to 0.1 ns past the sampling of Q, the state saved when SPB falls | both end once the latch and Q have settled within 5 % of the rails, the state saved when SAEB falls | the note on the read margin's cost by deck: 52 to 41.5 s a sample at ss, 47 to 33 s at ff, every figure within 0.4 mV or one grid step |
| access and model reads, model block decks, standby_op | the access read to 19 ns after the edge, the model's decks to their fixed stops, every node saved before a macro operating point, a 20 ps settle | the reads end once every Q has settled, the model's decks at their last timed event, only the checked nodes saved, standby_op's settle at 60 ps | the note on the CPU of the access, model, standby_op and power benches: 110 to 72 s for access at ss, 232 to 168 s for the model at ss, 89 to 52 s for standby_op at ss, every figure the same or within 0.04 percentage points |

The function plan keeps every write that reaches a new row or column select, and every cell that no write touches is still compared at the end with the checkerboard that it started with. The write of all 64 words stays as `make function-full`, which types out benches/function_full.sp with `scripts/gen_function.py --full` and runs it at every corner.

The retention bench compares every cell of the array with the pattern at the end of each run, as before. What it gave up is the read of each row in every run. After the second cut a row is read once at each corner, with one pattern at one supply end, and its cells are checked in all four runs. Every read is still a row's first access from its standby rails, on every column select in each run, with each word unlike the one before. The rows share one extracted layout and differ only in their decoder paths and neighbours, so a read of each row at each corner keeps every path under test. The bench's rows keep every corner, supply and pattern.

## Runs of the new benches

Run with `signoff sim` on this machine at ed2a788 (function) and b1ab1cb (retention), with 9 to 12 simulations on the 8 cores, so that one iteration took about 40 ms of CPU against 20 ms in the CI run of dc0d715. The iterations compare between machines and the CPU seconds do not.

| bench | corner | result | iterations a cycle | CPU a cycle |
|---|---|---|---|---|
| function | tt | 0 bit, cell and reset errors, 0 rows selected | 1,155 | 49.0 s |
| function | sf | the same | 1,185 | 51.0 s |
| function | fs | the same | 1,216 | 53.3 s |
| function | ss (at 7fe8b40) | the same | 1,419 | 56.5 s |
| retention | tt, 1.08 and 1.32 V, both patterns | 0 bit errors in 4 runs | 1,139 to 1,240 | 47.1 to 51.3 s |
| retention | ss, 1.08 and 1.32 V, both patterns | 0 bit errors in 4 runs | 1,230 to 1,479 | 53.7 to 68.6 s |
| retention | ff, 1.08 V, pattern 0 | 0 bit errors | 1,137 | 52.8 s |

The function run at ff and the other 13 retention runs were stopped when the CI run started, the function run at ff after 26 of its 45 cycles with no error. The windows themselves were run in all 22 retention runs but 4 on the earlier 16-read plan (see the note on the macro cycle's iterations).

## The CI run

The CI run of 2498ce9 on a clean clone (2026-12-26, empty HOME, 8 cores) took 4,797 s of wall time and 614 minutes of CPU, against 6,164 s for the CI run of dc0d715 on another machine and 8,685 s for a clean clone of 403715d on a third. The function runs held a core for 182 minutes in all (42.3 minutes at ss, the longest run), the retention runs 165, the read margin 154 and the rest about 95. Every macro transient reached its end with no error. One Newton iteration took about 40 ms on this machine, twice what it took in the CI run of dc0d715, so the function bench's 5 x 45 cycles of 1,091 to 1,419 iterations still cost 182 core-minutes.

The model bench gave no value in that run (see the note on the model bench's column argument). Mended, it takes about 4.5 CPU minutes a corner, and as much again in its planted fault.

## The second cut in CI

The CI run of b946ea5 (2026-12-27, a clean clone on this machine, with one other simulation beside it for most of the run) ran the transistor rows in 3,376 s, and every row but the read margin's was met. Two read margin samples at ss (8 and 17) gave no figure, and the note on the read margin's cost by deck gives the cause. The CI run of 1c74202 ran them in 2,680 s and lost ss sample 30 to a second cause in the same search, given in that note too. Both runs were stopped in their faults check, once the failure was known.

The CI run of 2871709 (2026-12-27, a clean clone with an empty HOME, 8 cores, nothing else on the machine) met every row: the transistor rows took 2,857 s, the planted faults 608 s, and the whole run 3,488 s and 408 minutes of CPU. The benches held a core for 377 minutes: read_margin 119, function 112 (25.6 minutes at ss, the longest run), retention 69, power 17, standby_op 15, model 14 and the rest 31. A function cycle cost 1,084 to 1,405 iterations and 32.4 to 40.2 s, a retention cycle 32.6 to 46.3 s, and the read margin, access, model and every other bench gave the figures of the CI run of 2498ce9, except model_access at ff and sf (0.17 and 0.16 % against 0.21 and 0.14 %) and standby_op (0.020 against 0.041 mV).

## What is left

The run met the plan's 60 minutes of wall time on this machine (58 minutes) and missed its 400 core-minutes by 8. A landing CI of 2498ce9 on another machine took 1.32 times the wall time of the same commit here, so the same margin cannot be counted on elsewhere. The planted faults take 608 s of wall time with most cores idle, because signoff runs the slow_delay_stage fault's model bench one corner after another. The function and retention runs are now 35 % of the CPU, and the read margin 32 %. A cycle of a macro transient still costs 1,100 to 1,400 iterations, most of them inside the 25 ps windows. Free steps at trtol 2 carried two reads through without a stop but cost more than the windows (see the note on the macro cycle's iterations), and the NaN iterate that makes a large step fatal has no cure yet (see the note on timestep too small).
