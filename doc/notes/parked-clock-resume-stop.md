# Stop on resuming after the parked clock edge

The 38-cycle function bench at ss stopped with 'timestep too small' at 759.8 ns, with 37 of its 38 cycles run and no error before (`signoff sim signoff/tisane.toml function --corner ss` at 6412e2a). The last cycle is a read whose clock stays high, so that the bench can count the rows still selected. The deck still held the step over the clock-fall window of that cycle, from 9.8 to 11.0 ns after the edge, although the clock does not fall there.

A copy of the deck, run by hand with `ngspice -b` and the clock, PREB, SAE and Q0 written out, stopped at the same time. The read itself was over: PREB fell at 757.4 ns, the bitlines were precharged by 758.2 ns, Q0 had settled at 0 V, and free steps had grown to 0.53 ns by 759.27 ns. The run landed exactly on the pause at 759.8 ns with every written node finite, and the first step after the resume, with the step held to 25 ps, failed at every size down to 3e-23 s. So the stop was at the resume itself, in a quiet stretch. In every earlier cycle the same pause comes 0.2 ns before the clock's fall, whose breakpoint cuts the steps before it, and none of the 36 earlier fall windows of the run failed. Why ngspice found no step after this resume was not traced.

The window at the clock's fall guards the registers' response to the fall, and with the clock parked there is no fall to guard. The function bench now gives the parked edge no fall window (`transient(..., parked=...)` in scripts/benchgen.py), so the last cycle runs on free steps from 5.6 ns after its edge to the end of the run. The other macro benches let the clock fall in every cycle and are unchanged.

## Result

With that change the bench ran to its end at ss (`signoff sim signoff/tisane.toml function --corner ss` at 90a6f4a), with 0 bit, cell and reset errors and no row left selected, in 53,399 Newton iterations (1,405 a cycle). The run at ff, made before the change at 6412e2a, had also ended with no error (1,089 iterations a cycle).
