# Corner crossings

The locked corners pair slow transistors with high resistors and capacitors, and fast transistors
with low ones. The supply and temperature ranges also allow the opposite pairings, so we ran each
block's shortest bench once at those eight crossings, outside CI. Every binding row is met at all
eight, on the extracted core. One crossing, slow and hot at 1.62 V with low resistors and capacitors,
reads more loss than every locked corner, by about 0.1 dB.

## Crossings

records/crossing_corners.toml holds the eight corners. records/crossings.toml adds them to
signoff/serwell.toml, and records/crossings_core.toml to signoff/sw_core.toml. Neither lies under
signoff/, so CI does not run them. Each run's deck was read to confirm the kit's ss or ff parameters,
the low or high resistor and capacitor files, .temp and vdd.

| corner | transistors | R and C | VDD | temperature |
|---|---|---|---|---|
| ss_lowrc_1v62_cold | ss | low | 1.62 V | -40 C |
| ss_lowrc_1v62_hot | ss | low | 1.62 V | 85 C |
| ss_lowrc_1v98_cold | ss | low | 1.98 V | -40 C |
| ss_lowrc_1v98_hot | ss | low | 1.98 V | 85 C |
| ff_highrc_1v62_cold | ff | high | 1.62 V | -40 C |
| ff_highrc_1v62_hot | ff | high | 1.62 V | 85 C |
| ff_highrc_1v98_cold | ff | high | 1.98 V | -40 C |
| ff_highrc_1v98_hot | ff | high | 1.98 V | 85 C |

## Results on the extracted core

We ran these on 2026-12-24 on the circuit of commit ce8331d, with sw_core extracted
(build/layout/sw_core_extracted.spice from the GDS that layout/sw_core.py draws). The commands were
`signoff sim records/crossings.toml BENCH --corner CROSSINGS --samples 0 -j 2` for sparam_tx,
sparam_rx and switching, and `signoff sim records/crossings_core.toml core` likewise. Each figure is
the worst point of 3.1 to 4.8 GHz where the bench gives a band. The RX series gate resistors have
since gone from 6.8 to 5.6 kohm (see doc/failures/07_switching_drawn.md), which at the locked
corners moved the S-parameters by under 0.01 dB and the switching time by 0.4 ns.

| corner | TX loss (<= 2.0 dB) | isolation (>= 25 dB) | ANT reflection (<= -9 dB) | RX loss (<= 2.5 dB) | core alone (<= 2.0 dB) | route TX (>= -2.0 dB) | route RX (>= -2.5 dB) | t90 (stretch, <= 20 ns) |
|---|---|---|---|---|---|---|---|---|
| ss_lowrc_1v62_cold | 1.34 | 31.5 | -10.69 | 1.81 | 1.33 | -1.31 | -1.78 | 16.7 |
| ss_lowrc_1v62_hot | 1.53 | 30.4 | -10.62 | 2.08 | 1.52 | -1.48 | -2.04 | 14.8 |
| ss_lowrc_1v98_cold | 1.15 | 33.2 | -10.73 | 1.53 | 1.13 | -1.11 | -1.48 | 10.2 |
| ss_lowrc_1v98_hot | 1.31 | 31.7 | -10.71 | 1.76 | 1.29 | -1.26 | -1.71 | 10.4 |
| ff_highrc_1v62_cold | 1.03 | 33.1 | -11.57 | 1.40 | 1.02 | -0.99 | -1.36 | 15.9 |
| ff_highrc_1v62_hot | 1.32 | 30.9 | -11.48 | 1.81 | 1.31 | -1.27 | -1.77 | 15.8 |
| ff_highrc_1v98_cold | 0.89 | 34.7 | -11.60 | 1.20 | 0.88 | -0.86 | -1.15 | 11.4 |
| ff_highrc_1v98_hot | 1.13 | 32.1 | -11.58 | 1.54 | 1.12 | -1.09 | -1.49 | 12.2 |

The ladder and the driver stay schematic, so their benches ran on the schematic at commit 67373be
(2026-12-24, the same commands for idd and decode). The supply current reads 15.1 to 27.6 uA,
highest at ss_lowrc_1v98_cold, where res_high_po's 277 ohm a square against 325 makes the 90 kohm
ladder 15 % smaller (the row itself is held at tt only). The driver decodes all 16 outputs at every
crossing.

## Findings

- No row is missed. The least margin is RX loss at ss_lowrc_1v62_hot, 2.08 dB against 2.5 dB.
- ss_lowrc_1v62_hot reads more loss than every locked corner: TX loss 1.53 against 1.43 dB (ss_hot),
  RX loss 2.08 against 1.98 dB. Diagnostic runs of its sparam_tx deck with one parameter file swapped
  put about half of the extra loss on the low MIM capacitance (smaller DC blocks) and half on the low
  resistors hanging on the RF nodes. It is a candidate for the locked corners, though nothing
  fails there.
- In RX mode the TX-to-RX isolation, which no row reads, falls to 25.2 dB at ss_lowrc_1v62_hot, and
  the RX level during a MODE edge follows it (-26.2 dB). It is set by the off M_TS, whose drawn
  strips add about 40 fF across the device (doc/layout.md).
- One p1db sweep at ff_highrc_1v62_hot, with the first cut's unsettled sweep, read its 1 dB crossing
  at 24.1 dBm and the body shares and splits within their targets at 14 dBm (a_th1 0.87, a_rs1 0.90,
  s_th1 0.51, s_rs1 0.52).
