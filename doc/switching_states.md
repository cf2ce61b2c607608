# Switching bench: 150 ns states against 3 us

The switching benches (switching.sp, dswitching.sp) hold each MODE state for 150 ns, four times the RF
nodes' 36 ns feed constant but well short of the common-mode bias constant of the ladder and the DC
blocks, which the pair's two sets of blocks make about twice a half's. The check: one run of the pair's
bench with 3 us states at ss_cold, outside CI, whose final levels were to move less than 0.05 dB
against the 150 ns states.

They moved more. At ss_cold the RX level rose by 0.083 dB and the TX level by 0.032 dB. Runs at tt and
ss_hot, added once the check had failed, move the same way (up to 0.082 dB). The bias under the 0 dBm
carrier keeps moving for microseconds (see doc/failures/09_carrier_bias_drift.md), and the 150 ns states
catch it early. Both levels then read more loss, and t90 a longer edge, than the settled ones at the
three corners run. The rows judge the 150 ns figures.

## Runs

Run on 2026-12-24 on the work tree of that day: the pair extracted by layout/extract.py
(build/layout/sw_core_diff_extracted.spice of 15:21 UTC), the driver with output inverters of 4 and
2 um, and the ladder as schematic. Each pair of runs at one corner shares the circuit and differs only in
tstate:

    signoff sim signoff/serwell_diff.toml dswitching --corner tt,ss_cold,ss_hot --samples 0 --out build/h2/x_dsw -j 1
    signoff sim signoff/serwell_diff.toml dswitching --corner ss_cold --samples 0 --at tstate=3u --out build/h2/x_dsw_sscold_3u
    signoff sim signoff/serwell_diff.toml dswitching --corner tt,ss_hot --samples 0 --at tstate=3u --out build/h2/x_dsw_3u_more -j 1

| corner | figure | 150 ns states | 3 us states | move |
|---|---|---|---|---|
| ss_cold | gain_tx_db | -1.1961 | -1.1645 | +0.032 dB |
| ss_cold | gain_rx_db | -1.6804 | -1.5974 | +0.083 dB |
| ss_cold | t90_tx_ns | 12.09 | 11.69 | -0.41 ns |
| ss_cold | t90_rx_ns | 16.08 | 15.56 | -0.51 ns |
| tt | gain_tx_db | -1.1336 | -1.1212 | +0.012 dB |
| tt | gain_rx_db | -1.5646 | -1.5275 | +0.037 dB |
| tt | t90_ns | 10.31 | 10.07 | -0.24 ns |
| ss_hot | gain_tx_db | -1.3774 | -1.3327 | +0.045 dB |
| ss_hot | gain_rx_db | -1.9483 | -1.8663 | +0.082 dB |
| ss_hot | t90_ns | 14.45 | 13.91 | -0.54 ns |

Edge leakage moved by 0.22 dB or less (ss_cold leak_db -27.37 and -27.58 dB). With 3 us states the
envelope over the last 10 ns moves by 0.0003 % or less against the 10 ns before; with 150 ns states by
0.011 % at ss_cold, about 0.01 dB every 100 ns.

The Sdd21 of dsparam_tx and dsparam_rx at 4 GHz, from the bias with no carrier, reads 1.194 and
1.654 dB of loss at ss_cold. The 150 ns levels lie within 0.03 dB of those, and the 3 us levels
0.03 and 0.06 dB below them.

## Where the level moves

The envelopes of the ss_cold runs, in dB at 4 GHz against 0 dBm, each from the MODE edge:

| | 50 ns | 140 ns | 1 us | 3 us |
|---|---|---|---|---|
| TX level, first state, carrier on from the operating point, no edge | -1.209 | -1.206 | -1.184 | -1.167 |
| TX level after the 0 to 1 edge, 3 us states | -1.159 | -1.158 | -1.162 | -1.165 |
| TX level after the 0 to 1 edge, 150 ns states | -1.200 | -1.196 | | |
| RX level after the 1 to 0 edge, 3 us states | -1.641 | -1.627 | -1.610 | -1.597 |
| RX level after the 1 to 0 edge, 150 ns states | -1.700 | -1.681 | | |

The level rises with the carrier on and no edge at all. The states before an edge set where it starts:
140 ns after the RX edge, the run with 3 us states already reads 0.054 dB less loss than the one with
150 ns states.

## The same check elsewhere

- The pair as schematic, ss_cold: gain_tx_db -0.9781 and gain_rx_db -1.3855 with 150 ns states
  (build/h2/dsw_corners), -0.9467 and -1.3210 with 3 us (build/h2/dsw_sscold_3u): +0.031 and +0.065 dB.
  That run's post script stopped on its last file (the edge finder counted the 50 % point on which the
  run ends as an edge, fixed since), and its figures come from running benches/switching.py diff by
  hand on the run's own files.
- The switch (serwell.toml, extracted core), ss_cold: gain_tx_db -1.1962 and gain_rx_db -1.6677 with
  150 ns states (build/h2/sw_sscold), -1.1806 and -1.6475 with 3 us (build/h2/sw_sscold_3u): +0.016
  and +0.020 dB.
