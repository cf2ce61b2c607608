# Power sweeps five times too slow from the well diodes' series resistance

**Seen.** A p1db sweep took 7 to 15 s a step at the high powers, 5 to 10 minutes a corner, so the whole
sign-off (35 p1db sweeps, 10 body_float sweeps) would have run near an hour. ngspice's rusage showed
~17 Newton iterations a time point.

**Cause.** The kit's pw2dn and ps2dn diodes carry rs = 900e-12 per unit area, ~1e-11 ohm on one of
our wells. Each adds an internal node of ~1e11 S, and with the floating bodies swinging, Newton
converges slowly. With the twelve well diodes removed the same run needs ~4 iterations a point, and
with rs = 0 it needs ~5.

**Fix.** scripts/well_diodes.py writes the two diodes with rs = 0 and nothing else changed, at run time
and from the kit under $PDK_ROOT (build/models/serwell_wells.spice, not committed). The arms include
it. A sweep step now takes ~3.5 s. The drawn core's extraction replaces these diodes.
