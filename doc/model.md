# Switch model

model/serwell_model.py describes the switch as ten nodes (the three ports, txi, anti, rxi, the stack
mid nodes txm and rxm, and the bypass nodes txb and rxb) joined by lumped elements. Each element is a
resistor in parallel with a capacitor:

- an on device is its R_on (with the small capacitance of its drawn strips beside it),
- an off device is its C_off (with the large resistance of its body and gate paths beside it),
- the DC blocks are series capacitors, and each node has its own capacitance and loss to ground,
  the bypass capacitors included.

The model stamps these elements into a nodal admittance matrix with numpy, eliminates the inner nodes,
and hands the port admittance to scikit-rf for S-parameters and Touchstone files. Each mode has its
own element values, since a device's state also changes its nodes' capacitance.

## Parameters

The model bench (benches/model.py, bench `model` in signoff/serwell.toml) fits the parameters at each
corner from the circuit the S-parameter rows judge: the extracted core with its driver and ladder.

- A 10-port .sp run at 4 GHz puts a port on each node, the inner ones through 1 uF so that the
  circuit keeps its own bias. scikit-rf turns the S-matrix into the nodal admittance. Each element is
  the negative off-diagonal term between its two nodes, and each node's shunt is its row sum.
- Couplings between nodes that share no element are left out. The largest is 0.33 to 0.43 fF.
- A second 9-port run reads the bodies of the outer off devices (M_TH1 and M_RS1) in TX mode. Their
  body share is a = C_j / (C_j + C_body), with C_j to drain and source and C_body to everything else.
- A DC run of the two devices alone gives the threshold (100 nA a square, source at VRF above the
  body) and the drain junction's turn-on (1 uA forward, 10 mV across a body resistor).
- The transistors' S-parameters of the same netlist, 3.1 to 4.8 GHz, are run beside it, and the bench
  prints il_err_db, the larger of the TX and RX losses' |model - transistors| at 4 GHz.

ngspice 45's .sp analysis does not finish with 11 or more ports, so the bodies have a run of their own.

## Compression

The model drives TX from 50 ohm with ANT and RX in 50 ohm, and takes each outer off device's stack
split s from the node voltages. Two limits follow, as swings of the stack:

- The junction limit, V (1 - a (1 - s/2)) = VRF + V_on, is where the outer drain junction starts
  to conduct.
- The gate limit, s V / 2 - VRF = V_t, is where the outer gate reaches threshold.

With a floating body, the junction limit is only where the body starts to rectify and take up a
negative bias, which compresses little. The model therefore gives the gate limit as its P1dB estimate
(p1db_est_dbm) and prints the junction limit beside it (p_junction_dbm).

## Agreement

The table below is from `make records-model`, run on 2026-12-24 on the circuit of commit 1d3daca
(build/records/model).

| corner | model TX loss, 4 GHz | transistors | model RX loss | transistors | il_err_db | P1dB estimate | transistors' P1dB | junction limit |
|---|---|---|---|---|---|---|---|---|
| tt | 1.117 dB | 1.119 dB | 1.510 dB | 1.511 dB | 0.003 | 23.04 dBm | 22.84 dBm | 16.44 dBm |
| ss_cold | 1.188 | 1.189 | 1.625 | 1.625 | 0.001 | 23.07 | 22.27 | 16.65 |
| ss_hot | 1.370 | 1.373 | 1.891 | 1.890 | 0.003 | 22.25 | 21.41 | 14.96 |
| ff_hot | 1.369 | 1.373 | 1.856 | 1.856 | 0.004 | 22.18 | 21.50 | 15.08 |
| ff_hot_hv | 1.185 | 1.188 | 1.592 | 1.592 | 0.003 | 23.06 | 23.28 | 16.29 |

