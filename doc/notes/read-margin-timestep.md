# Read margin search step stopped at fs

At fs, 1.08 V and 125 C, one of 30 mismatch samples (sample 18) stopped in the fourth step of the offset search with 'timestep too small' on VPWR at 4.29 ns, as the row opened and the wordline rose. The bench ran at the configuration's reltol of 1e-3 with KLU, and the run failed as it must.

The read and the search now run at reltol 1e-4 without KLU, the settings with which the access bench carries the same first opening of a standby row.

At 1e-4 two sf samples (5 and 18) still stopped the same way in a search step, as row 0 opened again under the forced data lines. The search steps now address row 1, which the bench leaves out, so no row opens while the offset is found, and the timing fires SAE exactly as in the read. The search has since changed again: every probe now starts from the read's own state three gates ahead of SAE, with row 0 already open, so no probe simulates the wordline's rise (see the note on the search cost).

With that change, ss sample 5 stopped the same way in the read itself, at 5.65 ns on the branch of a data input source, after SAE. One or two of 30 samples a corner still stop in the read or the relaxation with every setting tried so far, so read_margin gave all 30 samples only at tt and ss under the first settings (reltol 1e-3 with KLU) and at fs under the second (reltol 1e-4 without KLU).
