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

## Held steps against the solver tolerance, ss_hot

The third design review read P1dB at ss_hot near 20.55 dBm from constant-power runs at reltol 1e-4,
against the 20.96 dBm that the sweep printed, and saw a held step that came down from 21.25 dBm
settle with txi at 0.649 V, against 0.710 V at constant power. Either the tolerance moves the
figure, or a held step keeps a state that a run at constant power does not reach. Each held step
below is set beside a 5 us constant-power run (p1db_hold) at the same power, netlist and tolerance.
The driver's output inverters were 2 over 1 um in the sign-off of b460225 and are 4 over 2 um since
the pair needed a faster edge; both netlists were run.

| driver outputs | reltol | power | held step: drop, txi | constant power: drop, txi |
|---|---|---|---|---|
| 2 over 1 um | 1e-3 | 21.00 dBm | 1.021 dB, 0.649 V, down from 21.25 dBm | 1.018 dB, 0.652 V |
| 4 over 2 um | 1e-3 | 21.40 dBm | 1.002 dB, 0.683 V, between steps down from 21.75 and 21.5 dBm | 1.002 dB, 0.687 V |
| 4 over 2 um | 1e-4 | 21.40 dBm | 1.072 dB, 0.696 V, between steps down from 21.75 and 21.5 dBm | 1.072 dB, 0.695 V |

A held step settles where a constant-power run from the operating point does, within 0.004 dB and 4
mV, whether it came down from a higher power or up from a lower one (1.028 dB at 21.48 dBm up from
21.23 dBm, against 1.036 dB at 21.50 dBm down from 21.75 dBm, in the two sweeps at 4 over 2 um). The
sweep keeps no state of its own and needs no mend. A constant-power run at 21.00 dBm settles txi at
0.652 V, and one at 20.96 dBm at reltol 1e-4 at 0.656 V; 0.710 V was not seen at 21 dBm.

The tolerance alone moves the figure:

| driver outputs | sweep at reltol 1e-3 | drop at reltol 1e-4 | P1dB at reltol 1e-4 |
|---|---|---|---|
| 2 over 1 um | 20.956 dBm | 1.082 dB at 20.96 dBm, 1.243 dB at 21.40 dBm | 20.74 dBm, interpolated |
| 4 over 2 um | 21.404 dBm | 1.072 dB at 21.40 dBm | 21.164 dBm, from the sweep at 1e-4 |

So the sweep at the default tolerance reads 0.2 to 0.25 dB high at ss_hot, against 0.1 to 0.2 dB at
tt above. The review's 1.2 dB at 20.96 dBm and P1dB near 20.55 dBm came from 4 us runs that were not
repeated here; on the netlist of b460225 a 5 us run at reltol 1e-4 drops 1.08 dB at 20.96 dBm. The
wider driver outputs raise P1dB at ss_hot by 0.4 to 0.45 dB at either tolerance (the drop at 21.40
dBm and reltol 1e-4 falls from 1.243 to 1.072 dB), so the rise is the circuit's, not the solver's.

Runs of 2026-12-24, on sw_core from the project's extraction. At 4 over 2 um, with the held steps
then starting at the crossing step:

    signoff sim signoff/serwell.toml p1db --corner ss_hot --samples 0
    signoff sim signoff/serwell.toml p1db --corner ss_hot --samples 0 --at tol=1e-4
    signoff sim signoff/serwell.toml p1db_hold --corner ss_hot --samples 0 --at pin=21.40
    signoff sim signoff/serwell.toml p1db_hold --corner ss_hot --samples 0 --at pin=21.40 --at tol=1e-4

At 2 over 1 um: ngspice -b on the decks that the first, third and fourth commands wrote (the third
with pin 21.00 dBm, the fourth with 21.40 and 20.96 dBm), sw_driver of b460225 put in their
cells.spice, and SPICE_USERINIT_DIR at the run's spice folder so that ngspice reads signoff's
start-up file. Without that file ngspice runs without the kit's compatibility mode and the figures
move by 0.3 dB.

## The hold check at reltol 1e-4

p1db_hold and dp1db_hold share benches/compress_hold.inc; each sets the held power (pin), the
solver's reltol (tol, 1e-3 unless set) and its hold. A half is held 5 us and read over the last
microsecond and the one before. The pair, whose bias time constant is 0.95 to 1.5 us against a
half's 0.5 to 0.8 us, is held 8 us and read over the last 1.5 us and the 1.5 us before. Each corner
is held at the P1dB that its sweep printed:

    signoff sim signoff/serwell.toml p1db_hold --corner CORNER --samples 0 --at pin=P1DB --at tol=1e-4
    signoff sim signoff/serwell_diff.toml dp1db_hold --corner CORNER --samples 0 --at pin=P1DB --at tol=1e-4

A run at reltol 1e-4 takes 7 to 8 minutes for a half and 17 to 18 for the pair. Runs of 2026-12-24,
on the extracted core and the extracted pair, the driver's outputs at 4 over 2 um and the held steps
starting 0.4 dB under the staircase's crossing (doc/failures/10_held_step_start.md):

| circuit | corner | P1dB printed | held power | drop, reltol 1e-3 | drop, reltol 1e-4 |
|---|---|---|---|---|---|
| half | tt | 22.839 dBm | 22.84 dBm | 1.021 dB | 1.064 dB |
| half | ss_hot | 21.407 dBm | 21.40 dBm | 1.002 dB | 1.072 dB |
| pair | tt | 25.727 dBm | 25.73 dBm | 1.001 dB | 1.033 dB |
| pair | ss_hot | 24.232 dBm | 24.21 dBm | 0.994 dB | 1.068 dB |

