# A held step's windows near a resume never agreed

**Seen.** dp1db at tt, while making the sweeps cheaper on the drawing of 9163c3f: the second held
step of the pair, at 25.04 dBm, was extended twelve times and the sweep gave no P1dB. txi and txb
had settled, but b_th1's mean alternated by 2.6 mV between the two windows at every check (+2.74,
-2.61, +2.62, ...). The run of 9163c3f had passed the same step after seven extensions of the same
pattern. With the windows moved between two stops, the first whole run of the regraded drawing
(0ed4dcb) still failed: 13 of the 30 samples of p1db at tt, body_float at tt, and dp1db and
dbody_float at ss_hot gave no P1dB, each with one body's drift near 2.5 to 3 mV at every check
(b_rs1 in the switch, b_th1 in the pair) while txi and txb had settled.

**Cause.** Every check stopped the transient, and a stop and resume moves ngspice's 12.5 ps steps
against the 4 GHz carrier. At reltol 1e-3 a floating body and its deep n-well sit a few mV apart
from one step phase to another (M_RS1's deep n-well, pumped by its body's forward peaks, at 1800.0
or 1807.9 mV), and after each stop they take up to about half the bias time constant to move. So
the window right after a stop always read off the one before it.

**Fix.** The two windows of a check are the last two thirds of the stretch since the last stop: a
check runs three half time constants and compares the last two (benches/compress_sweep.inc,
benches/compress_stress.inc). The cap on extensions is six. Sample 2 at tt then settled with no
extension on either held step.