The transistors' P1dB is the figure that the whole sign-off on the work tree of commit 1d3daca
printed at each corner. Loss agrees to 0.004 dB at 4 GHz. The P1dB estimate reads 0.2 dB under to
0.8 dB over the transistors' P1dB, worst at ss_cold and ss_hot, so it serves as a guide across
frequency and never replaces the transient sweep. Before the driver's output inverters were doubled
(commit b460225) it read 0 to 1.9 dB high, against transistors' figures 0.2 to 1.1 dB lower.

The transistors' held steps point to a bias shift that the model does not carry. In the same run's
constant-power check at 22.48 dBm and tt, the mean of txi has risen from 0.40 V to 0.78 V and that of
txb has fallen to 0.20 V. The on TX series device's gate stays at VDD, so its overdrive falls from
about 0.67 V to 0.3 V or less (its threshold rises with the source too) and its R_on rises. This fits
the corners, where ff_hot_hv, with the most overdrive, holds 2 dB more than the slow corners. A
one-off quasi-static check on 2026-12-24, not kept in the project, swung the same device's drain and
source about VRF with its gate at VDD and took the DC curve's fundamental as its R_on. It did not
reach a 1 dB drop below 30 dBm at any corner, so the device's own saturation is not the cause.

The same run gives these parameters at tt:

| parameter | value at tt |
|---|---|
| R_on | 6.8 ohm (TS), 4.4 + 5.6 ohm (RS), 24.5 ohm (RH), 12.2 + 20.4 ohm (TH) |
| C_off | 144 + 113 fF (RS), 51 + 31 fF (TH) |
| each RF node to ground | 85 to 90 fF |
| DC blocks | 7.6 pF |
| body share a | 0.86 (M_TH1), 0.90 (M_RS1) |
| stack split s | 0.50 (M_TH1), 0.51 (M_RS1) |

`make records-model` also writes records/model_sweep.csv: loss, isolation and ANT reflection in both
modes from 1 to 10 GHz at every corner, with the P1dB estimate at each frequency.

## The pair

The model bench's pair mode (`python3 benches/model.py pair`, bench `dmodel` in
signoff/serwell_diff.toml) fits each half of the model on its own half of the drawn pair, with the
driver and ladder: the same 10-port run at 4 GHz on the P half's nodes (txi_p ...) with the N half's
three pins in 50 ohm, and again on the N half. Each half keeps its own parameters, so a slip in one
half moves only that half. The model sets the two halves side by side as a 6-port in the order TXP,
TXN, ANTP, ANTN, RXP, RXN and takes the differential loss through scikit-rf's se2gmm(p=3), 100 ohm
differential. The transistors' reference is a 6-port .sp run of the same netlist, paired the same way.
Two identical halves give a half's S-parameters, and two unequal ones a loss between their own
(tests/test_model.py).

The whole sign-off on the work tree of commit 1d3daca (2026-12-24) printed:

| corner | model TX loss, 4 GHz | transistors | model RX loss | transistors | il_err_db | across the band |
|---|---|---|---|---|---|---|
| tt | 1.119 dB | 1.125 dB | 1.522 dB | 1.537 dB | 0.016 | 0.020 |
| ss_cold | 1.190 | 1.194 | 1.636 | 1.654 | 0.017 | 0.023 |
| ss_hot | 1.373 | 1.379 | 1.902 | 1.916 | 0.014 | 0.020 |
| ff_hot | 1.372 | 1.381 | 1.868 | 1.887 | 0.018 | 0.021 |
| ff_hot_hv | 1.187 | 1.195 | 1.603 | 1.621 | 0.017 | 0.020 |

The model reads 0.004 to 0.018 dB less loss than the pair, against 0.001 to 0.004 dB for a half. A
half is fitted with only its own pins driven, so VRF and VDNW move with it through the feeds. In
differential mode they are virtual grounds, and each half's 5 kohm feeds stand straight across its
nodes, which the fitted shunts do not hold (doc/layout_diff.md finds the same 0.01 to 0.04 dB between
the pair's loss and a half's). The model carries no coupling between the halves.
