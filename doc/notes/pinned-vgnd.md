# Foot switch pinned VGND

A foot switch stack of 2 x 16 um or 24 um leaked more than the warm cells (110 pA at tt, 15 nA at fs and 125 C), so VGND settled at only 15 to 50 mV. The access devices of the cells holding 0 then kept leaking from the precharged bitlines, and the leakage ratio stayed at 1.7 to 2.

The switch is sized against its standby off current first, and the read current that it carries is traded against the VGND rise in a read.
