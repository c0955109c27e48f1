# tisane-sram

tisane-sram is a 256-bit retention SRAM macro for IHP SG13G2, organised as 64 words of 4 bits in 16 rows of 16 columns. It is meant for automotive microcontrollers that keep state through key-off standby. Each row has private virtual rails (VPWR, VGND). In standby a diode-connected clamp pair holds them, the rails drift together until the cells' leakage equals the clamp current, and the cells keep their data on the reduced supply. An access closes two rail switches and holds the wordline back until the rails have recovered. The macro needs no second supply and no sleep controller. It runs from one supply of 1.08 to 1.32 V, from -40 to 125 C, at 50 MHz.

```
 CLK CE WE A D RST_N
        |
   sram_ctrl (registers) --CEQ WEQ--> timing --ACC PREB WEN SAE--+
        | AQ DQ                                                  |
        v                                                        v
     decoder --SEL[15:0]--> array: 16 x row --BL/BLB[15:0]--> column --> Q[3:0]
       (CS, CSB) ------------------------------------------->
 row = 16 bitcell + rowrail (clamp pair, rail switches) + wldriver, drawn in Magic
```

![The drawn row: wordline driver and rail switches at the decoder end, then 16 bitcells with ties at both ends and in the middle](doc/row.png)

The [datasheet](doc/datasheet.md) describes the macro for a chip integrator: its ports, the access cycle and standby, every row of the specification with its result at each corner, and the views delivered.

## Results

The figures below come from the CI run of 2871709 on 2026-12-27 (`.ci/run` on a clean clone with an empty HOME, 8 cores), at the corners of the locked limits: tt (1.2 V, 27 C), ss (1.08 V, -40 C), ff (1.32 V, 125 C), sf and fs (1.08 V, 125 C), with the supply and temperature that each row's `at` sets. The row is the extracted layout (capacitance only) in all 16 places of the array; the periphery, the input registers and the bench's kit cells are schematics with junction areas on every device. signoff's table says "met on the schematic" for the macro's rows, because the periphery is schematic; its report (build/signoff/tisane/report.json) names the cells that are. Each figure is in that report or printed by its bench in the run's folders under build/signoff/tisane/spec. In that run every row of the specification and every project row was met, every planted fault was caught, and both configurations ended SIGNOFF PASS. Only SIGNOFF PASS is signed off.

| row | limit | result | run |
|---|---|---|---|
| function_tt, bits in error at tt | 0 | 0 | CI, extracted row |
| function, bits in error at every corner | 0 | 0 at tt, ss, ff, sf and fs | CI, extracted row |
| parked_rows_selected (project row), rows selected with CLK parked high | 0 | 0 at every corner | CI, extracted row |
| reset_during_write (project row), bits in error after a reset during a write | 0 | 0 at every corner | CI, extracted row |
| retention, bits in error, 1.08 and 1.32 V, both patterns | 0 | 0 in all 20 runs | CI, extracted row |
| retention_0v95 (stretch, tt), standby supply 0.95 V, both patterns | 0 | 0 in both runs | CI, extracted row |
| standby_op, rail difference of two operating points | 10 mV | 0.020 mV at most (ss, 1.08 V) | CI, extracted row |
| standby_cells_held (project row) | 0 | 0 at every corner and supply | CI, extracted row |
| leakage ratio, array with clamps shorted over warm | 3 or more | 4.60 tt, 4.78 ss, 5.58 ff, 3.26 sf, 6.36 fs | CI, extracted row |
| leakage_10x (stretch, tt) | 10 | 4.60, not met | CI, extracted row |
| hold SNM, 30 samples, 1.08 V, ss and ff at -40 and 125 C | mean - 4 sigma 40 mV | 63.9 mV (mean 136.8 mV and sigma 18.2 mV at ss, -40 C; the other three points have means of 209.8 mV or more) | CI, extracted row |
| read SNM, 30 samples, 1.32 V, ss and ff at -40 and 125 C | mean - 4 sigma 30 mV | 101.8 mV (the lowest mean, 169.1 mV at ff 125 C, less 4 times the highest sigma, 16.8 mV at ff -40 C) | CI, extracted row |
| access, clock to Q from a standby row, 1.08 V | 8 ns | 5.23 ns ss, 3.95 tt, 4.16 fs, 3.82 sf, 3.09 ff | CI, extracted row |
| active power, 50 MHz, tt, 1.2 V | 120 uW | 95.0 uW with 0 read errors; the bench drivers spend 4.27 uW more on the input pins | CI, extracted row |
| senseamp_offset_sigma (project row), 30 samples | 25 mV | 11.89 tt, 10.55 ss, 9.96 ff, 11.29 sf, 10.88 fs | CI, schematic |
| read_margin (project rows), split at SAE less the offset, 30 samples | mean - 4 sigma above 0 | 57.1 mV over all corners (lowest mean 208.5 mV at sf, highest sigma 37.8 mV at ss); by corner 139.4 mV tt, 76.5 ss, 204.5 ff, 101.5 sf, 135.4 fs | CI, extracted row |
| row_leakage (row configuration), the row alone with its clamps shorted over warm | 3 or more | 6.46 tt, 19.21 ss, 6.49 ff, with every cell held | CI, extracted row |
| row DRC (kit deck), LVS | 0 errors, match | 0 errors, match; 414.64 um2 | CI, layout |
| model_access, the model's access time of a standby row against the transistors', 1.08 V | 15 % | 1.02 tt, 1.82 ss, 0.17 ff, 0.16 sf, 0.31 fs | CI, model against the extracted row |
| model_access_time (project row), the model's access time of a standby row, 1.08 V | 8 ns | 3.91 tt, 5.14 ss, 3.10 ff, 3.82 sf, 4.14 fs | CI, model |
| logic_bench, failures of the self-checking bench | 0 | 0 in 4,384 checks | CI, RTL and model |
| logic_reset, output bits unknown after reset | 0 | 0 of 72 on the RTL and 0 of 72 on the synthesised netlist | CI, RTL and netlist |
| flow_violations after the kit's OpenROAD flow | 0 | 0 | CI, routed sram_ctrl |
| flow_setup_slack and flow_hold_slack, slow and fast corners, 5% derate | 0 ns or more | setup 0.127 ns (slow), hold 0.122 ns (fast) | CI, routed sram_ctrl |

