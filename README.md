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
 row = 16 bitcell + rowrail (clamp pair, rail switches) + wldriver
```

## Results

Every figure below comes from the schematic (leaf cells netlisted by xschem, estimated wire loads, junction areas on every device), at the corners of the locked limits: tt (1.2 V, 27 C), ss (1.08 V, -40 C), ff (1.32 V, 125 C), sf and fs (1.08 V, 125 C), with the supply and temperature that each row's `at` sets. "CI" is the run of `.ci/run` on a clean clone of commit 5c89337 on 2026-12-25, on 8 cores; each figure is in its report (build/signoff/tisane/report.json) or printed by its bench in the run's folders under build/signoff/tisane/spec. That run ended SIGNOFF FAIL only because five rows of signoff/pending, for function, retention and the function bench's project rows, had nothing failing under them; they were then removed. The CI runs of edaef12 and of 53af7c0 on 2026-12-25, with those rows removed, gave the same figures and ended SIGNOFF OPEN, with only the rows of signoff/pending failing. Nothing has been extracted yet, and no model exists.

| row | limit | result | run |
|---|---|---|---|
| function_tt, bits in error at tt | 0 | 0 | CI |
| function, bits in error at every corner | 0 | 0 at tt, ss, ff, sf and fs | CI |
| parked_rows_selected (project row), rows selected with CLK parked high | 0 | 0 at every corner | CI |
| reset_during_write (project row), bits in error in row 0 after a reset during a write | 0 | 0 at every corner | CI |
| retention, bits in error, 1.08 and 1.32 V, both patterns | 0 | 0 in all 20 runs | CI |
| retention_0v95 (stretch, tt), standby supply 0.95 V, both patterns | 0 | 0 in both runs | CI |
| standby_op, rail difference of two operating points | 10 mV | 0.026 mV at most (ss, 1.08 V) | CI |
| standby_cells_held (project row) | 0 | 0 at every corner and supply | CI |
| leakage ratio, array with clamps shorted over warm | 3 or more | 4.24 tt, 4.59 ss, 5.41 ff, 3.09 sf, 6.13 fs | CI |
| leakage_10x (stretch, tt) | 10 | 4.24, not met | CI |
| hold SNM, mean - 4 sigma, 30 samples, 1.08 V, ss -40 C and ff 125 C | 40 mV | 77.2 mV (the lowest mean, 133.6 mV at ss -40 C, less 4 times the highest sigma, 14.1 mV) | CI |
| read SNM, mean - 4 sigma, 30 samples, 1.32 V, ss -40 C and ff 125 C | 30 mV | 53.4 mV (the lowest mean, 170.6 mV at ff 125 C, less 4 times the highest sigma, 29.3 mV at ss -40 C) | CI |
| access, clock to Q from a standby row, 1.08 V | 8 ns | 4.22 ns ss, 3.20 tt, 3.34 fs, 3.09 sf, 2.50 ff | CI |
| active power, 50 MHz, tt, 1.2 V | 120 uW | 88.1 uW from VDD with 0 read errors; the bench drivers spend 4.24 uW more on the input pins | CI |
| senseamp_offset_sigma (project row) | 25 mV | 12.3 mV (tt, 30 samples) | CI |
| model_access, logic_bench, logic_reset, flow_* | | not built | |

The settled cell supply (VPWR - VGND of the worst row, at the standby operating point) printed by the retention runs of the CI run of 53af7c0 (schematic) is 668 mV at tt, 368 mV at ss, 553 mV at ff, 522 mV at sf and 443 mV at fs at 1.08 V, and 563 mV at tt with the 0.95 V standby supply. At wordline rise VGND is at most 3.3 mV above VSS (ff) and VPWR at most 0.7 mV below VDD (fs) at every corner (access at 1.08 V, same run, schematic).

The standby window of the first-cut clamps at tt (1.2 V, 27 C), without mismatch, on the schematic, from `make standby-window` (hold_snm and leakage with `signoff sim` at tt): a settled cell supply of 761 mV (VPWR - VGND of the worst row), a leakage ratio of 4.24 (array 1.19 nA warm against 5.04 nA with the clamps shorted; periphery 14.9 nA, macro 16.1 nA) and a hold margin of 330 mV.

Missed budget lines of the architecture, which are not locked limits: the settled cell supply is 368 mV at ss and 443 mV at fs against 0.45 V (CI run of 53af7c0, schematic). The VGND rise with a row reading at 1.32 V (budget 50 mV), the wordline hold-back (1.0 ns) and ACC after CLK (0.8 ns) are budget lines that no bench prints yet; earlier hand runs put all three over budget at their worst corner, and the corner stage gives them benches.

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

On the rising CLK edge sram_ctrl registers CE, WE, A and D. With CEQ high, timing raises PREB (precharge off), then ACC after a replica of the register clock-to-Q. The selected row gate raises SEL, which closes the foot switch and, through SELB, the head switch. The wordline driver raises WL only after SEL has been high for its hold-back delay, so both rails have recovered when the access devices open. A replica of that delay starts the data phase: SAE fires after a bitline margin in a read, and WEN rises in a write. Timing then ends the pulse by itself, so a clock parked high leaves every row in standby. PREB falls last and precharges the bitlines and the data lines.

RST_N is a synchronous clear. It is taken only at a rising CLK edge, so AQ, DQ and WEQ never change during a pulse and a reset never disturbs a word.

## Blocks

Leaf cells are xschem schematics in cells/, with the reason for each size beside the device, and the levels above them are SPICE in spice/. The periphery schematics, the array and the timing block are regular and are typed out by the scripts in scripts/, which say so in their output.

| block | kind | source |
|---|---|---|
| bitcell | 6T cell | cells/bitcell.sch |
| rowrail | head and foot clamps (two minimum diodes in series each), PMOS head switch, NMOS foot switch stack | cells/rowrail.sch |
| wldriver | SELB inverter, hold-back delay of minimum-length stages, wordline driver | cells/wldriver.sch |
| predec | 2:4 predecoder with enable | cells/predec.sch |
| rowgate | AND2 row select | cells/rowgate.sch |
| csinv | column select complement | cells/csinv.sch |
| precharge | bitline precharge and equaliser on VDDB | cells/precharge.sch |
| colmux | 4:1 transmission gates, DL and DLB precharge and equaliser | cells/colmux.sch |
| writedriver | NMOS pull-down of DL or DLB while WEN | cells/writedriver.sch |
| senseamp | latch-type sense amplifier with PMOS isolation, SR latch and Q driver | cells/senseamp.sch |
| timing | self-timed access pulse with clock-to-Q and wordline replicas | cells/timing.sch |
| sram_ctrl | input registers, synthesised by Yosys onto the kit's sg13g2 standard cells | rtl/sram_ctrl.sv |
| row, array | 16 bitcells with their rowrail and wldriver, 16 rows with estimated wire loads | spice/row.spice, spice/array.spice |
| decoder, column | predecoders and row gates, precharge, mux, write drivers and sense amplifiers | spice/decoder.spice, spice/column.spice |
| tisane | the macro, with VDDA and VDDB joined to VDD | spice/tisane.spice |

## Set-up and use

The project needs ngspice, xschem, Yosys, Python 3 with pytest, the IHP SG13G2 PDK under $PDK_ROOT, and `signoff`, the project's sign-off tool. Only a run of `signoff run` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that all that failed is on the list in signoff/pending.

The main job, which builds everything from source and runs the function bench at the typical corner:

    make function-tt

The tests, which run the unit tests and the whole sign-off:

    make check

The standby window at typical, without mismatch (hold_snm and leakage at tt, 1.2 V, 27 C):

    make standby-window

`.ci/run` installs what CI needs, runs `make` and `make check`, and prints signoff/pending.

## Verification

Every bench is a plain ngspice deck in benches/ or, where it chains simulations, a Python command bench. Inputs are driven through a kit buffer from a separate bench supply with 100 ps edges, and each Q is loaded with a kit flip-flop input. Standby benches set gmin and abstol far below the currents that they measure and fail when the operating point fell back to a pseudo-transient one or a cell holds abs(Q - QB) below half of VPWR - VGND.

| bench | kind | what it does |
|---|---|---|
| function | deck (typed out by scripts/gen_function.py) | 41 cycles: writes in every row and column select with 0000, 1111, 0101 and 1010, back to back with opposite data, RST_N asserted in the data phase of a write to word 3, reads in address order (the reset row counts the reads of row 0), then CLK parked high and the rows still selected counted |
| retention | command, benches/retention.py | the standby operating point of the written checkerboard or its inverse, solved with every cell started at its written level (at vstandby when given, then the supply ramps to vdd), one read of each row (rows 0 to 7 on selects 0 and 2, rows 15 to 8 on selects 1 and 3, so every expected word differs from the one before, with the Q latches started opposite to the first), then every cell's storage nodes compared with the pattern |
| standby_op | command, benches/standby_op.py | two operating points of the written checkerboard, rails started high and low |
| leakage | command, benches/leakage.py | array current I(VDDA) + I(VDDB) + I(VDDW) warm and with every row's clamps shorted, periphery and total, from a transient that starts at the operating point |
| hold_snm, read_snm | decks with tisane.snm_post | butterfly of one cell by forcing each storage node, on the settled rails held by bench sources (hold) or with the row open and the bitlines precharged (read) |
| access | command, benches/access.py | one read of a standby row whose Q latches start inverted |
| power | deck (typed out by scripts/gen_power.py) | a write of one row and a read of the other in turn, with 1111 in one row and 0000 in the other so that Q toggles on every read, then the VDD power, the drivers' power on the input pins over 10 cycles and the reads in error |
| senseamp_offset | deck | offset of the sense amplifier by bisection on the DL/DLB split |

The standby operating point is found in three steps, because a row also has a collapsed DC solution with its cells mid-rail. A short transient settles the periphery with the rails tied, a DC sweep opens the ties in decades down to 1e-20 S, and a true operating point is then solved by plain Newton from those node voltages, with gmin and abstol at 1e-21. The benches/standby.py module holds this chain.

The macro transients (function, retention, power) start with every cell holding a level (an .ic on each Q and QB, released after the operating point; retention takes its levels from the standby operating point), use KLU, run at reltol 1e-3 with gear integration, and limit the time step to 50 ps. No deck carries a node shunt. A row that opens from standby gave a Newton iterate that was NaN at every node on a large step, and no smaller step recovered; doc/notes/timestep-too-small.md has the cause and the attempts. A macro bench prints its figures only when its transient reached its end, and each prints cpu_s_per_cycle. The power bench's input-pin figure is the bench supply times the charge that flows into the pins through a 0 V source in series with each pin. The integral of v(pin) * i(pin) is not used, because it nets out the charge that the pin capacitance returns to ground through the driver.

The SNM extractor (tisane/snm.py) finds the largest square in each lobe of the butterfly. Its tests in tests/test_snm.py use piecewise-linear curves with known squares and unequal lobes, in both orders, and truncated or garbled files.

## CPU time

A 50 MHz cycle of the whole macro (about 3,100 transistors with the bench's buffers and loads) cost 24.4 to 26.5 s of CPU in the function runs, 24.7 to 28.7 s in the retention runs and 26.2 s in the power run, as printed by cpu_s_per_cycle in the CI run of 53af7c0, where up to eight simulations shared the 8 cores (33 to 40 s in the CI run of 5c89337). In that run the retention transient at tt, 1.08 V, pattern 0 took 20,920 Newton iterations and 418 s over its 325 ns: about 20 ms an iteration, mostly device evaluation, and about 1,290 iterations a cycle, because the 50 ps step limit holds in the quiet part of each cycle too. A 100 ps limit let three of the 27 macro runs stop (doc/notes/timestep-too-small.md).

CI took 2,584 s (43.1 minutes) of wall time on 8 cores in the CI run of 53af7c0 on 2026-12-25 (`ci wall time` in its log), and 2,583 s in the CI run of edaef12. The five function runs and the 22 retention runs take most of it; the CI run of 5c89337, with the power bench queued last, took 3,521 s (58.7 minutes). The specification aims at 30 minutes; that aim is not met yet.

## Open items

Every row that is not met and every part of the specification that is not built yet is listed in signoff/pending, with its reason. CI prints that list.

Design failures met on the way are kept as short notes in doc/notes/. The design review table is doc/design_review.rst.
