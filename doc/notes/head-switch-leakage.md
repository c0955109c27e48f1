# Head switch sizing

A 2 um head switch leaked about 30 pA, as much as the head clamp carries in standby, which pinned VPWR near VDDA. Cut to a single 0.5 um device, it left VPWR 46 mV short of VDDA at wordline rise at ss and -40 C.

The head switch is a stack of two devices, sized for the recovery in the hold-back (see the note on the hold-back at fs), so both rails are within 10 mV of their supplies at wordline rise.
