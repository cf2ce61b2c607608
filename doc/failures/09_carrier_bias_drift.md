# The pair's final levels still moving at the end of 150 ns states

**Seen.** The pair's switching bench run with 3 us states at ss_cold (2026-12-24, extracted pair,
default reltol) gave final levels 0.083 dB (RX) and 0.032 dB (TX) above those of its 150 ns states,
against the 0.05 dB the states were to allow. tt moved 0.037 and 0.012 dB, ss_hot 0.082 and 0.045 dB.
The switch alone moved 0.020 and 0.016 dB at ss_cold.

**Cause, first reading (wrong).** This note first put the drift on rectification of the 0 dBm carrier:
with the carrier on from the operating point and no MODE edge, VRF fell from 360 to 325 mV over
2.85 us at ss_cold and the TX level rose 0.044 dB, and a lower RF-node bias gives the on devices more
overdrive.

**Cause.** Mostly the solver's. The design review ran the switch at ss_cold on the extracted core
(TX mode, 0 dBm, no MODE edge, 2 us of 5 ps steps): VRF fell 15.5 mV and the ANT level rose 0.020 dB
at the default reltol of 1e-3, but 3.4 mV and 0.005 dB at reltol 1e-4. Each timestep's error in VRF,
a node with megohms to the rails and picofarads of DC blocks on it, is small beside reltol's bound
and always of one sign under the carrier, so it adds up over microseconds. At reltol 1e-4 the 3 us
and 150 ns states of the pair and of the switch agree within 0.034 dB at tt, ss_cold and ss_hot, and
the level still rises by up to 0.019 dB between 140 ns and 3 us after the RX edge, which is the
carrier's own share (doc/switching_states.md).

**Fix.** None in the circuit. The benches keep their 150 ns states at the default reltol, whose final
levels lie within 0.019 dB of the 3 us levels at reltol 1e-4 at tt, ss_cold and ss_hot, for the pair
and the switch: the RX level 0.012 to 0.019 dB on the side of more loss, the TX level 0.002 to
0.011 dB on the side of less. ff_hot and ff_hot_hv were not run with 3 us states.
