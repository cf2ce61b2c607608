# A held step's two windows either side of a resume never agreed

**Seen.** dp1db at tt, while making the sweeps cheaper: the second held step of the pair, at 25.04
dBm, was extended twelve times and the sweep gave no P1dB. txi and txb had settled, but b_th1's
mean alternated by 2.6 mV between the two windows at every check (+2.74, -2.61, +2.62, ...). The
run of 9163c3f had passed the same step after seven extensions of the same pattern.

**Cause.** Each extension stopped the transient after one more window, so the two windows compared
always lay either side of a stop. A stop and resume restarts ngspice's steps off the 12.5 ps grid
it was on, against the 4 GHz carrier, and the floating body's mean at reltol 1e-3 moves by a few mV
with that phase: b_th1 sat at -69.2 mV in one window and wandered between -70 and -74 mV in the
next.

**Fix.** An extension adds two windows, and both windows of a check lie between the same two stops
(benches/compress_sweep.inc, benches/compress_stress.inc). The cap on extensions halved to six, so
the longest hold is unchanged. The same step then settled after one extension.
