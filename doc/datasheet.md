# tisane-sram datasheet

tisane-sram is a 256-bit static RAM macro for IHP SG13G2 that keeps its data in standby without a second supply or a sleep controller. It holds 64 words of 4 bits in 16 rows of 16 columns and runs from one supply of 1.08 to 1.32 V, from -40 to 125 C, with a 50 MHz clock. It is meant for automotive body and gateway microcontrollers, which keep state through key-off standby.

Each row has its own virtual rails (VPWR and VGND). While a row is not accessed, a diode-connected clamp pair holds its rails, which drift together until the leakage of its 16 cells equals the clamp current. The cells keep their data on that reduced supply, and at every corner that the specification judges the array leaks at least three times less than the same array on full rails. An access closes the row's two rail switches and holds the wordline back until the rails have recovered, so the cell that is read always sees full rails.

![The drawn row: wordline driver and rail switches at the decoder end, then 16 bitcells with ties at both ends and in the middle](row.png)

The macro contains the input registers (sram_ctrl), a self-timed access pulse (timing), a predecoded row decoder, the array of 16 rows, and a column block with bitline precharge, a 4:1 column mux per bit, write drivers and latch-type sense amplifiers.

## Ports

| port | direction | function |
|---|---|---|
| CLK | input | rising edge registers CE, WE, A and D and starts the self-timed access |
| CE | input | access enable, high for a read or a write |
| WE | input | high for a write, low for a read |
| A[5:0] | input | word address; A[5:2] selects the row, A[1:0] the column in each group of four |
| D[3:0] | input | write data |
| Q[3:0] | output | data of the last read, held through later writes, idle cycles and standby |
| RST_N | input | synchronous clear of the input registers, taken at a rising CLK edge |
| VDD, VSS | supply | one supply, 1.08 to 1.32 V |

Bit b of a word is stored in column 4b + A[1:0], so the four columns of one bit share a column mux, a write driver and a sense amplifier. A cell holds 1 when its Q node is high.

## Operating conditions

| condition | range |
|---|---|
| supply VDD | 1.08 to 1.32 V |
| temperature | -40 to 125 C |
| clock | 50 MHz; CLK may stop high or low for any time |
| input edges in every testbench | 100 ps, from a kit buffer (sg13g2_buf_1) on its own supply |
| load on each Q in every testbench | one kit flip-flop input (sg13g2_dfrbp_1) |

Every testbench changes the inputs half a cycle (10 ns) before the rising CLK edge. Setup and hold times of the inputs have not been characterised.

## Access cycle

An access is a pulse that the rising CLK edge starts and the timing block ends by itself. On the edge sram_ctrl registers CE, WE, A and D. When CE was high, timing raises PREB, which turns off the bitline and data-line precharge. After a replica of the register clock-to-Q, ACC rises and enables the decoder. The selected row gate raises SEL, which closes the row's NMOS foot switch and, through SELB, its PMOS head switch. The wordline driver raises WL only when SEL has been high for its hold-back delay, so both rails have recovered when the access devices open. A replica of that delay starts the data phase. In a read, SAE fires after a bitline margin of 12 stacked minimum inverters and the sense amplifier sets the Q latch. In a write, WEN rises and the write driver pulls DL or DLB low. ACC then falls, SEL, WL and SAE follow, and PREB falls last to precharge and equalise the bitlines and the data lines.

Q changes only while SAE is high in a read, and holds the word read through later writes, idle cycles and standby.

![First read of a standby row at ss, 1.08 V, -40 C](access.png)

The plot shows the first read of row 5 from its settled standby rails, with the Q latches started opposite to the word read (1111). It comes from `make plots`, which reruns the read deck of the access bench at ss (1.08 V, -40 C) with these nodes written out, on the extracted row (capacitance only) with the periphery as schematics. The events below are taken from that run, each at half the supply, as times after CLK crosses half the supply.

