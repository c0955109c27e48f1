# Model's control deck found no operating point at ss

The model bench's control deck (sram_ctrl, timing, decoder and column, with every SEL loaded by a row's rail switches and wordline driver) first started from an operating point. At tt the first Newton step met a singular matrix at a gate node of a wordline driver, and gmin stepping then found a point. At ss and -40 C the point failed altogether and the transient never started.

The deck has no standby state to keep, because the first clock edge sets the registers and the measured edge comes 20 ns later. It now starts with uic from .ic levels that hold every row deselected, and the transient settles the rest. At ss the deck then ran to its end and gave CLK to SAE of 4.83 ns (hand run of the deck in a `signoff sim` folder of the model bench).
