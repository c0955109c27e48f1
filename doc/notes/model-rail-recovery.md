# Rail recovery measured from SEL

The model first took each rail's recovery as one time constant from SEL rise to the point where the rail had closed to 1/e of its standby distance. The head switch turns on only when SELB falls, a gate delay after SEL, so that time constant came out at 0.58 ns for VPWR at tt, and the model put VPWR 14.4 mV short at WL rise where the transistors have it within 2.7 mV. Every access then counted as a rail hazard.

Each rail now has a delay and a time constant, both from the rail's crossings of 1/e and 1/e^3 of its standby distance in the row deck. With them the model puts VPWR 0.17 mV and VGND 0.00 mV from their supplies at WL rise at tt (0.56 and 0.00 mV at fs), and counts no rail hazard at any corner (`signoff sim` of the model bench at each corner, 1.08 V).
