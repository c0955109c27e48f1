# Collapsed standby solution of a row

A row in standby has a second DC solution in which its 16 cells sit mid-rail and their crowbar current holds VPWR - VGND at about 0.3 V (0.27 V at tt and 1.08 V). Newton from nodesets on the cells and rails alone landed on it, because the rails started far from their settled values.

The standby operating point is now found by continuation. The rails are first tied to bench sources, the ties are opened in decades down to 1e-20 S by a DC sweep, and a true operating point is then solved by plain Newton from the relaxed node voltages.
