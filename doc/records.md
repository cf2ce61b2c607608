# Records

Some results take too long for CI or are files rather than figures. We make them outside CI with
`signoff sim`, on the same netlist that the sign-off judges: sw_core from the project's extraction,
with the driver and the ladder as schematics. No row reads these benches, so `signoff run` leaves
them out (its report lists them as not run) and they gate nothing.

## S-parameters of the three modes

`make sparams` runs benches/sparam_modes.sp at the five corners, at most three at once. The deck runs
ngspice's .sp analysis of the whole switch from 1 to 10 GHz in 0.1 GHz steps, so 3.1, 4.0 and
4.8 GHz lie on the grid. It runs TX mode first, then isolate (EN low), then RX mode, altering the EN
and MODE sources between analyses, and prints the four gate-drive levels of each mode's operating
point. benches/touchstone.py reads the three S-matrices with scikit-rf and writes one Touchstone file
for each mode and corner:

| file | mode | ports |
|---|---|---|
| build/sparams/serwell_tx_CORNER.s3p | TX (EN = 1, MODE = 1) | 1 TX, 2 ANT, 3 RX, 50 ohm |
| build/sparams/serwell_rx_CORNER.s3p | RX (EN = 1, MODE = 0) | as above |
| build/sparams/serwell_iso_CORNER.s3p | isolate (EN = 0) | as above |

The files are build outputs and are not committed. The post script fails if a file is missing or
cannot be read, or if the grid misses one of the band's points.

The run below was made on 2026-12-24 with
`signoff sim signoff/serwell.toml sparam_modes --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_hv --samples 0 -j 3`.
Every figure is at 4 GHz. The isolate column is the weaker of the two paths to ANT.

| corner | TX loss | TX-to-RX isolation, TX mode | RX loss | TX-to-RX isolation, RX mode | isolation, isolate mode |
|---|---|---|---|---|---|
| tt | 1.116 dB | 33.77 dB | 1.502 dB | 28.34 dB | 21.82 dB |
| ss_cold | 1.185 dB | 32.93 dB | 1.616 dB | 27.49 dB | 20.86 dB |
| ss_hot | 1.370 dB | 31.76 dB | 1.882 dB | 26.52 dB | 19.64 dB |
| ff_hot | 1.368 dB | 32.45 dB | 1.845 dB | 27.37 dB | 20.53 dB |
| ff_hot_hv | 1.184 dB | 33.64 dB | 1.582 dB | 28.39 dB | 21.79 dB |

The gate levels confirm that each analysis ran at its own operating point. In isolate mode both
series gates are low and both shunt gates are at the supply.

## Compression curve on transistors

`make records-transistors` runs benches/compress_curve.sp at tt and ss_hot, both at once, and its
post script benches/compress_curve.py writes records/compression_tt.csv and
records/compression_ss_hot.csv. The curve has not been run at ss_cold, ff_hot or ff_hot_hv.

The deck drives TX mode at 4 GHz from a 50 ohm source, up a fixed list in one transient: 0 to 14 dBm
in 2 dB steps, then 15 to 24 dBm in 0.5 dB steps. Each step starts from the state the step below
left, because 24.5 dBm from the operating point stops the solver. Steps below 14 dBm last 110 ns and
are read over their last 5 ns. From 14 dBm up each step is held for two windows of 0.5 us and then
extended by one window at a time until the means of txi, txb, b_th1 and b_rs1 move less than 2 mV
from one window to the next, with at most 8 extensions. The output power comes from the in-phase and
quadrature products of v(ant) over the last window. Over the same window the deck takes, for each of
the six switch devices, the peak |Vds|, |Vgs| and |Vgd| and the largest forward bias of the body
against drain or source. The gate nodes are the extracted core's nets (xdut.xcore.xts_g1 and so on),
which signoff resolves.

| column | meaning |
|---|---|
| pin_dbm | available input power |
| pout_dbm | power into the 50 ohm load at ANT |
| gain_db | pout_dbm - pin_dbm |
| drop_db | gain at 0 dBm minus gain |
| settled | 1 if the held step settled within 8 extensions, 0 if not, empty for the 110 ns steps |
| vds_max_v, vgs_max_v, vgd_max_v | the largest peak over the six devices |
| vjf_max_v | the largest forward bias of a body junction (negative while every junction is reversed) |
| vds_device, vgs_device, vgd_device, vjf_device | the device that sets each (ts, rs1, rs2, th1, th2, rh) |
| within_rating | 1 if no device's \|Vds\|, \|Vgs\| or \|Vgd\| exceeds 1.95 V |

