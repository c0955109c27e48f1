Design review
=============

The plan was reviewed before design work began, by reading and hand calculation, against the specification, the architecture and the locked limits. A second review of the plan added three cases (C1 to C3). Each finding below gives the failing case, its severity, the fix and the test or run that covers it. Where a run is named, its figures are in the README's table of results. The review of the first cut added R12 to R19, and a review of the revised plan added R20 to R23.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Clamps made long to weaken them, at tt, 1.2 V, 27 C. A longer lv channel has a lower threshold in this kit (NMOS 0.50 V at 0.13 um, 0.20 V at 10 um), so the clamp is stronger and the ratio falls below 3.
     - serious
     - Clamps are stacks of minimum-length devices, sized at fs and sf at 125 C. The sizing note is beside the clamps in the rowrail schematic.
     - leakage and standby_op at every corner
   * - R2
     - A long-channel hold-back delay leaks as much as the row's 16 cells and dilutes the ratio.
     - serious
     - Every delay uses minimum-length devices. The leakage bench prints the array, periphery and total macro standby currents.
     - leakage
   * - R3
     - The foot switch sits in two budgets. A narrow switch lifts VGND by about 0.15 V under 16 read currents at ff, -40 C, 1.32 V, and a wide one pins VGND near VSS in standby.
     - serious
     - The foot switch is a two-device stack of 2 um devices sized for its off current, and a minimum access device limits the read current. The VGND rise in a read at 1.32 V is 0.27 to 0.38 V, above the 50 mV budget, and the read SNM still holds.
     - read_snm (all 16 cells reading through the real foot switch) and leakage (switch in place)
   * - R4
     - CLK parked high at key-off after an access kept ACC, SEL and WL high, so the row kept full rails.
     - serious
     - The access is a self-timed pulse started by the rising edge and ended by the timing block.
     - function, project row parked_rows_selected (limit 0)
   * - R5
     - DL and DLB were never precharged, so a read of 1111 after 0000 started with DL near 0 V, an offset of about 0.4 V toward the old data.
     - serious
     - colmux precharges and equalises DL and DLB on PREB.
     - function (reads of opposite data back to back) and retention (every expected word differs from the one before)
   * - R6
     - WEN rising with ACC pulled the old column with old data before AQ and DQ settled.
     - serious
     - ACC waits for a replica of the register clock-to-Q, and WEN rises from the replica of the wordline delay.
     - function (back-to-back writes to different rows and columns with opposite data)
   * - R7
     - Taking the smaller lobe of each mismatch sample made mean minus 4 sigma 15 to 30 mV optimistic.
     - serious
     - Each SNM bench prints, as snm_mv, the lobe of the state that the cell holds, and the other lobe beside it.
     - SNM extractor tests, hold_snm, read_snm
   * - R8
     - A standby operating point that fell back to a pseudo-transient one, or settled with cells mid-rail, still passed the 10 mV agreement.
     - serious
     - Cells start at full levels in both operating points, and every standby bench fails on a pseudo-transient operating point or on a cell with abs(Q - QB) below half of VPWR - VGND.
     - standby_op, leakage, retention
   * - R9
     - 22 retention runs of about 130 cycles took about 50 minutes of CI on 8 cores.
     - serious
     - Retention reads one word of each row from the standby operating point of the written pattern (R15), decks save only what they measure, and the macro transients run first in CI. Every macro bench prints its CPU time per cycle; that figure and CI's wall time are in the README.
     - README, from the CI run
   * - R10
     - The first read of a standby row at 1.32 V met VGND still 66 mV up.
     - degrades margin
     - The hold-back is sized for rails within 10 mV of the supply at the slowest corner.
     - access (prints VPWR and VGND at WL rise)
   * - R11
     - At -40 C the standby currents fall below ngspice's default gmin and abstol, which then set the operating point.
     - degrades margin
     - Standby benches set both far below the currents that they measure.
     - standby_op at ss and fs
   * - C1
     - A reset during the data phase of a write to word 3 cleared AQ and DQ at once, so the column select moved to column 0 with the wordline open and the drivers wrote 0000 into word 0.
     - serious
     - RST_N is a synchronous clear, taken only at a CLK edge, so AQ, DQ and WEQ cannot change during a pulse.
     - function, project row reset_during_write (limit 0)
   * - C2
     - The hold SNM forcing source drew current from the live virtual rails, which followed the forced node and enlarged the held lobe.
     - serious
     - The hold_snm bench first finds the settled VPWR and VGND by an operating point, then holds the swept cell's rails at those voltages with bench sources during both sweeps.
     - hold_snm
   * - C3
     - The ratio counted only VDDA and VDDB, so the wordline drivers' full-rail leakage, which a plain 6T array does not have, was left out. At budget figures the true ratio is 2.5 where the bench printed 3.
     - serious
     - The array's VDD current (wordline drivers with the SELB inverter and the hold-back delay) is counted in both the warm and the baseline figures of the leakage ratio.
     - leakage
   * - R12
     - Function bench at tt. The macro's operating point from scratch put all 256 cells at Q = QB, and the transient stopped with a NaN iterate at every node 1.6 to 2 ns after the edge that opened a row from standby. A 1 Tohm shunt on every node only moved the stop, and it changed the circuit.
     - serious
     - Every macro transient starts with each cell holding a level (.ic on every Q and QB through the operating point) and uses KLU. The step is held to 25 ps from 0.3 to 7.5 ns after every edge that opens a row and from 0.2 ns before to 1.5 ns after the clock's fall that follows, and left to the circuit's edges elsewhere, by pausing the transient at each end of that window and resuming with the variable nostepsizelimit cleared or set. 100 ps in the window still let the function bench stop at sf and fs and retention at 0.95 V. No deck carries a node shunt, and a bench prints no figure unless it reached every pause and its end.
     - function_tt and function at every corner, retention, power and access in CI, each printing cpu_s_per_cycle
   * - R13
     - Retention reads in address order with the checkerboard. At addresses 4 and 8 to 60 the expected word equals the one before, so a read that leaves Q unchanged counted as right.
     - serious
     - The reads take the rows in turn and serpentine through the column selects (rows 0 to 7 on selects 0 and 2, rows 15 to 8 on selects 1 and 3), so every expected word differs from the one before, and the Q latches start opposite to the first word. The bench refuses to run a sequence that breaks either rule.
     - tests/test_retention_sequence.py, retention
   * - R14
     - Nothing looked at the cells after a row woke. A row's first access from its standby rails half-selects the 12 cells of its other words, and a flip there was read only if its own word came later.
     - serious
     - At the end of the run retention compares every cell's storage nodes with the pattern (wrong sign, or abs(Q - QB) below half of the row's VPWR - VGND) and adds the cells that fail to the bits read wrong.
     - retention (bit_errors)
   * - R15
     - CI stopped each retention run after 2 minutes, so retention never produced a figure.
     - serious
     - Retention starts from the standby operating point of the written pattern, solved with every cell started at its written level, and reads one word of each row: 16 reads, about 16 cycles. It runs whole in CI at every corner, both supply ends and both patterns, and the two 0.95 V stretch runs.
     - retention in the CI run, whose wall time is in the README
   * - R16
     - Read SNM at ff, 125 C, 1.32 V. The swept cell shared the row's live rails, which moved with the cell's own current during the sweep, so the margin read 5.3 mV high.
     - degrades margin
     - Both sweeps hold VPWR and VGND at their operating-point values by bench sources, as in hold_snm.
     - read_snm_mean and read_snm_sigma
   * - R17
     - Power bench at tt, 1.2 V. The read returned a word that was never written, so Q never toggled, and the bench drivers' charge of the input pins was left out unsaid.
     - serious
     - Write and read alternate between two rows with opposite data, every read returns a word written earlier with data opposite to the read before, and the power that the drivers spend on the input pins is printed beside the macro's.
     - power (read_errors, p_active_uw, p_input_pins_uw)
   * - R18
     - ss, -40 C, 1.08 V. The cell current fell from 29.8 uA to 6 uA with VGND at 0.25 V during the read, while the sense amplifier's offset was judged at tt only, against an assumed split.
     - serious
     - The access bench prints VPWR and VGND at WL rise and at SAE and the data-line split at SAE at every corner, with Q on a flip-flop input. senseamp_offset runs at every corner. The extracted row's bitlines carry about three times the estimated wire load, and the split at SAE at ss fell to 48 mV, so the bitline margin in timing went from 4 to 12 stacked stages.
     - access, senseamp_offset_sigma, read_margin
   * - R19
     - sf, 125 C, 1.08 V. The leakage ratio was 3.09, with the extracted row's junctions still to come.
     - serious
     - The ratio is aimed at 3.3. The VPWR-side head clamp diode went from 0.2 to 0.15 um and the wordline pull-up stack from 0.5 to 0.3 um (3.34 at sf on the schematic). On the extracted row the ratio at sf is 3.26, above the limit of 3 and short of the 3.3 aim; both diodes at 0.15 um would leave the hold margin at ss, -40 C below 40 mV.
     - leakage at every corner
   * - R20
     - The function bench took 1,010 to 1,280 Newton iterations a cycle (about 20 s), so 22 retention runs of 130 cycles and 5 function runs would take three hours of CI or more.
     - serious
     - Retention starts from the standby operating point of the written pattern and reads one word of each row (18 cycles). The function bench writes the checkerboard through the ports into all 64 words at every corner and compares every cell with the last word written into it. Faults aim at short benches, and every macro bench prints its CPU per cycle.
     - function, retention, and CI's wall time in the README
   * - R21
     - ss, -40 C, 1.08 V, first read of a standby row. The access device has 0.13 to 0.2 V of overdrive with VGND lifted, so the cell's own mismatch spreads the split at SAE by a fifth or more, which the offset criterion left out.
     - serious
     - The read_margin bench reads one column (the row's cell on its read VGND, the bitline and data-line loads, the column mux, the sense amplifier and the timing block) with mismatch in every device and prints the split at SAE less the sense amplifier's offset in the same sample. Project rows hold its mean minus 4 sigma above zero.
     - read_margin_mean, read_margin_sigma and their goal, at every corner
   * - R22
     - ss, -40 C, 1.08 V hold_snm once bitcell leaves the cell list. The deck either stops on an unknown subcircuit or carries its own bitcell and judges the schematic.
     - serious
     - Both SNM benches instantiate the extracted row, hold its VPWR and VGND at their operating-point values and force the swept cell's Q and QB by their extracted names (xrow.xcell1_q and xrow.xcell1_qb), which are labelled in the row's top cell.
     - hold_snm and read_snm on the extracted row
   * - R23
     - sf and fs at 125 C. A 1 um head switch gains only 0.06 of the ratio at sf and leaves VPWR 17.5 mV short at wordline rise at fs.
     - serious
     - The head switch keeps its 1.5 um stack and the ratio is raised at the head clamp (R19). With the extracted row at fs, VPWR is within 0.6 mV and VGND within 4.7 mV of their supplies at wordline rise, so the hold-back is unchanged.
     - leakage at sf, access at fs
