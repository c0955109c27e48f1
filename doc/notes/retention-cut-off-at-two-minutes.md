# Retention runs cut off at two minutes

CI stopped every retention run after 2 minutes, so neither retention row ever produced a figure. The bench wrote the checkerboard through the ports in 64 cycles and then read all 64 words, about 130 macro cycles at 15 to 40 s of CPU each, and the 22 runs of its rows would have needed 13 to 30 CPU hours.

Every cell now starts at its written level in the standby operating point, which recomputes every node from the cells as a restart after the writes would. The bench reads one word of each row (16 cycles) and then compares every cell with the pattern. The writes through the ports are the function bench's. A run at tt, 1.08 V, pattern 0 took 5.4 minutes of transient CPU with a 100 ps step limit, and the 0.95 V run 7 minutes with 50 ps (single runs outside CI). The bench's time limit is 30 minutes a run, room for a slower corner on a loaded machine.
