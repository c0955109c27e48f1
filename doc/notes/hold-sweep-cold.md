# Hold sweeps stalled at ss and -40 C

With the PMOS head clamp the cold cell supply fell to 0.33 to 0.40 V, and 2 to 3 of 30 mismatch samples aborted in the forced sweep at the trip point, where the curve is very steep.

After the standby operating point and its hold check, the two forced sweeps run at gmin and abstol of 1e-16 with gmin or source stepping allowed. The margins agree within 0.1 mV with the 1e-18 runs where both converge.

## The QB sweep at ss, -40 C on the extracted row

In the CI run of df88ee5 and again in a `signoff sim` run of hold_snm at ss and -40 C, samples 16 and 26 stopped in the sweep that forces QB, 0.16 to 0.18 V above VGND, with "Too many iterations without convergence". Both sweeps forced their node upwards from VGND, so the free node fell from the top rail, and the QB sweep lost convergence where Q falls fastest (a gain of about 16). Forcing through 1 mohm in place of 1 ohm cured sample 16 and not sample 26; a quarter of the step, reltol 1e-4, and gmin of 1e-14 or 1e-18 cured neither.

The two sweeps now run from the top rail down, so that the free node rises, and the post-processor takes a sweep in either direction. In a `signoff sim` run at ss and -40 C all 30 samples converged: mean 136.8 mV, sigma 18.2 mV. Where the rising sweeps had converged, the margins agree within 0.03 mV. Sample 26, which had no figure, gives 154.31 mV, and a slow transient ramp of the same sweep, run by hand, gave 154.32 mV.
