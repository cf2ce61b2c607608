# Off stacks split the swing 0.57 to 0.58, with the outer device at the port

**Seen.** p1db at tt and 14 dBm, with the first sizes. M_TH1 (80 um over 60 um) took s_th1 = 0.57 of
the TX swing and M_RS1 (250 over 250 um) s_rs1 = 0.58 of the antenna swing. We aim for s <= 0.55,
which with a body share of at least 0.8 keeps the outer device's drain junction off to beyond
17 dBm.

**Cause.** The stack's mid node carries the junctions of both devices to their floating bodies and the
R_ds feed. It loads the stack, so the outer device takes more than half.

**Fix.** Graded stacks, with the TX shunt 100 um outer over 60 um inner and the RX series 280 um outer
over 220 um inner, for the same total on-resistance (14.8 ohm at ss_hot). At ff_hot s_th1 = 0.51 and
s_rs1 = 0.52 (p1db, signoff sim at ff_hot, 2026-12-23).