The gain over the last window moved less than 0.002 dB against the window before in every run, and
txi less than 0.8 mV. At reltol 1e-4 every drop stays within the check's 0.1 dB of 1 dB, and puts
P1dB 0.1 to 0.25 dB under the printed figure, which leaves 7 dB or more over the 14 dBm limit. The
other three corners have not been held.

## Every corner at reltol 1e-4 (make hold-converged)

`make hold-converged` holds each corner, for the switch and the pair, at the P1dB that the last whole
runs printed, at reltol 1e-4. The runs below held the P1dB of the whole sign-off on the work tree of
commit 1d3daca (2026-12-24), in build/records/hold, ten runs side by side on 8 cores. Beside them,
`make p1db-converged` ran the sweeps themselves at reltol 1e-4 at tt and ss_hot
(build/records/converged), which the datasheet quotes.

| circuit | corner | P1dB printed (reltol 1e-3) | drop at reltol 1e-4 | gain change over the last window | sweep at reltol 1e-4 |
|---|---|---|---|---|---|
| half | tt | 22.84 dBm | 1.064 dB | 0.002 dB | 22.66 dBm |
| half | ss_cold | 22.27 dBm | 1.031 dB | 0.0007 dB | |
| half | ss_hot | 21.41 dBm | 1.075 dB | 0.00000 dB | 21.17 dBm |
| half | ff_hot | 21.50 dBm | 1.031 dB | 0.00003 dB | |
| half | ff_hot_hv | 23.28 dBm | 1.029 dB | 0.00001 dB | |
| pair | tt | 25.73 dBm | 1.033 dB | 0.0004 dB | 25.66 dBm |
| pair | ss_cold | 25.50 dBm | 1.027 dB, run again (below) | 0.0009 dB | |
| pair | ss_hot | 24.23 dBm | 1.075 dB | 0.0003 dB | 24.00 dBm |
| pair | ff_hot | 24.68 dBm | 1.032 dB | 0.0002 dB | |
| pair | ff_hot_hv | 26.29 dBm | 1.026 dB | 0.0001 dB | |

Every drop that was read lies within the check's 0.1 dB of 1 dB, and the sweeps at reltol 1e-4 read
P1dB 0.07 to 0.24 dB under the signed-off figures, 10 dB or more over the 14 dBm limit.

`make p1db-converged` ran again on the work tree of commit 6d9708c (2026-12-25), whose sweeps hold
each step from a preset bias on a coarser staircase. Its sweeps at reltol 1e-4 read 22.650 and
21.169 dBm for a half at tt and ss_hot, and 25.660 and 23.999 dBm for the pair: within 0.01 dB of
those above, and 0.06 to 0.24 dB under the figures of the whole run of 6d9708c. They took 240 and
251 s of CPU for a half and 624 and 865 s for the pair, one run a core, up to eight at once.

The pair at ss_cold did not give a usable figure in that run. With the source ramped over 5 ns from
the operating point, ngspice stopped on a timestep too small at 3.2 ns, at b_ts_p. Run again with the
ramp over 50 ns (`--at tramp=50n`, build/records/hold/serwell_diff.ss_cold_ramp50) it held, with a gain
change of 0.001 dB over the last window, but its small-signal reference read -0.984 dB against the
-1.194 dB of the sweep and of the same check at reltol 1e-3, so its printed drop of 1.241 dB was not
the switch's.

Both came from a false operating point. At ss_cold the pair's operating point ended with VDNW at
0.75 V and VRF at 0.04 V, after gmin stepping completed on a point that the circuit cannot hold
(doc/failures/11_false_operating_point.md). The compression networks now skip the plain Newton start
(`.option noopiter`), and the sweep and the hold check stop if VDNW lies under 0.99 of the supply.
Run again on the work tree of 2026-12-24 that followed commit 2682a5e, at the P1dB of the run of 2682a5e:

    signoff sim signoff/serwell_diff.toml dp1db_hold --corner ss_cold --samples 0 --at pin=25.50 --at tol=1e-4

the operating point holds VDNW at the supply (1.62 V) and VRF at 0.360 V, the 5 ns ramp runs through,
the small-signal reference reads -1.196 dB (the sweep's -1.194 dB), and the held gain -2.223 dB: a
drop of 1.027 dB, within the check's 0.1 dB of 1 dB. The gain over the last 1.5 us moved 0.0009 dB
against the 1.5 us before, and txi 0.13 mV. The run took 1307 s of CPU, one run a core.
The trapezoidal integrator was not changed. A run of the same hold with `.option method=gear`
added, by hand outside the sign-off on the deck that signoff had written, was started as a further
attempt on the timestep failure; it had gone past 36 minutes of CPU without finishing when the
machine it ran on was shut down, and it has not been run again, since the operating point, not the
integrator, was the cause.

## On the redrawn switch device

`make p1db-converged` ran again on the drawing of commit 16a74f3 (2.5 um fingers, strips counted;
2026-12-25). Its sweeps at reltol 1e-4 read 22.22 and 20.03 dBm for a half at tt and ss_hot, and
25.03 and 22.78 dBm for the pair: 0.15 to 0.21 dB under the figures of the whole run of 16a74f3. The
holds at reltol 1e-4 (make hold-converged) were not rerun on this drawing; make test's hold at tt
runs at each configuration's new P1dB (HOLD_TT and DHOLD_TT in the Makefile).
