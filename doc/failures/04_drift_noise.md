# Bias drift read from the solver's noise, not from the bias

**Seen.** p1db at tt and ff_hot: the drift of the outer bodies over the last third of a step read 2 to
20 mV above about 16 dBm, in no order from step to step, so the 2 mV test of design review R3 would
have voided P1dB.

**Cause.** Not the bias. At 18 dBm, ff_hot, a 260 ns run at constant power showed the low-passed body
means of b_th1 and b_rs1 wandering by several mV at 12.5 ps steps whatever reltol (1e-3, 3e-4, 1e-4)
or method (trapezoidal, gear); at 5 ps steps the wander fell to about 1 mV. The floating bodies
integrate the junctions' narrow conduction at the peaks, which coarse steps sample unevenly.
Separately, a reltol of 1e-4 in the configuration had made every step five times slower than needed
(the gain moves by 0.01 dB between 1e-4 and 1e-3).

**Fix.** The sweep keeps 12.5 ps steps (gain agrees within 0.01 dB); its last step is rerun at the final
power from the operating point, a harder start than the sweep's, sampled at 4 ps, and the drift is
read there. reltol is the default again, and the compression decks set bypass (0.014 dB at 20 dBm).