The read margin differs from the CI run of dc0d715 (a goal of 57.3 mV then) because its offset search changed: every probe now starts from the read's own state ahead of SAE, on the same grid of 0.78 mV steps. On 35 samples compared one by one, every offset was within one step of the old search's (doc/notes/read-margin-search-cost.md).

The settled cell supply (VPWR - VGND of the worst row, at the standby operating point, from standby_op in the same run) is 657 mV at tt, 372 mV at ss, 554 mV at ff, 521 mV at sf and 428 mV at fs at 1.08 V. The access bench at 1.08 V (same run) puts VPWR within 2.7 mV and VGND within 6.1 mV of their supplies at wordline rise at every corner (within 0.6 and 5.0 mV at fs), VGND 166 to 237 mV above VSS at SAE, and a data-line split at SAE of 162.4 mV at ss, 171.9 tt, 184.7 ff, 153.8 sf and 200.0 fs.

Missed budget lines of the architecture, which are not locked limits: the settled cell supply is 372 mV at ss and 428 mV at fs against 0.45 V, the leakage ratio at sf is 3.26 against the 3.3 aimed at, and access at ss (5.23 ns) is over the 4.2 ns budget, because the bitline margin grew from 4 to 12 stages for the extracted row's bitlines (doc/notes/extracted-bitline-split.md).

## Ports

| port | direction | function |
|---|---|---|
| CLK | input | rising edge registers CE, WE, A and D and starts the self-timed access |
| CE | input | access enable, high for a read or a write |
| WE | input | high for a write, low for a read |
| A[5:0] | input | word address; A[5:2] is the row, A[1:0] the column in each group of four |
| D[3:0] | input | write data |
| Q[3:0] | output | data of the last read, held through later cycles and standby |
| RST_N | input | synchronous clear of the input registers, taken at a rising CLK edge |
| VDD, VSS | supply | one supply, 1.08 to 1.32 V |

Bit b of a word lives in column 4b + A[1:0]. A cell holds 1 when its Q node is high.

## Access cycle

On the rising CLK edge sram_ctrl registers CE, WE, A and D. With CEQ high, timing raises PREB (precharge off), then ACC after a replica of the register clock-to-Q. The selected row gate raises SEL, which closes the foot switch and, through SELB, the head switch. The wordline driver raises WL only after SEL has been high for its hold-back delay, so both rails have recovered when the access devices open. A replica of that delay starts the data phase: SAE fires after a bitline margin of 12 stacked minimum inverters in a read, and WEN rises in a write. Timing then ends the pulse by itself, so a clock parked high leaves every row in standby. PREB falls last and precharges the bitlines and the data lines.

