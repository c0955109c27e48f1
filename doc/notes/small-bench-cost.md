# CPU of the access, model, standby_op and power benches

The access bench and the model's transistor read settle the whole macro on tied rails, open the ties in a DC sweep and read row 5 from the operating point that follows. The standby_op bench finds that operating point twice, from rails started high and low. The power bench is one transient of 15 cycles. Each macro deck spends 6 to 7.5 s of CPU in ngspice's subcircuit and parameter expansion before any analysis starts, whatever it then simulates.

## Where the time went

Measured at the parent commit c113182 with `signoff sim signoff/tisane.toml BENCH --corner X -j 1 --out DIR`, deck times from the log files' time stamps, iterations from `rusage` in the decks or in hand runs of the decks that signoff wrote (`ngspice -b` with the run's .spiceinit). Other simulations kept 9 to 12 jobs on the 8 cores.

| bench, corner | deck | CPU | what it spent |
|---|---|---|---|
| access, ss | settle | 21 s | 3 ns transient of the tied macro at a 20 ps step |
| | relax | 12 s | 41 sweep points |
| | read | 77 s | 2,269 iterations: 161 to 10.3 ns, 1,174 in the step window to 15.6 ns, 924 in free steps to 19 ns; Q crosses half the supply at 15.51 ns |
| model, ss | control | 58 s | transient to 41 ns at a 50 ps cap; its last timed event, ACC falling, comes at 28.0 ns |
| | column settle, relax and row | 38 s | the row deck runs to 20 ns, its last figure is taken at 5.4 ns |
| | sense and hold | 23 s | |
| | macro settle, relax and read | 114 s | the read runs to 29 ns in 2,561 iterations |
| standby_op, ss, 1.08 V | settle | 27 s | as in access |
| | two relax sweeps | 25 s | |
| | two operating points | 37 s | 5 Newton iterations (1.2 s) for op_high by hand; about 4 s each in the hold checks |
| power, tt | transient | 868 s | 28,750 iterations at reltol 1e-4 |

The hold checks after a macro .op are about 300 `let` lines, and each looked its nodes up in a plot that held every node of the macro. In a hand run of the op_high deck at ss they took 3.8 to 4.0 s, and 0.24 s once only the checked nodes were saved.

## Changes

| change | benches | effect |
|---|---|---|
| The read ends once every Q is within a tenth of the supply of the bit read. The breakpoint is set again after each pause of the step windows, and the window loop resumes only while Q has not settled, so a late or missing read still runs to 19 ns and is timed or fails as before. | access, model | read deck 77 to 41 s and 2,269 to 1,327 iterations at ss, 2,000 to 1,354 iterations at tt; the model's read 2,561 to 1,342 iterations at ss |
| The control and row decks pause at each timed event in turn and end at the last: the address, ACC, SEL, SAE and the fall of ACC in the control deck, SEL0, VGND, VPWR, WL and the later split in the row deck. An event that never comes leaves the run to go on to its old stop. | model | control 58 to 42 s, column and row 38 to 23 s at ss |
| Only the storage nodes, the rails and Q are saved before a macro .op. | access, standby_op | about 4 s less for each operating point checked |
| The tied settle of standby_op caps its step at 60 ps instead of 20 ps. `standby.settle` takes the step as an optional argument with the old default, so retention, leakage, read_margin and access are unchanged. | standby_op | settle 27 to 14 s at ss |

The waveform plot of `make plots` takes the access bench's read deck without a supply and still runs it to 19 ns, because it shows the wordline's fall and the precharge after Q.

The rails of the row deck are waited for one at a time in the order of the opening, because VGND rises again under the read currents once WL is up. A first version that waited for both rails and the time together never stopped and ran to 20 ns.

## Results

Each line but one is a pair of runs made side by side, the parent c113182 from a copy of the tree and this branch from the worktree, with `/usr/bin/time` around `signoff sim` for the CPU. The fault runs are the same pair on copies patched with tests/faults/slow_delay_stage.patch and rebuilt with `make netlists`.

