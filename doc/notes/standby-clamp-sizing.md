# Standby clamp sizing

The leakage ratio at sf, 1.08 V and 125 C was 3.09 with the first-cut rails, against the aim of 3.3. The fast PMOS and the head switch's off current keep VPWR within 0.17 V of VDDA there, while the slow NMOS foot clamp takes most of the drop, so narrowing the head clamp buys little at sf and costs most at ss, -40 C, where both clamps carry femtoamperes. The wordline driver's pull-up stack, off in standby with the full supply across it, is part of the array current and gives ratio at no cost in cell supply.

Every attempt below keeps the head switch at 2 x 1.5 um and the foot switch at 2 x 2 um. Ratios and cell supplies are from the leakage bench, hold margins from hold_snm over 30 mismatch samples at 1.08 V, all on the schematic (`signoff sim signoff/tisane.toml leakage --corner X` and `signoff sim signoff/tisane.toml hold_snm --corner ss --at vdd=1.08 --at temp=-40`).

| head clamp (um) | foot clamp (um) | WL pull-up (um) | ratio at sf | supply at fs | supply at ss, -40 C | hold, ss, -40 C, mean - 4 sigma |
|---|---|---|---|---|---|---|
| 0.2 + 0.2 | 0.4 + 0.4 | 0.5 + 0.5 | 3.09 | 0.44 V | 0.37 V | 77.2 mV |
| 0.15 + 0.15 | 0.4 + 0.4 | 0.5 + 0.5 | 3.22 | 0.41 V | 0.32 V | 36.9 mV |
| 0.15 + 0.15 | 0.3 + 0.3 | 0.5 + 0.5 | 3.25 | | | |
| 0.15 + 0.15 + 0.15 | 0.4 + 0.4 | 0.5 + 0.5 | 3.60 | 0.22 V | 0.22 V | |
| 0.15 + 0.15 | 0.4 + 0.4 | 0.4 + 0.4 | 3.30 | | | |
| 0.15 + 0.15 | 0.3 + 0.3 | 0.4 + 0.4 | 3.34 | | | |
| 0.15 + 0.15 | 0.4 + 0.4 | 0.3 + 0.3 | 3.41 | 0.41 V | 0.32 V | |
| 0.2 + 0.15 | 0.4 + 0.4 | 0.3 + 0.3 | 3.34 | 0.43 V | 0.35 V | 61.0 mV |

The last row is the design. Its figures at every corner are in the table below (leakage, standby_op and hold_snm as above, access at the corner's own supply).

| corner | ratio | cell supply | hold SNM mean - 4 sigma |
|---|---|---|---|
| tt, 1.2 V, 27 C | 4.50 | 0.74 V | |
| ss, 1.08 V, -40 C | 4.67 | 0.35 V | 61.0 mV |
| ss, 1.08 V, 125 C | | | 218.6 mV |
| ff, 1.32 V, 125 C | 5.61 | 0.76 V | |
| ff, 1.08 V, -40 C | | | 219.2 mV |
| ff, 1.08 V, 125 C | | | 149.7 mV |
| sf, 1.08 V, 125 C | 3.34 | 0.52 V | |
| fs, 1.08 V, 125 C | 6.29 | 0.43 V | |

The narrower wordline pull-up slows the wordline, which lets the rails recover further before it rises. At fs, 1.08 V and 125 C the access bench gives VPWR 1.0 mV and VGND 2.7 mV from their supplies at wordline rise, so the hold-back is unchanged, and the access time at ss is 4.23 ns. The timing block's copy of the wordline driver still carries the first-cut 0.5 um pull-up, so the wordline replica is now faster than the row's wordline until the timing schematic is typed out again. The timing block now places the wldriver symbol as its replica, so the two can no longer differ. That costs read margin: at ss, nominal, read_margin gave a data-line split at SAE of 212 mV, against 318 mV with the 0.5 um pull-up in both the row and the replica, because SAE now follows WL by 959 ps instead of 1,123 ps (schematic).