RST_N is a synchronous clear. It is taken only at a rising CLK edge, so AQ, DQ and WEQ never change during a pulse and a reset never disturbs a word.

## Blocks

Every leaf cell is an xschem schematic drawn by hand in cells/, with the reason for each size beside the device. Timing places the row's own wordline driver as its wordline replica, so the replica follows any change to the driver, and its delay chains are rows of delaystage, a stacked minimum inverter. The levels above the leaf cells are SPICE in spice/.

| block | kind | source |
|---|---|---|
| bitcell | 6T cell | cells/bitcell.sch |
| rowrail | head clamp (0.2 um and 0.15 um PMOS diodes in series), foot clamp (two 0.4 um NMOS diodes in series), 1.5 um PMOS head switch stack, 2 um NMOS foot switch stack | cells/rowrail.sch |
| wldriver | SELB inverter, hold-back delay of minimum-length stages, wordline driver | cells/wldriver.sch |
| row | 16 bitcells, rowrail and wldriver; drawn in Magic | cells/row.sch, layout/row.tcl |
| predec | 2:4 predecoder with enable | cells/predec.sch |
| rowgate | AND2 row select | cells/rowgate.sch |
| csinv | column select complement | cells/csinv.sch |
| precharge | bitline precharge and equaliser on VDDB | cells/precharge.sch |
| colmux | 4:1 transmission gates, DL and DLB precharge and equaliser | cells/colmux.sch |
| writedriver | NMOS pull-down of DL or DLB while WEN | cells/writedriver.sch |
| senseamp | latch-type sense amplifier with PMOS isolation, SR latch and Q driver | cells/senseamp.sch |
| timing | self-timed access pulse with clock-to-Q and wordline replicas | cells/timing.sch |
| delaystage | stacked minimum inverter, the stage of timing's delay chains | cells/delaystage.sch |
| sram_ctrl | input registers, synthesised by Yosys onto the kit's sg13g2 standard cells | rtl/sram_ctrl.sv |
| array | 16 rows (typed out by scripts/gen_array.py) | spice/array.spice |
| decoder, column | predecoders and row gates, precharge, mux, write drivers and sense amplifiers | spice/decoder.spice, spice/column.spice |
| tisane | the macro, with VDDA and VDDB joined to VDD | spice/tisane.spice |
| tisane (model) | real-number SystemVerilog model with the macro's ports, sram_ctrl inside | model/tisane.sv |

## Layout

The row is drawn in Magic by layout/row.tcl, which `make layout` runs into build/layout/row.gds. The bitcell is drawn once, its two halves as mirror images of one drawing, and placed 16 times with odd cells mirrored so that neighbours share their rail contacts. The wordline driver and the rail switches and clamps sit at the decoder end. VSS, VGND, VPWR and VDDA run the length of the row on Metal1 beside the poly wordline, the bitlines cross the row on Metal2, and substrate and well ties stand at both ends and between cells 7 and 8. Every port, and the Q and QB node of every cell, is labelled on metal in the top cell. The row is 65.4 um by 6.31 um (414.64 um2). `make picture` draws doc/row.png from the GDS.

Every macro bench simulates the extracted row (capacitance only) in all 16 places of the array, and reaches a cell's storage nodes by their extracted names (xm.xcore.xarray.xrow5.xcell10_q, for example). signoff/tisane_row.toml judges the row alone at tt, ss and ff: the kit's KLayout DRC deck, LVS by Magic and Netgen, and a bench of the row's own (benches/row_leakage.sp) that compares its settled standby current with the same row with its clamps shorted.

