# Hold sweeps stalled at ss and -40 C

With the PMOS head clamp the cold cell supply fell to 0.33 to 0.40 V, and 2 to 3 of 30 mismatch samples aborted in the forced sweep at the trip point, where the curve is very steep.

After the standby operating point and its hold check, the two forced sweeps run at gmin and abstol of 1e-16 with gmin or source stepping allowed. The margins agree within 0.1 mV with the 1e-18 runs where both converge.
