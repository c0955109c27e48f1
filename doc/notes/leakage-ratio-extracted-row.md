# Leakage ratio on the extracted row

The narrower VPWR-side head clamp diode and wordline pull-ups brought the leakage ratio at sf (1.08 V, 125 C) from 3.09 to 3.34 on the schematic row. With the drawn row extracted in all 16 places, the leakage bench at sf gave 3.26 (array 76.8 nA warm against 250.4 nA with the clamps shorted), above the specification's limit of 3 but short of the 3.3 aimed at to leave a tenth to spare. The drain junctions and wire of the extracted row add leakage on both sides of the ratio, and more on the warm side, where the clamps hold the rails.

The remaining lever, both head clamp diodes at 0.15 um, left the hold margin at ss, -40 C at 36.9 mV (mean - 4 sigma) on the schematic, below the 40 mV limit, so the sizes stand and the ratio at sf stays at its extracted figure.
