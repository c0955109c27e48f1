# Whole-macro transients stopped on timestep too small

At reltol 1e-3 the function bench stopped within its first few cycles with "Timestep too small", about 1.8 ns after a clock edge as a wordline rose, at nodes of the bench clock buffer or of an input register, whatever the pulse flop. At reltol 1e-4 it ran further but still stopped at 132 ns in the first CI run.

The macro has nearly floating inner nodes (the kit's tie cell, the middle nodes of stacks). The function and power benches now set rshunt = 1e12 (about 1 pA a node, far below the access currents that they measure) and run at reltol 1e-4, which passed the point of the abort. The standby benches, which measure picoamperes, do not use the shunt.
