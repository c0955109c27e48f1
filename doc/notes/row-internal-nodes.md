# Forcing storage nodes inside the row

The SNM benches force and read the swept cell's Q and QB inside one instance of the row, by a top-level element that names the node by its expanded name. ngspice joins such an element to the node inside the instance: a 1 kohm resistor on xrow.xcell1.q in a two-level test deck moved that node from 0.667 V to 0.400 V, as the hand calculation gives, and a 0 V source from an inner node to a top-level node carried its voltage out.

Each SNM bench names the swept cell's nodes once, in two 0 V sources that bring them out as swept_q and swept_qb, and forces, checks and writes only those. Built on one row instance with its rails held through 1 mohm, hold_snm gave the same margins as the earlier bench that put the swept cell on rails of its own (within 0.1 mV at ss and ff, -40 and 125 C, 1.08 V), and read_snm agreed within 0.5 mV at 1.32 V (nominal, schematic). On the extracted row the expanded names become xrow followed by the labels of the row's top cell, so the two source lines and the nodesets of the other cells are what changes.