| event | time after CLK (ns) |
|---|---|
| PREB rises, precharge off | 0.83 |
| ACC rises | 1.14 |
| SEL rises, rail switches close | 1.47 |
| WL rises | 3.59 |
| SAE rises | 4.90 |
| last Q valid | 5.23 |
| ACC falls | 5.82 |
| WL falls | 6.62 |
| SAE falls | 7.21 |
| PREB falls, precharge on | 7.35 |

The pulse ends 7.35 ns after the edge at ss, inside the 10 ns high phase of the clock. The access time of 5.23 ns is the same as the access bench printed in the CI run of dc0d715 at ss.

RST_N is a synchronous clear of the input registers. It is taken only at a rising CLK edge, so no access follows it, and a reset asserted during the data phase of a write leaves every word intact.

## Standby

A row stands by whenever it is not being accessed, between accesses as well as with the clock stopped. The clock may stop high or low, because the access pulse ends by itself and no row stays selected while CLK is high. No control pin and no second supply are needed, and the data need not be saved or restored.

In standby the head clamp (a 0.2 um and a 0.15 um PMOS diode in series) holds VPWR below VDD, and the foot clamp (two 0.4 um NMOS diodes in series) holds VGND above VSS. The rails settle where the clamp current equals the leakage of the row's cells, and the cells keep their data on the difference, the settled cell supply. The lowest settled cell supply of a row at 1.08 V, from the standby_op bench in the CI run of fc5106d (extracted row; the CI run of afdd76e gave the same), is:

| corner | tt | ss | ff | sf | fs |
|---|---|---|---|---|---|
| temperature | 27 C | -40 C | 125 C | 125 C | 125 C |
| settled cell supply at 1.08 V | 657 mV | 372 mV | 554 mV | 521 mV | 428 mV |

Retention needs only VDD within its range and the clamps in place. The data were kept in every retention run of that CI run, at 1.08 and 1.32 V at every corner and with the supply lowered to 0.95 V in standby at tt (a stretch row). A standby cell's hold margin, taken over 30 mismatch samples, is lowest at ss and -40 C, where the cell supply is lowest.

![Leakage ratio and settled cell supply at 1.08 V against corner and temperature](leakage.png)

The leakage plot comes from `make plots`, which runs the leakage bench at the five process corners and at -40, 27 and 125 C, all at 1.08 V, on the extracted row. The leakage ratio is the array's standby current with every row's clamps shorted over the same current with the clamps in place. Its points at the corners' own temperatures (ss at -40 C, sf and fs at 125 C) agree with the CI runs of fc5106d and afdd76e, which gave 4.78, 3.26 and 6.36. At sf the ratio is 2.70 at 27 C and 2.91 at -40 C, below the limit of 3 (see What is not met).

![Hold butterfly of a standby cell at ss, -40 C, 1.08 V](hold_butterfly.png)

The butterfly is that of cell 1 of a row in standby at ss, -40 C and 1.08 V, without mismatch, with its row's rails held at their standby operating point. It comes from `make plots`, which runs the hold_snm bench on the extracted row and marks the largest square in each lobe. Both lobes are 141.5 mV on the 372 mV cell supply. The specification's hold row is judged on 30 mismatch samples (see the table below).

## Model

model/tisane.sv is a real-number SystemVerilog model of the macro with the same ports, where VDD and VSS are real inputs in volts. It contains the input registers (rtl/sram_ctrl.sv itself), the self-timed pulse and the array's cells, and it gives every row a standby state. Its parameters are times and voltages that the model bench takes from block simulations at the corner in question, never from the transistor read that it is compared with.