The specification asks for the project's own measurement of LU.b and of the wide-line spacing rules. The kit's DRC deck, which signoff runs on the row, ran both on it with no error: LU.b, and M1.e, M1.f, M2.e to M5.e, M2.f to M5.f, TM1.b, TM2.b and TM2.bR (rule names from the DRC logs of the row's configuration). The project therefore writes no second check of them. Note that the deck's LU.b flags an N+ area only when no part of it lies within 20 um of a substrate tie, which is weaker than every part lying within 20 um, and that no line of the row is wide enough for the wide-line rules to apply. signoff/pending keeps this item open with that reason.

## Set-up and use

The project needs ngspice, xschem, Magic, Netgen, KLayout, Yosys, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under $FLOW_HOME, Python 3 with pytest and NumPy, the IHP SG13G2 PDK under $PDK_ROOT, and `signoff`, the project's sign-off tool. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the list in signoff/pending.

The main job, which builds everything from source and runs the function bench at the typical corner:

    make function-tt

The tests, which run the unit tests and the whole sign-off of every configuration in signoff/ (tisane.toml for the macro, tisane_row.toml for the drawn row):

    make check

The function bench with the checkerboard first written through the ports into all 64 words (benches/function_full.sp, 102 cycles, typed out by `scripts/gen_function.py --full`), at every corner; CI does not run it:

    make function-full

The standby window at typical, without mismatch (hold_snm and leakage at tt, 1.2 V, 27 C), and the picture of the row:

    make standby-window
    make picture

The datasheet's plots, from runs of their own in build/plots (about 10 minutes on two cores, and matplotlib besides the packages above):

    make plots

`.ci/run` installs what CI needs, runs `make` and `make check`, and prints signoff/pending.

## Verification

Every bench is a plain ngspice deck in benches/ or, where it chains simulations, a Python command bench. Inputs are driven through a kit buffer from a separate bench supply with 100 ps edges, and each Q is loaded with a kit flip-flop input. Standby benches set gmin and abstol far below the currents that they measure and fail when the operating point fell back to a pseudo-transient one or a cell holds abs(Q - QB) below half of VPWR - VGND.

| bench | kind | what it does |
|---|---|---|
| function | deck (typed out by scripts/gen_function.py) | 38 cycles: every cell started at the physical checkerboard, and every word that the bench writes started at the complement of its first write; one write into each row, row r on select r mod 4, so that each select takes four rows and all of 0000, 1111, 0101 and 1010, back to back with opposite data; writes into the two far-corner words that those miss (row 15 on select 0, and row 0 on select 3, which is the write that RST_N interrupts in its data phase); a write on the reset edge, which must not happen; reads of every written word with opposite data back to back (the reset row counts the reads of row 0); CLK parked high and the rows still selected counted; and at the end every cell's storage nodes compared with the last word written into it or with the checkerboard |
| retention | command, benches/retention.py | the standby operating point of the written checkerboard or its inverse, solved with every cell started at its written level (at vstandby when given, then the supply ramps to vdd), one read of every fourth row from its standby rails, then every cell's storage nodes compared with the pattern. A run reads the rows of one residue mod 4 (0 for the checkerboard and 1 for its inverse at 1.2 V and below, 2 and 3 at 1.32 V), so the four runs of a corner read every row once; the top and the bottom row of the four come first, on selects 0 to 3, so every expected word differs from the one before, with the Q latches started opposite to the first |
| standby_op | command, benches/standby_op.py | two operating points of the written checkerboard, rails started high and low |
| leakage | command, benches/leakage.py | array current I(VDDA) + I(VDDB) + I(VDDW) warm and with every row's clamps shorted, periphery and total, from a transient that starts at the operating point |
| hold_snm, read_snm | decks with tisane.snm_post | one extracted row with its VPWR and VGND held at their operating-point values by bench sources; butterfly of cell 1 by forcing its Q and QB by their extracted names, each swept from the top rail down, in standby (hold) or with the row open and the bitlines precharged, so the foot switch carries all 16 read currents (read) |
| access | command, benches/access.py | one read of a standby row whose Q latches start inverted; access time, VPWR and VGND at WL rise and at SAE, and the data-line split at SAE |
| read_margin | command, benches/read_margin.py | one column with mismatch in every device: the extracted row with its cell reading on its read VGND, the other rows' cells and bitline wire on the column, the decoder, column mux, sense amplifier and timing block; prints the data-line split at SAE less the sense amplifier's offset in the same sample. The offset is found by bisection on forced data lines in a deck of its own, on the grid of 0.78 mV steps over plus and minus 100 mV, starting on its middle quarter. Each probe starts from the read's own node voltages, saved one gate ahead of SAE, and runs to the sampling of Q or until the latch and Q have settled within 5 % of the rails, with a 25 ps step at reltol 1e-3 (the read runs at 1e-4) |
| power | deck (typed out by scripts/gen_power.py) | a write of one row and a read of the other in turn, with 1111 in one row and 0000 in the other so that Q toggles on every read, then the VDD power, the drivers' power on the input pins over 10 cycles and the reads in error |
| senseamp_offset | deck | offset of the sense amplifier by bisection on the DL/DLB split |
| row_leakage | deck, in signoff/tisane_row.toml | standby current of the extracted row alone with its clamps and with them shorted |
| model | command, benches/model.py | the block simulations that give the real-number model its figures (the control path, a row opened from standby with its column, the sense amplifier at two forced splits, a lone cell's lowest holding supply), the model's first read of a standby row in Icarus (benches/model_tb.sv), and the transistors' own read of a standby row; prints both access times and error_pct |
| logic | command, benches/logic.py | self-checking Icarus bench (benches/logic_tb.sv) around sram_ctrl inside the model: every word written and read, back-to-back writes and reads with opposite data, reset in the data phase of a write, CLK parked high and low, and 4,000 operations from a fixed seed against a reference memory; prints failures |
| reset | command, benches/reset.py | Icarus reset test of sram_ctrl, on the RTL and on its Yosys netlist, with every input unknown, random or floating before and during reset; prints unknown_outputs |
| flow | command, benches/flow.py | sram_ctrl through the kit's OpenROAD flow ($FLOW_HOME, settings in flow/), then the routed design timed at the slow and the fast corner, each alone, with a 5% derate; prints violations, setup_slack_ns and hold_slack_ns |

The standby operating point is found in three steps, because a row also has a collapsed DC solution with its cells mid-rail. A short transient settles the periphery with the rails tied, a DC sweep opens the ties in decades down to 1e-20 S, and a true operating point is then solved by plain Newton from those node voltages, with gmin and abstol at 1e-21. The benches/standby.py module holds this chain.

The macro transients (function, retention, power, access) start with every cell holding a level (an .ic on each Q and QB, released after the operating point; retention and access take their levels from the standby operating point), use KLU and run with gear integration. A row that opens from standby gave a Newton iterate that was NaN at every node on a large step, and no smaller step recovered (doc/notes/timestep-too-small.md). The step is therefore held to 25 ps from 0.3 to 5.6 ns after every clock edge that starts an access, which covers the row's opening, the sense amplifier and a write's flip at every corner, and from 0.2 ns before to 1.0 ns after the clock's fall in that cycle. It is left to the circuit's edges elsewhere, including the wordline's fall and the precharge. ngspice has no maximum step by window, so the control block pauses the transient at each end of the window and resumes it with the variable nostepsizelimit cleared or set (doc/notes/opening-step-window.md). No deck carries a node shunt. A macro bench prints its figures only when its transient reached every pause and its end, and each prints cpu_s_per_cycle and iterations_per_cycle. The access read, and the model's transistor read, end instead once every Q has come within a tenth of the supply of the bit read; a read that never settles runs on to its end as before, and one that stops first prints nothing. In the function bench the clock stays high after the last edge, which therefore takes no window at the fall (doc/notes/parked-clock-resume-stop.md). The power bench's input-pin figure is the bench supply times the charge that flows into the pins through a 0 V source in series with each pin.

The model, logic, reset and flow benches have no corners except model, which runs at every corner at 1.08 V. The model takes no figure from the transistor read that it is compared with. Each figure comes from a block simulation at the same corner, and the model adds the steps as the pulse runs them: CLK to ACC, ACC to SEL, SEL to WL (with each rail's recovery checked at WL rise), and CLK to SAE from the control path, the data-line split at SAE from the split rate and lag measured in the row deck, and SAE to Q from the sense amplifier's time at the split it sees. A row that stands by takes its settled cell supply, and loses its data in the model when that supply is below the lowest supply at which a lone cell holds. The model reads AQ, WEQ and DQ through the pulse as the decoder and write drivers do, so a register that moves during an access spoils the words that it touches.

Five planted faults in tests/faults/ are [[fault]] entries of the two configurations. Each is a patch that signoff applies to a copy of the project, and each must turn a passing row into a failing one.

| fault | slip | caught by |
|---|---|---|
| midrail_cell | the standby bench's start ties both storage nodes of one cell to mid-supply | standby_cells_held |
| head_switch_gate | the head switch gated by SEL instead of SELB, in the schematic and the drawn row | leakage |
| row_bitline_via | the bitcell's bitline via drawn once, so BLB of every cell stays on Metal1 | LVS of the row's configuration |
| reset_leaves_ceq | the synchronous clear of sram_ctrl leaves CEQ out | logic_bench |
| slow_delay_stage | the lower NMOS of timing's delay stage drawn 1.3 um long | model_access_time, missed at ss (8.10 ns) and fs (8.44 ns) in the CI run of 2871709 |

The SNM extractor (tisane/snm.py) finds the largest square in each lobe of the butterfly. Its tests in tests/test_snm.py use piecewise-linear curves with known squares and unequal lobes, in both orders, and truncated or garbled files, and it refuses a pair of curves with no rising crossing.

## CPU time

CI took 3,488 s (58 minutes) of wall time and 408 minutes of CPU (user and system, `ci cpu time` in its log) on 8 cores in the CI run of 2871709 on 2026-12-27, a clean clone with an empty HOME and nothing else running on the machine. The macro's transistor rows took 2,857 s of wall time and the planted faults 608 s, most of it in the slow_delay_stage fault, whose model runs signoff takes one corner after another. The plan's 60 minutes of wall time are met on this machine and its 400 core-minutes are missed by 8 (2 %). The specification's aim of 30 minutes is not met.

| bench | runs | core-minutes | longest run | cpu_s_per_cycle |
|---|---|---|---|---|
| read_margin | 150 | 119 | 1.4 min | |
| function | 5 | 112 | 25.6 min (ss) | 33.3 tt, 40.2 ss, 32.4 ff, 34.7 sf, 35.4 fs (1,084 to 1,405 iterations) |
| retention | 22 | 69 | 3.9 min | 32.6 to 46.3 |
| power | 1 | 17 | 16.6 min | 65.7 (1,917 iterations, reltol 1e-4) |
| standby_op | 15 (10 for standby_op at both supplies, 5 for standby_cells_held) | 15 | 1.2 min | |
| model | 5 | 14 | 2.9 min | |
| senseamp_offset | 150 | 7 | 0.1 min | |
| leakage | 5 | 7 | 1.4 min | |
| access | 5 | 6 | 1.3 min | 51.5 to 67.2 over the read, which ends 13.3 to 15.5 ns after the edge |
| read_snm, hold_snm | 120 each | 6 and 5 | 0.1 min | |
| flow, logic, reset | 1 each | 1 | 0.9 min | |

A bench's core-minutes are the time that each of its runs held a core, from the first to the last file written in its run folder, 377 core-minutes in all for the transistor rows. Every macro transient reached its end. CPU seconds compare only on one machine, and iterations compare between machines: the CI run of 2498ce9 on this machine took 4,797 s and 614 minutes of CPU, and a landing CI of the same kind took 6,321 s elsewhere.

The cuts since the CI run of dc0d715 are in doc/notes/ci-cpu-budget.md. The function bench writes one word into every row through the ports, row r on select r mod 4, and the two far-corner words that those miss, in 38 cycles, with the other cells started at the checkerboard, instead of first writing all 64 words in 105 cycles. The retention bench reads every fourth row in each run, so the four runs of a corner read every row once. The 25 ps step is held over narrower windows in every macro bench (doc/notes/macro-cycle-iterations.md). The read margin's search starts from the read's own state, and its read and probes end once the latch has settled (doc/notes/read-margin-cost.md). The access read ends once Q has settled, and the model's block decks end at their last timed event (doc/notes/small-bench-cost.md). A held step still takes 3.3 to 4 iterations, and no tolerance tried lowered that by more than a few percent.

`make function-full` runs the write of all 64 words ahead of the short plan (102 cycles) at every corner. Its command was run with `-j 5` and an output folder of its own beside other simulations: at tt, ff, sf and fs at 6412e2a, and at ss at 90a6f4a, whose deck differs only in the last cycle, which no longer holds the step at a clock fall that does not come (doc/notes/parked-clock-resume-stop.md). Every corner gave 0 bit errors, 0 cell errors, 0 reset errors and no row left selected, at 45.5 s (tt), 45.3 s (ss), 39.7 s (ff), 49.3 s (sf) and 51.8 s (fs) of CPU a cycle, 1,104 to 1,422 iterations a cycle. The run at ss took 78 minutes of wall time.

## Open items

Every row that is not met and every part of the specification that is not built yet is listed in signoff/pending, with its reason. CI prints that list.

Design failures met on the way are kept as short notes in doc/notes/. The design review table is doc/design_review.rst.
