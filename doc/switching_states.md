# Switching bench: 150 ns states against 3 us

The switching benches (switching.sp, dswitching.sp) hold each MODE state for 150 ns, four times the RF
nodes' 36 ns feed constant but well short of the common-mode bias constant of the ladder and the DC
blocks, which the pair's two sets of blocks make about twice a half's. The check: runs with 3 us
states, outside CI, whose final levels are to lie within 0.05 dB of the 150 ns states'.

At reltol 1e-4 they do, for the switch and the pair at tt, ss_cold and ss_hot: the 3 us levels lie
within 0.019 dB of the signed-off 150 ns levels (default reltol), and within 0.034 dB of 150 ns
levels at reltol 1e-4. The first run of the check, at the default reltol, had read 0.083 dB; that
drift was mostly the solver's (doc/failures/09_carrier_bias_drift.md).

## Runs at reltol 1e-4

Run on 2026-12-24 on the work tree that followed commit 2682a5e (the core and the pair from layout/extract.py, the
driver with output inverters of 4 and 2 um, the ladder as schematic). benches/switching_measure.inc
sets reltol from the parameter tol, 1e-3 unless set:

    signoff sim signoff/serwell.toml switching --corner tt,ss_cold,ss_hot --samples 0 -j 3
    signoff sim signoff/serwell.toml switching --corner tt,ss_cold,ss_hot --samples 0 --at tol=1e-4 -j 3
    signoff sim signoff/serwell.toml switching --corner tt,ss_cold,ss_hot --samples 0 --at tstate=3u --at tol=1e-4 -j 3

and the same three for signoff/serwell_diff.toml and dswitching. No run's log holds a gmin stepping
or timestep failure. A 3 us run took about 16 minutes for the switch and 20 for the pair, eight runs
on the 8 cores.

| circuit | corner | figure | 150 ns, reltol 1e-3 (signed off) | 150 ns, reltol 1e-4 | 3 us, reltol 1e-4 | 3 us (1e-4) against signed off |
|---|---|---|---|---|---|---|
| switch | tt | gain_tx_db | -1.1285 | -1.1342 | -1.1350 | -0.007 dB |
| switch | tt | gain_rx_db | -1.5419 | -1.5457 | -1.5296 | +0.012 dB |
| switch | ss_cold | gain_tx_db | -1.1962 | -1.2063 | -1.2049 | -0.009 dB |
| switch | ss_cold | gain_rx_db | -1.6677 | -1.6735 | -1.6491 | +0.019 dB |
| switch | ss_hot | gain_tx_db | -1.3743 | -1.3890 | -1.3852 | -0.011 dB |
| switch | ss_hot | gain_rx_db | -1.9319 | -1.9411 | -1.9131 | +0.019 dB |
| pair | tt | gain_tx_db | -1.1336 | -1.1384 | -1.1354 | -0.002 dB |
| pair | tt | gain_rx_db | -1.5646 | -1.5710 | -1.5522 | +0.012 dB |
| pair | ss_cold | gain_tx_db | -1.1961 | -1.2092 | -1.1996 | -0.004 dB |
| pair | ss_cold | gain_rx_db | -1.6804 | -1.6955 | -1.6641 | +0.016 dB |
| pair | ss_hot | gain_tx_db | -1.3774 | -1.3916 | -1.3815 | -0.004 dB |
| pair | ss_hot | gain_rx_db | -1.9483 | -1.9634 | -1.9295 | +0.019 dB |

t90 moves by 0.17 ns or less between the three settings (pair at ss_cold: 16.08, 16.24 and
16.15 ns for the RX edge; switch at ss_cold: 13.44, 13.53 and 13.47 ns), and the edge leakage by
0.08 dB or less. The TX level reads up to 0.011 dB more loss in the 3 us states than in the
signed-off ones, so on the TX route the 150 ns states are not on the safe side, by that much; the
route rows' margins are 0.6 dB or more.

## Where the level moves

The envelopes of the 3 us runs at reltol 1e-4 at ss_cold, in dB at 4 GHz against 0 dBm, each over
the 10 ns before the time given, counted from the MODE edge (the first state from the start):

| | 50 ns | 140 ns | 1 us | 3 us |
|---|---|---|---|---|
| pair, TX level, first state, carrier on from the operating point, no edge | -1.213 | -1.212 | -1.207 | -1.202 |
| pair, TX level after the 0 to 1 edge | -1.197 | -1.195 | -1.197 | -1.200 |
| pair, RX level after the 1 to 0 edge | -1.698 | -1.681 | -1.672 | -1.664 |
| switch, TX level, first state | -1.211 | -1.210 | -1.207 | -1.205 |
| switch, RX level after the 1 to 0 edge | -1.684 | -1.668 | -1.654 | -1.649 |

With the carrier on and no edge the pair's TX level rises 0.011 dB over 3 us, against 0.044 dB at
the default reltol. After the RX edge the level still rises 0.017 dB from 140 ns to 3 us; that is
the carrier's own share of the drift, and the 150 ns states read it on the side of more loss.

## The first run, at the default reltol

The check was first run at the default reltol only (the pair, 2026-12-24, same netlist): at ss_cold
the 3 us states read the RX level 0.083 dB and the TX level 0.032 dB above the 150 ns states
(-1.5974 and -1.1645 dB), at ss_hot 0.082 and 0.045 dB, at tt 0.037 and 0.012 dB, and the switch
at ss_cold 0.020 and 0.016 dB. Over microseconds at reltol 1e-3 the error in VRF adds up under the
carrier and lowers it by tens of millivolts, which the runs at 1e-4 do not show.