| parameter | meaning | block simulation |
|---|---|---|
| T_CLK_AQ | register clock-to-Q of the address | control path: sram_ctrl, timing, decoder and column, with every SEL loaded by a row's rail switches and wordline driver |
| T_CLK_ACC, T_ACC_SEL | CLK to ACC, ACC to SEL | control path |
| T_CLK_SAE | CLK to SAE, and to WEN in a write | control path |
| T_CLK_END | CLK to the end of the pulse | control path |
| T_SEL_WL | SEL to WL, the hold-back | a row opened from standby with its column: the extracted row, the other rows' bitline load, the decoder, column mux, sense amplifier and timing |
| T_VPWR_DELAY, TAU_VPWR, T_VGND_DELAY, TAU_VGND | each rail's recovery after SEL, as a delay and a time constant | the same |
| SPLIT_RATE, SPLIT_LAG | rate of the data-line split after WL rise, and its lag | the same |
| V_CELL_SB | settled cell supply of a standby row at the bench's supply | the same, at its operating point |
| T_SENSE_LOW, T_SENSE_HIGH | SAE to Q at 25 and 100 mV of data-line split | the same column with no row opened and DL and DLB forced |
| V_HOLD | lowest cell supply at which a lone cell keeps half of it between Q and QB | one bitcell with its VPWR swept down |
| SPLIT_MIN | smallest split taken as resolved, 50 mV | fixed at four times the sense amplifier's offset sigma at tt (12.3 mV in the CI run of fc5106d, 11.9 mV in that of afdd76e) |

The model's access time of a standby row is T_CLK_SAE plus the sense time at the split that the row gives at SAE, interpolated on the logarithm of the split. A read whose split at SAE is below SPLIT_MIN returns X. A row that stands by keeps its data only while its cell supply, VDD less the clamp pair's drop at the characterised supply, is at least V_HOLD. The model reads AQ, WEQ and DQ through the pulse as the decoder and the write drivers do, so a register that moves during an access spoils every word that it touches. The model bench compiles the model with each corner's figures in Icarus and reads a standby row with the Q latches holding the opposite word, as the access bench does.

## Specification and results

Every row below is held at the corners named in its configuration: tt (1.2 V, 27 C), ss (1.08 V, -40 C), ff (1.32 V, 125 C), and sf and fs (1.08 V, 125 C), with the supply and temperature that a row sets overriding them. Every result comes from the CI run of dc0d715 on 2026-12-26, in which every row below was met, every planted fault was caught, and both configurations ended SIGNOFF PASS. "Extracted row" means that the drawn row, extracted with capacitance only, stands in all 16 places of the array, while the periphery, the input registers and the testbench's kit cells are schematics with junction areas on every device. The later CI run of 2498ce9, with shorter function and retention testbenches and a cheaper read margin search, gave the same figures for every row below except the read margin (a goal of 57.1 mV, by corner 139.4 tt, 76.5 ss, 204.5 ff, 101.5 sf and 135.4 fs) and the two model rows, whose testbench stopped before it simulated anything; `signoff sim` of the mended model testbench at 0e1e00a gave the figures below again. The CI run of 2871709 on 2026-12-27, with the testbenches cut again (38 function cycles, four retention reads a run, reads that end once Q has settled), gave the same figures for every row below, the read margin included (a goal of 57.1 mV), except model_access at ff and sf (0.17 % and 0.16 %) and standby_op (0.020 mV at most).

