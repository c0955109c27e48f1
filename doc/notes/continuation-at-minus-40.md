# Continuation did not converge at -40 C

At -40 C the first point of the tie continuation did not converge at reltol 1e-4, where the cell currents are femtoamperes.

The continuation sweep runs at reltol 1e-3 with itl2 = 500. The final operating point is solved separately and keeps the tighter tolerance.
