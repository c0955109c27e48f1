# PMOS head clamp and the skewed corners

With a PMOS head clamp the skewed corners pull the window apart. At fs the slow PMOS drops VPWR and the cell supply falls toward 0.40 V, and at sf the fast PMOS keeps VPWR high and the ratio stays near 2.8. The switches' off current at sf (1.85 nA a row for the head switch, 1.3 nA for the wordline driver) is most of the warm current there.

The head clamp is two 0.2 um PMOS diodes in series, the foot clamp two 0.4 um NMOS diodes, and the precharge devices were shrunk. The ratio is 3.09 at sf and the cell supply 0.44 V at fs, below its 0.45 V budget.
