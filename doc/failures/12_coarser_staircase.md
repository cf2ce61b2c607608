# 0.5 dB staircase steps put the pair's first held step over its P1dB

**Seen.** To cut the compression benches' CPU time, the staircase lost its 0.25 dB steps (0.5 dB from
a drop of 0.5 dB on) and each held step gained a preset bias. The pair's tt sweep, its held steps
still starting 0.4 dB under the crossing, held its first step at a drop of 1.124 dB and needed a
third held step to straddle the fall.

**Cause.** Coarser steps reach the 1 dB fall later in simulated time but at a higher power, and the
bias lags further behind: with 0.5 dB steps the crossing reads 0.3 to 0.7 dB above the pair's
settled P1dB (0.72 at tt) and 0.2 to 0.6 dB above a half's, against 0.15 to 0.6 dB with the old
steps.

**Fix.** dp1db and dbody_float start their held steps 0.6 dB under the crossing, the single-ended
decks stay at 0.4 dB. The pair's tt sweep then straddles in two held steps (25.721 dBm, against
25.727 dBm in the run of 2682a5e). At ff_hot, where the pair's crossing reads only 0.27 dB high,
the first held step lies 0.33 dB under P1dB and the sweep takes three.
