# P1dB hold check

The compression sweep prints P1dB only from a settled pair of 0.25 dB steps, each held until the
bias stops moving. To check that its settled gain is the gain the switch reaches at constant power,
we ran benches/p1db_hold.sp once at tt and once at ss_hot, outside CI. It measures the small-signal
gain in a short run at -10 dBm, then holds the printed P1dB for 5 us from the operating point, with
the source amplitude ramped over 5 ns, and reads the gain over the last microsecond.

Both runs read a drop of 1.00 to 1.02 dB from small signal, within the 0.1 dB that the check allows,
and the gain over the last microsecond moved less than 0.001 dB against the one before.

## Runs

Run on 2026-12-24 on the work tree of that day (sw_core from the project's extraction), with the
decks that printed the P1dB values below:

    signoff sim signoff/serwell.toml p1db_hold --corner tt --samples 0 --at pin=22.48
    signoff sim signoff/serwell.toml p1db_hold --corner ss_hot --samples 0 --at pin=20.96

| corner | P1dB printed by p1db | held power | small-signal gain | gain over the last us | drop | change against the us before |
|---|---|---|---|---|---|---|
| tt | 22.484 dBm | 22.48 dBm | -1.113 dB | -2.133 dB | 1.020 dB | -0.0001 dB |
| ss_hot | 20.955 dBm | 20.96 dBm | -1.366 dB | -2.368 dB | 1.001 dB | -0.0003 dB |

Over the last microsecond the means of txi, txb, b_th1 and b_rs1 moved by less than 0.03 mV at tt
and 1.6 mV at ss_hot against the one before.

## Solver tolerance

The check failed with the looser reltol of 3e-3 that the compression decks had used for speed: with
it the tt sweep printed 22.61 dBm, and a hold at 22.61 dBm under the same setting read a drop of
0.88 dB. The decks now keep the default reltol and bypass, which ran at about the same speed per
simulated microsecond.

The default is not the last word either. We repeated the tt hold at 22.48 dBm under tighter
settings (run times on a machine shared by up to four runs):

| solver setting | drop at 22.48 dBm | run time |
|---|---|---|
| reltol 1e-3, bypass (the decks) | 1.020 dB | 176 s |
| reltol 3e-4, bypass | 1.007 dB | 248 s |
| reltol 1e-3, trtol 1, bypass | 0.974 dB | 341 s |
| reltol 1e-4 | 1.067 dB | 468 s |
| reltol 1e-4, 4 ps steps | 1.044 dB | 496 s |
| reltol 1e-5 | 1.052 dB | 1038 s |

The tight settings agree on about 1.05 dB, so the sweep's P1dB at the default reads 0.1 to 0.2 dB
high (a tt sweep at reltol 1e-4 printed 22.28 dBm, and took 2.5 times as long). That is small beside
the margin to the 14 and 16 dBm limits, and a tighter setting would about double the sign-off's run
time.

Earlier the same day, on the netlist before the junction perimeters were corrected and the core was
extracted, reltol 3e-3 with bypass held the bias at 25 dBm in a state that no tighter setting
reached, 0.3 dB of gain away.
