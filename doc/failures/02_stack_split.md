# Off stacks split the swing 0.57 to 0.58 with the outer device at the port

**Seen.** p1db at tt, 14 dBm, first sizes: M_TH1 (80 um over 60 um) took s_th1 = 0.57 of the TX swing and
M_RS1 (250 over 250 um) s_rs1 = 0.58 of the antenna swing, against the plan's s <= 0.55 (design
review R2).

**Cause.** The stack's mid node carries the junctions of both devices to their floating bodies and the
R_ds feed, so it loads the stack, and the outer device takes more than half.

**Fix.** Graded stacks: TX shunt 100 um outer over 60 um inner; RX series 280 um outer over 220 um inner
(same total on-resistance, 14.8 ohm at ss_hot). At ff_hot s_th1 = 0.51 and s_rs1 = 0.52 (p1db, signoff
sim at ff_hot, 2026-12-23).
