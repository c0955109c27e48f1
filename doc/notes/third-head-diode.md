# Third head diode collapsed the cold and fs supplies

A third 0.15 um PMOS diode in series in the head clamp raised the leakage ratio at sf and 125 C to 3.60, but the cell supply fell to 0.22 V at both fs, 125 C and ss, -40 C (leakage bench, schematic), against 0.41 and 0.32 V with two diodes of the same width. With three subthreshold diodes in series the clamp carries the cells' leakage only at a much larger drop, so the supply fell far more than the ratio needed. The hold margin was not simulated at that supply.

The head clamp stays at two diodes in series, and is narrowed on one side only.
