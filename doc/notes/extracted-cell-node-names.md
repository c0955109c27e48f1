# Storage node names in the extracted row

The first standby_op run at tt on the extracted row stopped in op_high with "RHS ... invalid" on every cell check, after 512 "IC on non-existent node" warnings in the settle step. The extracted row is one flat subcircuit, and the extraction names each inner net after the schematic's path with the instance and the net joined by an underscore (xcell9_q), so the schematic's v(xm.xcore.xarray.xrow9.xcell9.q) no longer exists.

A plain deck is translated by signoff, which rewrote the nodesets of the row leakage bench from xrowc.xcell0.q to xrowc.xcell0_q. A command bench writes its own decks, so benchgen.cell_node must return the underscore form, for example xm.xcore.xarray.xrow5.xcell10_q. A top-level source or resistor reaches such a node by that name in ngspice, as the SNM benches need.
