# The pair's staircase ran out of range with 2 dB steps

**Seen.** dp1db at ff_hot_hv, with the secant staircase first given to the pair as well (steps up to
2 dB): the staircase went 22, 24, 25 and 27 dBm, read a drop of 0.973 dB at the 27 dBm cap, and gave
no P1dB. At tt, ss_hot and ff_hot its crossing read 0.4 to 1.0 dB above the settled P1dB, too
spread for one hold_below.

**Cause.** A 2 dB step of 110 ns leaves the bias further behind than 0.5 dB steps do, so the gain
reads less compressed at each step, and at ff_hot_hv the fall lies just under the cap.

**Fix.** The pair's sweeps and the shorted sweeps climb as before (stair_max 0); only a half's
floating sweep takes the secant, with its held steps starting 0.48 dB under the crossing.
