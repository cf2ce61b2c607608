# The pair's final levels still moving at the end of 150 ns states

**Seen.** The pair's switching bench run with 3 us states at ss_cold (2026-12-24, extracted pair) gave
final levels 0.083 dB (RX) and 0.032 dB (TX) above those of its 150 ns states, against the 0.05 dB
the states were to allow. tt moved 0.037 and 0.012 dB, ss_hot 0.082 and 0.045 dB. The switch alone
moved 0.020 and 0.016 dB at ss_cold.

**Cause.** The 0 dBm carrier moves the bias, slowly. With the carrier on from the operating point and no
MODE edge, the TX level rises 0.044 dB over 3 us at ss_cold. A run by hand of signoff's own ss_cold
deck for that first state, with VRF and the P half's nodes saved, shows VRF falling from 360 to
325 mV over 2.85 us and still falling. txi_p, anti_p and rxi_p follow it. The bodies, the wells, VDNW
and the gate lines settle within 20 ns and then move by 0.5 mV or less. A lower RF-node bias gives
the on devices more overdrive, so less loss. The drift runs on the common-mode constant of the ladder
and the DC blocks and carries over a MODE edge, so the level after an edge depends on how long the
states before it were: a 150 ns state reads it early in the drift.

**Fix.** None in the circuit. The benches keep their 150 ns states, whose levels read more loss and t90
a longer edge than the 3 us runs at tt, ss_cold and ss_hot. The route rows therefore judge the pair on
the safe side at those corners, by up to 0.083 dB. ff_hot and ff_hot_hv were not run with 3 us states.
The runs and their figures are in doc/switching_states.md.
