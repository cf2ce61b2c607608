# Switching time over 20 ns once the core was drawn

**Seen.** In the whole sign-off on the extracted core (clean clone of commit ce8331d, 2026-12-24), the
RX edge at ss_cold took 20.3 ns to 90 % of its final envelope, against 19.7 ns on the schematic and
the 20 ns stretch row. The TX edge took 14.9 ns.

**Cause.** The drawn gates carry their wiring, and the RX series arm turns on only after the TX
replica has fallen, so its 6.8 kohm gate resistors sit at the end of the longer chain.

**Fix.** The RX series gate resistors and their replica went from 6.8 to 5.6 kohm (56x the gate
reactance at 3.1 GHz). That gave 19.9 ns at ss_cold, with edge leakage and S-parameters unchanged
within 0.01 dB (signoff sim of switching, sparam_tx and sparam_rx at ss_cold, ss_hot and ff_hot_hv,
2026-12-24).
