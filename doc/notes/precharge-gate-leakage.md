# Precharge gate tunnelling capped the leakage ratio

The bitline precharge devices are on in standby, and their gate current flows from VDDB in both the warm and the baseline figure. At ss and -40 C it was about 88 of the 99 pA on VDDB, which capped the leakage ratio near 2.4 whatever the rails did.

The precharge devices were made smaller, because the bitlines of about 10 fF need only a fraction of the precharge time.
