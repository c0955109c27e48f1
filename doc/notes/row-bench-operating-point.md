# Operating point of the row leakage bench

The row leakage bench first solved its standby point with nodesets on the rails and cells only. Plain Newton stopped at the first point of the tie sweep with every node NaN, at tt on both the schematic and the extracted row, because the wordline driver, the rail switches and the sel buffer started from 0 V. With dynamic gmin stepping allowed instead, the point converged with all 32 cells of both rows mid-rail (clamped row at 330 mV, shorted row drawing 112 uA of crowbar current), which the held check reported as 16 cells not held.

The bench now gives a nodeset to every node of the periphery at its standby level (SEL low, SELB high, SELD low, WLB high), ties each storage node to its written level as well as the rails, and opens all the ties together from 1 S to 1e-20 S with plain Newton. It then holds every cell at tt, ss and ff.
