# Function run at ss stopped before the clock fell

With the periphery redrawn by hand (the same devices, the timing cell now hierarchical with its wldriver replica and delay stages), the function run at ss in CI stopped with 'timestep too small' at 559.8 ns, with trouble reported at the bench's clock buffer. That is the pause where the step is held again 0.2 ns before CLK falls. The runs at tt, ff, sf and fs and every retention run reached their end. The netlist differs from the one that passed only in the order of its devices, so the run had been on the edge before.

The first fix held the 25 ps step until 8.5 ns after each opening edge instead of 7.5 ns, past the precharge, which falls 7.35 ns after the edge at ss. The next CI run then stopped at ss in the same way at 979.8 ns, again on the first step after the free steps that follow the window. The function bench now holds the step from 0.3 ns after each opening edge to the end of the fall's window (11.5 ns), so no free step comes between the two windows. The other macro benches keep their windows, in which they have reached their end in every CI run so far.

With the narrower windows of the note on the macro cycle's iterations, which leave 5.6 to 9.8 ns after each edge to free steps, the function bench holds the step over the same windows as the other macro benches again. The 45-cycle run at ss (`signoff sim signoff/tisane.toml function --corner ss`, commit 7fe8b40, extracted row) reached its end with 0 bit, cell and reset errors and no row left selected, at 1,419 iterations a cycle.
