# Narrow head clamp failed the cold hold margin

With both head clamp diodes cut from 0.2 um to 0.15 um, the cell supply at ss, -40 C and 1.08 V fell from 0.37 V to 0.32 V, and hold_snm over 30 mismatch samples gave a mean of 100.0 mV and a sigma of 15.8 mV, so mean - 4 sigma was 36.9 mV against the 40 mV limit and the 44 mV aim (schematic). The narrower diodes also spread the settled rails more, 18 mV of cell supply sigma against 17 mV. The ratio at sf and 125 C rose only from 3.09 to 3.22, because the head switch's off current carries much of the head current there.

Only the diode on the VPWR side is narrowed (0.2 um and 0.15 um in series), which leaves 61.0 mV at ss, -40 C, and the rest of the ratio comes from the wordline driver's pull-up (see the note on the standby clamp sizing).
