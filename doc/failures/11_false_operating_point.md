# The pair's operating point at ss_cold ended on a false solution

**Seen.** The pair's constant-power check at ss_cold (dp1db_hold, reltol 1e-4) read its small-signal
reference at -0.984 dB against the -1.194 dB of the sweep, and stopped on a timestep too small 3.2 ns
into the 5 ns ramp (doc/p1db_hold.md). Run as an operating point alone, the same netlist at ss_cold
printed VDNW at 0.75 V, VRF at 0.04 V and the gate lines near 0.76 V: a state the circuit has no
current to hold, with the supply at 1.8 V.

**Cause.** ngspice's plain Newton start failed, dynamic gmin stepping failed, and true gmin stepping
then completed on a point that satisfies the equations only within the stepping's tolerance. The
ladder's megohm resistors and the reverse-biased wells leave VDNW and VRF with almost no conductance
to ground, so a wrong point costs Newton very little error. The log said only that gmin stepping had
completed; the figures that followed came from a transient that started from that point.

**Fix.** The two compression networks set `.option noopiter`, so the operating point starts with
gmin stepping and never with the plain Newton run that led it astray. With it the pair's operating
point is true at all five corners (VDNW at the supply). The sweep and the hold check now compute the
operating point first and stop, printing nothing, if VDNW lies under 0.99 of the supply, so a false
point can no longer pass as a figure.
