# Read margin search step stopped at fs

At fs, 1.08 V and 125 C, one of 30 mismatch samples (sample 18) stopped in the fourth step of the offset search with 'timestep too small' on VPWR at 4.29 ns, as the row opened and the wordline rose. The bench ran at the configuration's reltol of 1e-3 with KLU, and the run failed as it must.

The read and the search now run at reltol 1e-4 without KLU, the settings with which the access bench carries the same first opening of a standby row.

At 1e-4 two sf samples (5 and 18) still stopped the same way in a search step, as row 0 opened again under the forced data lines. The search steps now address row 1, which the bench leaves out, so no row opens while the offset is found, and the timing fires SAE exactly as in the read.