| row | limit | result at each corner | run |
|---|---|---|---|
| function_tt: bits in error, words written and read back through the ports at 50 MHz, tt | 0 | 0 | CI of dc0d715, extracted row |
| function: the same at every corner | 0 | 0 at tt, ss, ff, sf and fs | CI of dc0d715, extracted row |
| retention: bits in error after a restart from standby, 1.08 and 1.32 V, checkerboard and its inverse | 0 | 0 at every corner, 20 runs | CI of dc0d715, extracted row |
| retention_0v95 (stretch): the same with 0.95 V in standby, tt | 0 | 0 in both patterns | CI of dc0d715, extracted row |
| standby_op: rail difference of the operating points found from rails started high and low, 1.08 and 1.32 V | 10 mV or less | 0.041 mV at most, at ss and 1.08 V | CI of dc0d715, extracted row |
| leakage: standby current with the clamps shorted over warm | 3 or more | 4.60 tt, 4.78 ss, 5.58 ff, 3.26 sf, 6.36 fs | CI of dc0d715, extracted row |
| leakage_10x (stretch), tt | 10 or more | 4.60, not met | CI of dc0d715, extracted row |
| hold_snm_mean: hold SNM, 30 samples, 1.08 V, ss and ff at -40 and 125 C | 40 mV or more | 136.8 mV at ss, -40 C; 209.8 mV or more at the other three points | CI of dc0d715, extracted row |
| hold_snm_sigma: the same | 125 mV or less | 18.2 mV at ss, -40 C; met at the other three points | CI of dc0d715, extracted row |
| hold SNM goal, mean - 4 sigma | 40 mV or more | 63.9 mV | CI of dc0d715, extracted row |
| read_snm_mean: read SNM, 30 samples, 1.32 V, ss and ff at -40 and 125 C | 30 mV or more | lowest 169.1 mV, at ff, 125 C | CI of dc0d715, extracted row |
| read_snm_sigma: the same | 157.5 mV or less | highest 16.8 mV, at ff, -40 C | CI of dc0d715, extracted row |
| read SNM goal, mean - 4 sigma | 30 mV or more | 101.8 mV | CI of dc0d715, extracted row |
| access: clock to valid Q from a standby row, 1.08 V | 8 ns or less | 3.95 tt, 5.23 ss, 3.09 ff, 3.82 sf, 4.16 fs | CI of dc0d715, extracted row |
| active_power: write and read alternating between two rows, 50 MHz, tt, 1.2 V | 120 uW or less | 95.0 uW, with 0 read errors; the testbench drivers spend 4.27 uW more on the input pins | CI of dc0d715, extracted row |
| model_access: the model's access time of a standby row against the transistors', 1.08 V | 15 % or less | 1.02 tt, 1.82 ss, 0.21 ff, 0.14 sf, 0.31 fs | CI of dc0d715, model against the extracted row |
| logic_bench: failures of the self-checking bench around sram_ctrl and the model | 0 | 0 in 4,384 checks | CI of dc0d715, RTL and model |
| logic_reset: output bits unknown after reset | 0 | 0 of 72 on the RTL, 0 of 72 on the synthesised netlist | CI of dc0d715, RTL and netlist |
| flow_violations: routing DRC, antenna, slew, capacitance and fanout violations after the kit's OpenROAD flow | 0 | 0 | CI of dc0d715, routed sram_ctrl |
| flow_setup_slack: worst setup slack at the slow and fast corners, 5% derate | 0 ns or more | 0.127 ns (slow corner) | CI of dc0d715, routed sram_ctrl |
| flow_hold_slack: worst hold slack at the slow and fast corners, 5% derate | 0 ns or more | 0.122 ns (fast corner) | CI of dc0d715, routed sram_ctrl |

The project adds rows of its own to the macro's configuration, and the drawn row has a configuration of its own (tt, ss and ff).

| row | limit | result at each corner | run |
|---|---|---|---|
| standby_cells_held: cells holding less than half their cell supply at the standby operating points | 0 | 0 at every corner and supply | CI of dc0d715, extracted row |
| parked_rows_selected: rows still selected with CLK parked high | 0 | 0 at every corner | CI of dc0d715, extracted row |
| reset_during_write: bits in error after a reset in the data phase of a write | 0 | 0 at every corner | CI of dc0d715, extracted row |
| senseamp_offset_sigma: sense amplifier offset, 30 samples | 25 mV or less | 11.89 tt, 10.55 ss, 9.96 ff, 11.29 sf, 10.88 fs | CI of dc0d715, schematic |
| read_margin_mean, read_margin_sigma and their goal: data-line split at SAE less the sense amplifier's offset, 30 samples, mean - 4 sigma | above 0 (mean 0 or more, sigma 135 mV or less) | 57.3 mV over all corners, from the lowest mean (208.6 mV at sf) and the highest sigma (37.8 mV at ss); by corner 139.4 tt, 76.7 ss, 204.4 ff, 101.6 sf, 135.3 fs | CI of dc0d715, extracted row |
| row_leakage: the row alone, clamps shorted over warm | 3 or more | 6.46 tt, 19.21 ss, 6.49 ff | CI of dc0d715, extracted row |
| row_cells_held: cells of the clamped row not held | 0 | 0 at tt, ss and ff | CI of dc0d715, extracted row |
| row DRC (kit deck) and LVS | 0 errors, match | 0 errors, match | CI of dc0d715, layout |
| model_access_time: the model's access time of a standby row, 1.08 V | 8 ns or less | 3.91 tt, 5.14 ss, 3.10 ff, 3.82 sf, 4.14 fs | CI of dc0d715, model |

