Design review
=============

The plan was reviewed before design work began, by reading and hand calculation, against the specification, the architecture and the locked limits. A second review of the plan added three cases (C1 to C3). Each finding below gives the failing case, its severity, the fix and the test or run that covers it. Where a run is named, its figures are in the README's table of results. The function bench, which covers R4 to R6 and C1, does not reach its measurements yet, because its whole-macro transient stops on "timestep too small", so those cases are built into the bench but not yet shown by a figure.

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
     - function and retention (reads alternate data in address order)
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
     - Decks save only what they measure and let the circuit's edges set the time step. The CPU time per cycle and CI's wall time are in the README.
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
