# Storage node labels in a layout fault run

The planted head switch fault rebuilds the layout, and signoff's fault run then simulates the raw extraction of the patched row, where a net takes its name from a label in the top cell and not from the schematic. The storage nodes were labelled XCELL5/Q, and Magic names no net after a label with a slash in it, so every cell node came out as net_47_91_1 and the like. The leakage bench found none of them and stopped at every corner, and a crash is no catch, so the fault run failed in the CI run of df88ee5.

The labels are now XCELL5_Q and XCELL5_QB, the same names that the extraction gives those nets when it follows the schematic. A flattened Magic extraction of the row then names all 32 storage nodes of the row after their labels, and LVS of the row still matches.