The drawn row is 65.4 um by 6.31 um (414.64 um2).

## What is not met

The CI run of dc0d715 ended SIGNOFF PASS for the macro and for the drawn row. Two items stand in signoff/pending, outside what the locked corners judge: the project's own measurement of LU.b and the wide-line spacing rules, and the leakage ratio at sf below 125 C.

The leakage ratio at sf and 1.08 V is 2.70 at 27 C and 2.91 at -40 C in the run of `make plots`, below the 3 that the specification asks at every corner. The locked corners take sf only at 125 C, where the ratio is 3.26, so no row of the CI run covers these points, although they lie inside the specification's ranges of supply and temperature. ss at 125 C, also outside the locked corners, gave 3.03. At sf and 27 C the settled cell supply is 609 mV and the wordline drivers alone draw 334 pA of the array's 1,537 pA warm current, so the clamps are strong at that point and the drivers' full-rail leakage dilutes the ratio. A weaker head clamp, paid for from the cold hold margin, or less leakage in the wordline drivers would raise it. Neither has been tried, and the point stands in signoff/pending. The run of `make plots` covers 1.08 V only.

The stretch row leakage_10x is not met. The ratio at tt is 4.60 against 10. The ratio is set by the strength of the clamps, and a weaker clamp raises it only by lowering the settled cell supply, on which the hold margin depends. A head clamp narrowed below the present one lost the hold margin at ss, -40 C (design note "Standby clamp sizing"), so the clamp pair stands where the hold row is met. A stretch row gates nothing.

Three aims of the design, which are not limits of the specification, are missed:

- The settled cell supply at 1.08 V is 372 mV at ss and 428 mV at fs against the 0.45 V aimed at. The hold margin at ss still meets its row.
- The leakage ratio at sf is 3.26 against the 3.3 aimed at, which leaves less than a tenth of the limit to spare.
- The access time at ss (5.23 ns) is over the 4.2 ns budget, because the bitline margin grew from 4 to 12 stages for the bitline load of the extracted row (design note "Data-line split on the extracted row"). It is well inside the 8 ns limit.

Only the row is laid out. The periphery's leaf cells are drawn as schematics but not laid out, so every macro figure above comes from the extracted row with a schematic periphery. No Liberty view is delivered, because the macro is judged by its transistor testbenches and its real-number model.

## Views

| view | source | state |
|---|---|---|
| xschem schematics of the row's leaf cells (bitcell, rowrail, wldriver) and of the row | cells/*.sch | drawn |
| xschem schematics of the periphery leaf cells (predec, rowgate, csinv, precharge, colmux, writedriver, senseamp, timing and its delaystage) | cells/*.sch | drawn; timing places the wldriver symbol as its wordline replica |
| SPICE levels above the leaf cells (array, decoder, column, tisane) | spice/*.spice; `make` writes the leaf cells' netlists to build/cells | written by hand, except array.spice, typed out by scripts/gen_array.py |
| Magic layout of the row | layout/row.tcl; `make layout` writes build/layout/row.gds | DRC clean, LVS match |
| RTL of the input registers | rtl/sram_ctrl.sv; `make logic` synthesises it with Yosys onto the kit's sg13g2 standard cells | simulated as the synthesised netlist in every macro testbench |
| real-number SystemVerilog model | model/tisane.sv, with rtl/sram_ctrl.sv; benches/model.py gives it each corner's figures | within 1.8 % of the transistors' access time at every corner |

`make plots` makes the plots of this datasheet (doc/access.png, doc/leakage.png and doc/hold_butterfly.png) with scripts/plots.py in about 10 minutes on two cores, and `make picture` draws doc/row.png from the row's GDS. CI runs neither.
