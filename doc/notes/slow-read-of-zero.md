# Slow read of 0 in the sense amplifier

With NMOS set stacks alone, a read of 0 had to pull its latch node up through the 0.2 um keeper PMOS. SAE to Q was 0.46 ns at ss against 0.26 ns for a 1.

Complementary PMOS set stacks on both latch nodes brought both edges to 0.24 to 0.28 ns at ss.
