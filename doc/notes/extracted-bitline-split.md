# Data-line split on the extracted row

With the drawn row in all 16 places of the array, the access bench at ss (1.08 V, -40 C) gave a data-line split of only 47.8 mV at SAE, against 294.7 mV on the schematic row, and the access time rose from 4.23 to 4.58 ns. The extracted row puts 1.07 fF of wire on each bitline, against the 0.36 fF that the schematic's estimated wire loads gave, so each bitline carries about 11 fF more over 16 rows. The wordline carries 11 fF of wire against the 8 fF estimate. The bitline margin in the timing block is a fixed chain of stacked minimum inverters after the wordline replica, so SAE came as early as before while the bitlines moved more slowly.

The bitline margin went from 4 to 12 stages (the XB chain of delaystage instances in the timing schematic). Runs of `signoff sim signoff/tisane.toml access --corner ss` on the extracted row:

| bitline margin | access time | split at SAE |
|---|---|---|
| 4 stages | 4.58 ns | 47.8 mV |
| 8 stages | 4.89 ns | 106.5 mV |
| 12 stages | 5.28 ns | 168.6 mV |

Twelve stages keep the split above 150 mV at every corner, and the access time stays well inside its 8 ns limit. The active power at tt rose from 92.9 to 96.4 uW. The timing block's wordline replica still carries an estimated load (8 um of gate for 32 access gates and the wire), which the extracted row now exceeds, so the margin also covers a slower real wordline.