| run | CPU before | CPU after | figures before | figures after |
|---|---|---|---|---|
| `access --corner ss` | 110.3 s | 71.9 s | 5.2324 ns; at WL -2.629, 3.791 mV; at SAE 1.836, 166.12 mV; split 162.39 mV | the same to every digit; read ends at 15.549 ns |
| `access --corner tt` | 93.7 s | 69.3 s | 3.9487 ns; at WL -2.626, 4.466 mV; at SAE 2.101, 200.6 mV; split 171.93 mV | the same to every digit; read ends at 14.242 ns |
| `model --corner ss` | 232.3 s | 168.0 s | error 1.82 %, model 5.137 ns, transistor 5.2324 ns | the same; t_clk_sae 4.831 against 4.832 ns, t_acc_sel 0.319 against 0.3195 ns |
| `model --corner tt` | 199.4 s | 136.3 s | error 1.02 %, model 3.909 ns, transistor 3.9494 ns | the same; t_clk_aq 0.3453 against 0.3441 ns |
| model with the slow delay stage, ss | 244.8 s | 202.4 s | model 8.102 ns (limit missed), transistor 8.3527 ns | the same |
| model with the slow delay stage, fs | 247.9 s | 185.1 s | model 8.441 ns (limit missed), transistor 8.4747 ns | the same |
| `standby_op --corner ss --at vdd=1.08` | 89.2 s | 51.7 s | 0 cells not held, 372.31 mV, rail delta 0.041 mV | 0, 372.31 mV, 0.020 mV |
| `standby_op --corner ff --at vdd=1.32` | 74.3 s | 52.2 s | 0, 762.75 mV, 0 mV | the same |
| `standby_op --corner sf --at vdd=1.08` | 60.4 s | 47.2 s | 0, 521.09 mV, 0 mV | the same |
| `model --corner ff,sf -j 2`, not side by side but the parent first and the branch a few minutes later | 216.2, 222.4 s (cpu_s) | 136.8, 147.6 s | ff error 0.21 %, model 3.099 ns; sf 0.14 %, 3.818 ns; transistor 3.0926, 3.8232 ns | ff 0.17 %, 3.098 ns; sf 0.16 %, 3.817 ns; transistor the same |

The branch was then run whole at every corner with `-j 2`:

| run | CPU | figures |
|---|---|---|
| `access` | 346 s for 5 corners | access time, rails and split at tt, ss, ff, sf and fs the same to every digit as the CI run of 2498ce9 (3.9487, 5.2324, 3.0923, 3.8248, 4.1571 ns); the read ends 13.3 to 15.5 ns, in 1,056 to 1,354 iterations |
| `model` | 720 s for 5 corners | model_access 1.02, 1.82, 0.17, 0.16 and 0.31 %, model_access_time 3.909 to 5.137 ns, no rail hazard |
| `standby_op` | 747 s for 15 runs | 0 cells not held in every run, cell supplies at 1.08 V of 656.78, 372.31, 553.72, 521.09 and 428.46 mV, rail delta 0.02 mV at most |

The control deck's pauses move its edges by up to 2 ps (t_clk_acc at sf 0.8213 against 0.8234 ns), which is where the model's error at ff and sf moved by 0.02 to 0.04 percentage points.

The planted fault is still caught at ss and fs. Its transistor read is late, runs past the step window and ends once Q settles at 18.69 ns at ss and 18.78 ns at fs, before its old stop at 29 ns (1,603 iterations against 2,792 at ss, 1,560 against 2,599 at fs). The power bench was not run after the change, since its deck is unchanged.

## Not adopted

| trial | result |
|---|---|
| power at reltol 1e-3 (`power --corner tt`, side by side with 1e-4) | ran to its end with 0 read errors in 547 s against 868 s and 16,775 iterations against 28,750, but p_active_uw 96.08 against 95.03 (+1.1 %) and p_input_pins_uw 4.2296 against 4.2746, so power stays at 1e-4 |
| reltol 1e-4 inside the step windows and 1e-3 outside | ngspice does not apply an option given at a pause when the run resumes (toy RC deck, same point count whatever reltol was given at the pause), so it cannot be done with the window loop |
| the 60 ps settle in access and the model's read | read deck 1,531 iterations against 1,317 at ss, access time 1.1 ps longer; the access read keeps 20 ps |
| free steps in the control deck from 1 to 9.8 ns after each of its first two clock changes | 2,481 iterations against 3,068, 35 s against about 40 s, with t_clk_acc 1.4 ps and t_acc_sel 1.0 ps off; left out |

## What is left

With these changes the four benches and the fault's model runs cost about a quarter less in a CI run, not half. CI runs access and model at 5 corners, the fault's model at 5 and standby_op 15 times. Taking the runs above for the corners not paired, the block comes down from about 4,800 to about 3,600 CPU seconds (about 3,900 to 2,800 without power, whose 868 s is unchanged). What remains is held outside these benches: the 25 ps step window of the macro reads (1,150 of the 1,327 iterations of the access read at ss), the expansion of every macro deck, and power's tolerance.
