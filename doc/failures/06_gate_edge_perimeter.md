# Junction perimeters without the gate edge

**Seen.** The first extraction of the drawn core gave M_TS pd = 190.44 um where the cell had 10.44 um,
and the same gap of one device width on every switch device.

**Cause.** The kit's nfet_01v8 sets permod = 1, so its pd and ps include the edge under the gate, and
the model takes that edge out itself. The cells had been written without it, so the schematic lost
most of each junction's sidewall (M_TS drain-body capacitance 74.1 fF against 80.8 fF at 0 V, tt). The
device bench had the same slip.

**Fix.** pd and ps of every switch device, and of the device bench, now count the gate edge and agree
with Magic's extraction (layout/extract.py sums Magic's per-finger values).
