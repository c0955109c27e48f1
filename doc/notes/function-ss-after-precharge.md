# Function run at ss stopped after the precharge

With the periphery redrawn by hand (the same devices, the timing cell now hierarchical with its wldriver replica and delay stages), the function run at ss in CI stopped with 'timestep too small' at 559.8 ns, the pause where the step is held again 0.2 ns before CLK falls, with trouble reported at the bench's clock buffer. The runs at tt, ff, sf and fs and every retention run reached their end. The netlist differs from the one that passed only in the order of its devices, so the run had been on the edge before.

At ss the pulse's precharge falls 7.35 ns after the edge, and OPENING closed at 7.5 ns, while the bitlines and data lines were still charging. Free steps followed from there. The function bench now holds the 25 ps step until 8.5 ns after each edge that opens a row, which adds about 40 steps to such a cycle. The other macro benches keep the window of 7.5 ns.
