# Stale wordline replica in the timing block

The wordline driver was resized twice while the timing block held a copy of its earlier netlist as the wordline replica, so WEN could rise before WL. The replica also carries the head switch gate load, which changed with the rail sizing.

The timing schematic now places the wldriver symbol as its wordline replica, so the replica is the row's own driver. The head and foot switch gate loads beside it (MRHS1, MRHS2, MRFS1 and MRFS2) are still devices of the timing cell, and must be resized by hand whenever rowrail's switches change.
