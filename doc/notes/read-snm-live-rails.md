# Read SNM on live rails

With the swept cell on the open row's live rails, its own current moved VPWR and VGND during the butterfly sweeps, and read_snm at ff, 125 C and 1.32 V gave 175.5 mV where the same cell on rails held at their operating-point values gives 170.2 mV (nominal, schematic). At ss, -40 C the difference was 6.9 mV.

Both SNM benches now hold the row's VPWR and VGND by bench sources through 1 mohm during the sweeps, at the values of the operating point.
