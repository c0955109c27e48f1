# Stale wordline replica in the timing block

The wordline driver was resized twice while the timing block held a copy of its earlier netlist as the wordline replica, so WEN could rise before WL. The replica also carries the head switch gate load, which changed with the rail sizing.

The timing schematic is typed out by scripts/gen_timing.py from the current wordline driver netlist, and is regenerated whenever the driver or the switch sizes change.
