# Whole-macro transients stopped on timestep too small

The function bench stopped with "Timestep too small" 1.6 to 2 ns after a clock edge that opened a row from standby, as its rails recovered and its wordline rose (111.8 to 291.6 ns at tt, 238.4 ns at ss). The node that ngspice named, in the bench clock buffer, was only the first of its list. At the failing step the Newton iterate was NaN at every node that no source sets, and every smaller step failed too, because each retry starts from the last iterate. Neither reltol 1e-4 nor a 1 Tohm shunt on every node cured it, and the shunt changed the circuit and could hide a floating node.

Two things made the opening hard. The macro's operating point from scratch put all 256 cells at Q = QB, so a row that opened resolved 16 metastable cells at once. A large step across the wordline rise then gave a wild first iterate.

Every macro transient now starts with each cell holding a level (.ic on every Q and QB, released after the operating point), uses KLU and limits the step to 100 ps. The shunt and the reltol override are gone. The function bench ran to its end at tt with no bit error at 20 s of CPU a cycle.
