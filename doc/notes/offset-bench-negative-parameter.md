# Negative alterparam value in the offset bench

In the sense amplifier offset bench, `alterparam` with a negative split broke the expressions built on it (the result read as `--0.1`), so half the mismatch samples saturated at -150 mV.

The bench now sweeps a parameter that is always positive and subtracts the offset inside the deck.
