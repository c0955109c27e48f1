# Latches and cells found mid-rail by the operating point

The symmetric SR latch of the sense amplifier has a stable mid-rail DC solution, and gmin stepping found it at tt and sf with 60 uA (tt) to 235 uA (ff) of crowbar current. The bitcells of a row behave the same way. After plain Newton failed on the wordline driver from zero, dynamic gmin stepping cleared the node voltages, and every cell settled at Q = QB = 0.59 V while the operating point reported success.

Every standby bench now starts each latch and cell from the state of a short settling transient, allows no gmin or source stepping and no pseudo-transient, and fails when any cell holds abs(Q - QB) below half of VPWR - VGND.