The rated voltage comes from the SkyWater SKY130 PDK documentation (Device Details, "1.8V NMOS
FET", section "Operating Voltages where SPICE models are valid"), which gives VDS and VGS from 0 to
1.95 V and VBS from +0.3 to -1.95 V. The kit's pages give no other rating for the device, so the
records use 1.95 V.
The post script interpolates the rating power between the last step within it and the first step
above it, in 20 log10 of the worst voltage. Peaks are taken from samples at most 12.5 ps apart, which
can read up to 1.2 % low on a 4 GHz sine, so the rating power may be up to about 0.1 dB optimistic.

### Runs

Both curves were made on 2026-12-24 with
`signoff sim signoff/serwell.toml compress_curve --corner tt,ss_hot --samples 0 -j 2`, first on the
circuit of commit b460225 and again (make records-transistors) on that of commit 1d3daca, whose
driver has output inverters twice as wide. The committed records are the second run's. The table of
simulated and CPU time is the first run's.

| corner | simulated | ngspice CPU time | held steps settled | most extensions |
|---|---|---|---|---|
| tt | 42.77 us | 1378 s | 20 of 20 | 6, at 19 dBm |
| ss_hot | 40.27 us | 1300 s | 20 of 20 | 4, at 17 and 19.5 dBm |

### Results

| corner | P1dB from the curve | p1db.p1db_dbm of the sign-off run | rating power | set by | last step within the rating |
|---|---|---|---|---|---|
| tt | 22.85 dBm | 22.839 dBm | 20.45 dBm | \|Vds\| of th1 | 20.0 dBm, 1.80 V |
| ss_hot | 21.41 dBm | 21.407 dBm | 19.85 dBm | \|Vds\| of th1 | 19.5 dBm, 1.84 V |

The sign-off figures are those of the whole sign-off on the work tree of commit 1d3daca reported in
the README. The curve's P1dB agrees with them within 0.01 dB, although the curve climbs in 0.5 dB
steps and the sign-off sweep in held 0.25 dB steps near the fall. The first run's curves gave 22.49
and 20.95 dBm, and ratings of 20.42 and 19.76 dBm.

The rating is reached 2.4 dB (tt) and 1.6 dB (ss_hot) below P1dB, by the outer TX shunt device th1.
At P1dB its |Vds| peaks at about 3.0 V at tt and 2.5 V at ss_hot. In the first run's curves further
devices passed 1.95 V as the power rose:

| corner | \|Vds\| of th1 | \|Vgd\| of th1 | \|Vds\| of th2 | \|Vds\| of ts |
|---|---|---|---|---|
| tt | 20.5 dBm | 21.5 dBm | 21.5 dBm | 23 dBm |
| ss_hot | 20 dBm | 21 dBm | 21 dBm | 21.5 dBm |

So the switch keeps its gain, as the P1dB row requires, well above the power at which its devices
leave the range where the kit's models are valid. At the specification's 14 dBm th1 peaks at 0.81 V
(tt) and 0.85 V (ss_hot). The on TX series device ts sets |Vgs| up to 22.5 dBm, at 1.3 to 1.65 V,
because its gate sits at the supply.

The bodies do forward-bias. The outer shunt body b_th1 rises above its drain or source by 0.17 V
(tt) and 0.24 V (ss_hot) at 14 dBm, and by more than the model's 0.3 V from 16 dBm (tt) and 15 dBm
(ss_hot). At 24 dBm the largest forward bias is 0.83 V (tt, th1) and 0.87 V (ss_hot, ts).

In the first run's curve at tt the gain rose by about 0.04 dB at 18.5 dBm before it fell, on a
settled step. It was not looked into further.

signoff voided the first run of the deck. The deck passed sample indices through strings, which keep
six digits, and past about a million samples the rounded index overran the vector. The deck now keeps
them as vectors, and a case of 1.29 million samples runs with no warning.

## Model records

`make records-model` runs the model bench at the five corners into build/records/model. It then
sweeps the fitted model from 1 to 10 GHz in 0.1 GHz steps into records/model_sweep.csv, with TX and RX
loss, TX-to-RX isolation, ANT reflection in both modes and the P1dB estimate at each frequency
(doc/model.md). The run of 2026-12-24 on the circuit of commit 1d3daca gives these figures across
3.1 to 4.8 GHz.

| corner | TX loss | RX loss | TX-mode isolation | ANT reflection, TX mode | P1dB estimate |
|---|---|---|---|---|---|
| tt | 1.09 to 1.16 dB | 1.45 to 1.59 dB | 32.3 dB or more | -11.1 dB or less | 23.0 to 23.1 dBm |
| ss_cold | 1.15 to 1.24 dB | 1.55 to 1.71 dB | 31.5 dB or more | -11.1 dB or less | 23.0 to 23.1 dBm |
| ss_hot | 1.33 to 1.43 dB | 1.81 to 1.98 dB | 30.3 dB or more | -11.0 dB or less | 22.2 to 22.3 dBm |
| ff_hot | 1.35 to 1.41 dB | 1.81 to 1.93 dB | 31.0 dB or more | -11.0 dB or less | 22.1 to 22.2 dBm |
| ff_hot_hv | 1.17 to 1.22 dB | 1.55 to 1.66 dB | 32.2 dB or more | -11.1 dB or less | 23.0 to 23.1 dBm |

The P1dB estimate is the gate limit of the outer off devices. It reads 0.2 dB under to 0.8 dB over
the transistors' P1dB at 4 GHz, so across the band it shows the trend and not the figure. Its junction
limit (15.0 dBm at ss_hot, 16.4 dBm at tt) is where the curves above find the bodies forward-biased
by 0.3 V (15 and 16 dBm).
