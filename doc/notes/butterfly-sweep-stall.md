# Butterfly sweeps stalled at the trip point

In 3 of 30 mismatch samples at ss and -40 C the DC sweep of the hold butterfly stopped at the trip point of the cell.

The butterfly sweeps run at reltol 1e-3 with itl2 = 500.
