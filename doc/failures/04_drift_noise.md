# Bias drift read from the solver's noise, and a solver setting that read P1dB high

**Seen.** In the first cut of p1db at tt and ff_hot, the drift of the outer bodies over the last third
of a 110 ns step read 2 to 20 mV above about 16 dBm, in no order from step to step. Later, with the
settled sweep on the extracted core, the sweep printed 22.61 dBm at tt, while a 5 us constant-power
run at that power dropped only 0.88 dB from small signal.

**Cause.** The floating bodies integrate the junctions' narrow conduction at the peaks, which 12.5 ps
steps sample unevenly, so a 2 ns mean wanders by several mV whatever the tolerance. Separately, the
reltol of 3e-3 that the compression decks had set to save time moved the held gain near the 1 dB fall
by about 0.1 dB.

**Fix.** The drift is read between two windows, each half the corner's bias time constant (0.25 to
0.4 us), so the sampling noise averages out at the same 12.5 ps step. The decks keep bypass and use
the default reltol, at about the same speed. The hold check then agrees within 0.02 dB at tt and
ss_hot (doc/p1db_hold.md).
