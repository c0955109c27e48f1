# Read margin sample lost cells before the standby point

At ff, 1.32 V and 125 C, mismatch sample 20 of read_margin stopped with 12 of the row's 16 cells below half their cell supply at the standby point. The settling transient started from the cells' levels alone, so the bitlines and the wordline driver's inner nodes started at 0 V, and a wordline pulse at power-up wrote into the row before the rails were relaxed.

The settling transient now also starts the row deselected (SEL and WL low, SELB and the driver's WLB high) with every bitline at the supply.

With those start levels, ff samples 10 and 21 (which had passed before) stopped in the relaxation instead: its first point, with the rails tied through 1 S, found no operating point ('too many iterations', singular matrix at the gate of the driver's delay load MDC). This is not yet cured, and the bench fails those samples.
