# KLU stalled on 0 V ties

With the KLU solver, the baseline leakage transient stalled at its first time point on the branch of a 0 V tie that shorts a rail to its supply.

The leakage transient runs on the sparse solver at reltol 1e-3, and the cells are checked again at its end.
