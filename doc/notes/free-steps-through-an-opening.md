# Free steps through a row's opening

With the step left to the circuit's edges over the whole cycle (no window, nostepsizelimit set throughout), the first cycles of two macro decks at ss stopped with 'timestep too small'. Both were copies of the decks that `signoff sim` wrote at commit 403715d (extracted row), cut to their first cycles and run by hand with `ngspice -b`.

| deck | stopped at | after the edge | what was moving | last steps |
|---|---|---|---|---|
| retention, ss, 1.08 V, pattern 0 | 14.36 ns | 4.36 ns | WL of row 0 rising (0.85 V), VGND rising to 88 mV as the row's cells start to pull on the bitlines | 0.25 to 0.31 ns |
| function, ss | 35.23 ns | 5.23 ns | first write into row 0, WL high, VPWR back from a 0.99 V dip and VGND at 0.11 V while the written cells flip | 0.28 to 0.31 ns |

Each time the step that failed was cut eight-fold until it reached about 1e-20 s, and ngspice blamed the internal node of the bench's clock buffer (xbclk.net1), which was quiet at the time. That is the same signature as in the note on timestep too small: a Newton iterate that is NaN at every node, after which no smaller step converges, so the node that is named says nothing about the cause. The truncation error had let the step grow to about 0.3 ns while the wordline rose or the cells flipped, and the iterate from that step was lost.

The earlier stops fall on the same events. The 50 ps stops in the CI run of df88ee5 (see the note on the extracted row's transient stops) came 2.33 ns after the edge at ff and 5.11 ns after it at ss, where the sense amplifier fires (2.32 and 5.02 ns, see the note on the macro cycle's iterations), and 3.14 ns after it at tt, between the two. The step is therefore held at 25 ps from 0.3 to 5.6 ns after each opening edge, which covers the row's opening, the sense amplifier and a write's flip at every corner. The wordline's fall and the precharge that follow at ss take free steps, which ran without a stop in the cut decks and in the validation runs listed in the note on the macro cycle's iterations.
