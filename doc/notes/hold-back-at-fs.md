# Hold-back missed 10 mV at fs

With a head switch stack of 2 x 1 um, VPWR was 17.5 mV short of VDDA at wordline rise at fs, 1.08 V and 125 C. The slow PMOS clamp leaves VPWR about 0.42 V low there, the slow switch recovers it slowly, and the NMOS-dominated hold-back is at its shortest.

The head switch is a stack of 2 x 1.5 um, which leaves 6.0 mV at worst and costs about 0.06 of the sf ratio and 50 ps of wordline delay.
