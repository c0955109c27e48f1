# Whole-macro transients stopped on timestep too small

The function bench stopped with "Timestep too small" 1.6 to 2 ns after a clock edge that opened a row from standby, as its rails recovered and its wordline rose (111.8 to 291.6 ns at tt, 238.4 ns at ss). The node that ngspice named, in the bench clock buffer, was only the first of its list. At the failing step the Newton iterate was NaN at every node that no source sets, and every smaller step failed too, because each retry starts from the last iterate. Neither reltol 1e-4 nor a 1 Tohm shunt on every node cured it, and the shunt changed the circuit and could hide a floating node.

Two things made the opening hard. The macro's operating point from scratch put all 256 cells at Q = QB, so a row that opened resolved 16 metastable cells at once. A large step across the wordline rise then gave a wild first iterate.

Every macro transient now starts with each cell holding a level (.ic on every Q and QB, released after the operating point), uses KLU and limits the time step. The shunt and the reltol override are gone.

With a 100 ps limit the function bench ran to its end at tt with no bit error, at 20 s of CPU a cycle, but it still stopped at sf (473.08 ns, 3.08 ns after the edge of a read of row 0) and at fs (613.34 ns, 3.34 ns after an edge), and retention with a 0.95 V standby supply stopped at tt (233.18 ns, 3.18 ns after the edge of a read). Where an opening fails depends on where the steps fall, so each change of step or method moves the stops. Runs of those three decks, each by hand with `ngspice -b` on the deck that `signoff sim` wrote (seconds are the total analysis time that ngspice printed, CPU with up to six other runs on 8 cores):

| deck | gear, 100 ps | trap, 100 ps | gear, 50 ps |
|---|---|---|---|
| function, sf | stopped at 473.08 ns | to the end, 0 bit errors, 703 s | to the end, 0 bit errors, 950 s |
| function, fs | stopped at 613.34 ns | to the end, 0 bit errors, 856 s | to the end, 0 bit errors, 1,160 s |
| retention, tt, 0.95 V | stopped at 233.18 ns | stopped at 113.33 ns | to the end, 0 bit errors, 423 s |

Trapezoidal integration is not a cure. The macro transients now limit the step to 50 ps. In the CI run of commit 5c89337 all 27 macro runs (function at five corners, retention in 22 runs, power) went to their end with no bit error, at 33 to 40 s of CPU a cycle with eight runs sharing the machine, against 20 s for a single 100 ps run. The limit binds in the quiet part of each cycle too; a limit only where a row opens would cost less, and a run that stops is still reported as not measured.
