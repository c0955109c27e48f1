# Step limit only where a row opens

A row that opens from standby is the hard point of every macro transient. As its rails recover and its wordline rises, 1.6 to 3.4 ns after the clock edge, a large time step gave a Newton iterate that was NaN at every node, and no smaller step recovered (see the note on timestep too small). The macro benches had therefore limited the step to 50 ps over the whole run. That limit also bound the quiet part of each cycle, where nothing called for it, and a 50 MHz cycle cost about 1,200 Newton iterations and 22 to 29 s of CPU.

ngspice has no maximum step by window, and a breakpoint does not help, because every breakpoint restarts the step at a tenth of its size. The macro transients now use ngspice's own stepping rule instead. The step is limited to tstep (50 ps) unless the variable nostepsizelimit is set, in which case the limit is (tstop - tstart) / 50, and ngspice reads the variable again each time a paused transient resumes. The control block therefore pauses the transient 0.3 ns and 5.0 ns after every edge that opens a row (a `stop when time ge` condition, deleted once it is met), clears the variable at the start of each window and sets it at the end, and resumes. Outside the windows the circuit's own edges and the truncation error set the step. The windows are written by `transient` in scripts/benchgen.py and are used by the function, power, retention and access benches.

Two traps were met on the way. A `stop when time = t` condition is an equality within three units in the last place, so a point that lands on t by accumulated 50 ps steps can miss it, and every later window is then out of phase. A pause list made with `compose` after an `op` lands in the op plot, which the transient's own plot hides, so the list is put in the const plot. Each bench counts, in `short`, the pauses and the end that the run did not reach, and prints no figure unless it is zero.

The window was chosen on the first 130 ns of the function bench at sf (6.5 cycles, run by hand with `ngspice -b` on the deck that `signoff sim` wrote, with other simulations on the machine):

| window after the edge | Newton iterations a cycle |
|---|---|
| 50 ps over the whole run | about 1,200 |
| 1.0 to 4.0 ns | about 750 |
| 0.5 to 4.5 ns | about 720 |
| 0.5 to 6.0 ns | about 745 |
| 0.3 to 5.0 ns | about 700 |

A narrower window leaves the edges of the opening to large steps, which take more iterations and more rejected points, so it costs more, not less. Inside the window a 50 ps step takes about 5 iterations. At ss the wordline rose 3.1 ns after the edge, inside the window.

## Results

On the first 250 ns of the function bench at sf (12.5 cycles, by hand as above, operating point included), a 50 ps limit over the whole run took 1,198 Newton iterations and 22.3 s of CPU a cycle, and the 0.5 to 4.5 ns window took 684 iterations and 12.7 s. Both ran to 250 ns.

Whole runs with `signoff sim` on the schematic, one corner each, with up to 8 other simulations on the 8-core machine. CPU and iterations a cycle are those that the bench prints; retention and access count their read deck's operating point too.

| bench | corner | result | iterations a cycle | CPU a cycle |
|---|---|---|---|---|
| function, 105 cycles | tt | to the end, 0 bit errors | 760 | 14.8 s |
| function, 105 cycles | ss | to the end, 0 bit errors | 889 | 17.3 s |
| function, 105 cycles | ff | to the end, 0 bit errors | 765 | 15.0 s |
| function, 105 cycles | sf | to the end, 0 bit errors | 693 | 13.6 s |
| function, 105 cycles | fs | to the end, 0 bit errors | 745 | 14.6 s |
| retention, pattern 0, standby at 0.95 V | tt, 1.2 V | to the end, 0 bit errors | 733 | 15.1 s |
| retention, pattern 1, standby at 0.95 V | tt, 1.2 V | to the end, 0 bit errors | 740 | 15.7 s |
| retention, pattern 0 | ss, 1.08 V | to the end, 0 bit errors | 909 | 17.6 s |
| retention, pattern 1 | ss, 1.08 V | to the end, 0 bit errors | 894 | 17.8 s |
| power, 15 cycles | tt, 1.2 V | to the end, 0 read errors | 731 | 14.7 s |
| access, one read | ss, 1.08 V | to the end | 2,167 | 55.9 s |
| access, one read | tt, ff, sf, fs, 1.08 V | to the end | | 40 to 46 s |

The access bench reads at reltol 1e-4 and now uses KLU like the other macro benches, which took its CPU from 69.9 s to 55.9 s with the same figures within 3 ps and 0.5 mV.

A cycle still takes 690 to 910 iterations and 14 to 18 s of CPU, more than the 12 s a cycle that the CPU budget assumes. Most of it is in the window, where each 50 ps step takes about five iterations.

## The window after the longer bitline margin

With the bitline margin at 12 stages (see the note on the extracted row's bitline split), the pulse at ss ends about 5.5 ns after the edge. The function bench at ss on the extracted row then stopped with 'timestep too small' at 35.5 ns, 0.5 ns after the 0.3 to 5.0 ns window of the first write closed, at a node of the input registers. The window now runs from 0.3 to 7.5 ns, so that it covers the whole pulse, the wordline's fall and the precharge at every corner.

## 25 ps and a window at the clock's fall

On the extracted row, the CI run of df88ee5 stopped three macro transients inside the 50 ps window and one (function at ss) 0.67 ns after CLK fell, where the step was left free (see the note on the extracted row's transient stops). The step in the window is now 25 ps, and a second window runs from 0.2 ns before to 1.5 ns after the clock's fall in every cycle that starts an access.

## Narrower windows

The opening window now closes 5.6 ns after the edge, past the sense amplifier and a write's flip at ss, and the fall's window closes 1.0 ns after the fall. The function bench holds the step over the same windows as the other macro benches (see the note on the macro cycle's iterations).
