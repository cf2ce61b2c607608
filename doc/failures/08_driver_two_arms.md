# Switching time of the pair over 20 ns with the single-ended driver

**Seen.** With the driver as signed off for the single-ended switch (output inverters of 2 um over
1 um), the pair's RX edge at ss_cold took 25.2 ns to 90 % of its final differential envelope, against
the 20 ns stretch row. The TX edge took 18.1 ns. The run was dswitching on the extracted pair, its
deck run again with the old output widths (build/lead/olddrv, 2026-12-24).

**Cause.** Each driver output now charges the gates of two arms, one in each half, through their own
gate resistors, so the output inverter's resistance counts twice as much against the arms' R_g·C_g.

**Fix.** Output inverters twice as wide, 4 um over 2 um, with the non-overlap replicas as they were,
since each still models one gate behind its own R_g. The same run then reads 16.1 ns (RX) and 12.1 ns
(TX) at ss_cold. The single-ended switch shares the driver; its RX edge at ss_cold went from 19.9 to
13.4 ns, and its routes read -1.20 dB (TX) and -1.67 dB (RX) there (signoff sim of switching at
ss_cold, build/lead/sw_sscold).
