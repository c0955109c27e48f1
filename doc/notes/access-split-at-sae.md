# Rails and data-line split at SAE

The access bench reads row 5, select 2 (word 1111 of the checkerboard) from its standby operating point with the Q latches inverted and Q on a flip-flop input. Besides the access time and the rails at wordline rise, it prints the rails and the data-line split when SAE crosses half the supply. The split is DL - DLB toward the value read, the least of the four bits, and VPWR is given as its drop below VDD.

Runs of `signoff sim signoff/tisane.toml access` at 1.08 V on the schematic, one corner each:

| corner | access time | VPWR drop at SAE | VGND at SAE | split at SAE |
|---|---|---|---|---|
| tt | 3.21 ns | 10.7 mV | 161.1 mV | 299.7 mV |
| ss | 4.23 ns | 7.5 mV | 136.6 mV | 294.7 mV |
| ff | 2.50 ns | 12.5 mV | 201.1 mV | 288.2 mV |
| sf | 3.10 ns | 6.2 mV | 189.8 mV | 252.7 mV |
| fs | 3.35 ns | 14.3 mV | 165.8 mV | 334.5 mV |

VGND rises 0.14 to 0.20 V during the read, because the foot switch carries the read currents of all 16 cells of the open row. The split is at least 250 mV at every corner, well above the 100 mV held against the sense amplifier's offset. The bench has no mismatch, so the read margin itself is judged by the read_margin bench.
