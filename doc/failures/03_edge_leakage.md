# Both series arms conducting during a MODE edge

**Seen.** The switching bench with plain inverters in sw_driver. During the edge into TX mode, RX saw
-22.1 dB of the TX input at ff_hot_hv and -27 to -29 dB at the other corners, against -39.8 dB of
static TX-mode leakage at 4 GHz and the 25 dB isolation row.

**Cause.** The RX series gates fall through R_g*C_g ~5 ns (more at 1.98 V, from a higher start) while
the TX series gate rises through ~3.3 ns, so for about 1.5 ns after the edge both series paths
conduct.

**Fix.** sw_driver now has non-overlap. Each series gate feeds an RC replica of its arm's gate
(10 kohm into a MIM of ~1.2x the arm's gate capacitance), and the other series arm may turn on only
once a low-threshold inverter (~0.65 V, below VRF + V_t) reads that replica low. A first cut delayed
only the series turn-on and still gave -30.4 dB at ff_hot_hv, because the TX shunt let go of the TX
port at the edge while both series arms were off. Each shunt output now switches with its own series
output. Edge leakage at ff_hot_hv is then -34.0 dB, the static RX-mode level (switching, signoff sim
at ff_hot_hv, 2026-12-23).

**Then.** The wait made the switching time 21.6 ns at ss_cold (whole sign-off, 2026-12-23), over the
20 ns stretch row. The RX series gate resistors and the RX replica's went from 10 to 6.8 kohm
(R_g*C_g 3.4 ns, as in the TX arms), and the sense inverters' threshold from ~0.65 to ~0.8 V, still
under VRF + V_t (1.13 V at ff_hot_hv). That gave 19.7 ns at ss_cold with the leakage unchanged
(signoff sim, 2026-12-23).
