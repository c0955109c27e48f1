# Leakage of the wordline driver

The first wordline driver drew 79 pA at tt, about 22 % of its row's cell leakage, and its 1 um pull-up stack leaked 2.9 nA at sf. Gate tunnelling of the devices that are on in standby dominates at 27 C (about 30 pA/um for NMOS and 16 pA/um for PMOS at 1.2 V).

The hold-back is now a single stage loaded by an NMOS gate whose channel is off in standby, and the pull-up is a 0.5 um stack. The driver draws about 16 pA at tt and 1.3 nA at sf.
