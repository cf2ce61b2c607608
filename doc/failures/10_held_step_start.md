# Held steps 0.3 dB under the staircase's crossing took three steps on the pair

**Seen.** The pair's first dp1db sweeps started their held steps 0.3 dB under the staircase's
crossing, on the reading that the crossing lies 0.2 to 0.4 dB above the settled P1dB. At tt the
first held step, 26.02 dBm, still dropped 1.11 dB, and the sweep straddled the fall only at its
third held step: 8.3 us simulated and 850 s of CPU on a loaded machine, against 7.8 us at ss_hot.
The single-ended tt sweep, which held the crossing step itself, took four held steps.

**Cause.** The crossing read 0.15 to 0.6 dB above the settled P1dB, not 0.2 to 0.4: pair 0.60 at tt,
0.53 at ss_hot, 0.51 at ss_cold, 0.42 at ff_hot_hv, 0.15 at ff_hot, shorted pair 0.26 at ss_hot;
single-ended 0.52 at tt and 0.23 at ss_hot, with the driver's outputs at 4 over 2 um. The 110 ns
staircase steps are short beside the bias time constant, 0.5 to 0.8 us for a half and 0.95 to 1.5 us
for the pair, and how far the bias lags behind differs from corner to corner.

**Fix.** All four compression decks start their held steps 0.4 dB under the crossing (hold_below in
compress_sweep.inc). From there the first held step lies within 0.25 dB of P1dB at every corner
above, so one more step straddles it, but at the edge: the pair at ff_hot dropped 0.9999 dB at its
second held step and needed a third. Held steps that come up from below settle where those that come
down do (doc/p1db_hold.md). Before with the held steps 0.3 dB under the crossing for the pair and at
the crossing step for a half; CPU times of runs on a machine loaded past its 8 cores are marked
(signoff sim, 2026-12-24):

| sweep | before | after |
|---|---|---|
| dp1db, tt | 25.713 dBm, 3 held steps, 8.3 us, 850 s loaded | 25.727 dBm, 2 held steps, 4.8 us, 247 s |
| dp1db, ss_cold | not finished | 25.500 dBm, 2 held steps, 8.7 us, 571 s |
| dp1db, ss_hot | 24.215 dBm, 2 held steps, 7.8 us, 400 s loaded | 24.232 dBm, 2 held steps, 7.8 us, 338 s |
| dp1db, ff_hot | 24.680 dBm, 2 held steps, 4.5 us, 380 s loaded | 24.682 dBm, 3 held steps, 6.4 us, 319 s |
| dp1db, ff_hot_hv | 26.276 dBm, 2 held steps, 4.1 us, 348 s loaded | 26.286 dBm, 2 held steps, 4.1 us, 203 s |
| p1db, tt | 22.809 dBm, 4 held steps, 6.3 us, 216 s | 22.839 dBm, 2 held steps, 3.7 us, 115 s |
| p1db, ss_hot | 21.404 dBm, 3 held steps, 6.3 us, 199 s | 21.407 dBm, 2 held steps, 4.9 us, 171 s |
| dbody_float, ss_cold | not finished | gain_db 8.900 dB, 882 s |
| dbody_float, ss_hot | gain_db 9.135 dB, 627 s loaded | gain_db 9.151 dB, 645 s |
| body_float, tt | gain_db 8.643 dB, 390 s | gain_db 8.670 dB, 252 s |

body_float's row before is ngspice -b on the deck that signoff wrote, with hold_below set to 0.
