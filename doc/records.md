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

The runs below were made on 2026-12-25 with `make sparams` on the work tree of commit 6d9708c,
three corners at once: `signoff sim signoff/serwell.toml sparam_modes --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_hv --samples 0 -j 3`,
then the same for the pair (serwell_diff.toml, dsparam_modes), whose files are
build/sparams/serwell_diff_MODE_CORNER.s6p and whose figures are differential. Every figure is at
4 GHz. The isolate column is the weaker of the two paths to ANT.

| circuit | corner | TX loss | TX-to-RX isolation, TX mode | RX loss | TX-to-RX isolation, RX mode | isolation, isolate mode |
|---|---|---|---|---|---|---|
| switch | tt | 1.119 dB | 33.78 dB | 1.511 dB | 28.35 dB | 21.83 dB |
| switch | ss_cold | 1.189 dB | 32.93 dB | 1.625 dB | 27.50 dB | 20.87 dB |
| switch | ss_hot | 1.373 dB | 31.76 dB | 1.890 dB | 26.53 dB | 19.64 dB |
| switch | ff_hot | 1.373 dB | 32.45 dB | 1.856 dB | 27.38 dB | 20.53 dB |
| switch | ff_hot_hv | 1.188 dB | 33.65 dB | 1.592 dB | 28.40 dB | 21.79 dB |
| pair | tt | 1.125 dB | 33.78 dB | 1.537 dB | 28.37 dB | 21.82 dB |
| pair | ss_cold | 1.194 dB | 32.94 dB | 1.654 dB | 27.53 dB | 20.87 dB |
| pair | ss_hot | 1.379 dB | 31.78 dB | 1.916 dB | 26.55 dB | 19.65 dB |
| pair | ff_hot | 1.381 dB | 32.46 dB | 1.887 dB | 27.41 dB | 20.54 dB |
| pair | ff_hot_hv | 1.195 dB | 33.65 dB | 1.621 dB | 28.42 dB | 21.80 dB |

The switch's table that these replace, from a run of 2026-12-24 that did not name its commit, read
TX loss 0.003 to 0.005 dB lower and RX loss 0.008 to 0.011 dB lower.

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

Both curves were made on 2026-12-25 with `make records-transistors` (`signoff sim
signoff/serwell.toml compress_curve --corner tt,ss_hot --samples 0 -j 2`) on the drawing of commit
16a74f3, with the redrawn switch device and its strips counted. The curves of the drawing before it
(commit 1d3daca, 2026-12-24) are quoted where they differ.

| corner | simulated | ngspice CPU time | held steps settled |
|---|---|---|---|
| tt | 44.27 us | 1358 s | all |
| ss_hot | 40.77 us | 1230 s | all |

### Results

| corner | P1dB from the curve | p1db_stretch of the sign-off run | rating power | set by | last step within the rating |
|---|---|---|---|---|---|
| tt | 22.38 dBm | 22.386 dBm | 19.01 dBm | \|Vds\| of th1 | 19.0 dBm, 1.95 V |
| ss_hot | 20.23 dBm | 20.237 dBm | 18.36 dBm | \|Vds\| of th1 | 18.0 dBm, 1.82 V |

The sign-off figures are those of the whole run of 16a74f3 reported in the README. The curve's P1dB
agrees with them within 0.01 dB. On the drawing of 1d3daca the curves gave 22.85 and 21.41 dBm and
ratings of 20.45 and 19.85 dBm.

The rating is reached 3.4 dB (tt) and 1.9 dB (ss_hot) below P1dB, by the outer TX shunt device th1,
1.4 and 1.5 dB lower than on the old drawing: th1 now carries 0.57 of txi's swing, against 0.51
(doc/records.md, "The drawn switch device's R_on·C_off"). At P1dB its |Vds| peaks at about 3.2 V at
tt and 2.6 V at ss_hot, and its |Vgd| passes 1.95 V from 21 dBm (tt) and 20 dBm (ss_hot). The on TX
series device ts sets |Vgs|, at 1.5 to 1.7 V, because its gate sits at the supply.

At the specification's 14 dBm th1 peaks at 0.93 V (tt) and 0.98 V (ss_hot), within the rating. Its
body, b_th1, rises above its drain or source by 0.25 V at tt and by 0.32 V at ss_hot: at ss_hot the
body is 0.02 V past the model's 0.3 V at 14 dBm itself, where the old drawing had 0.24 V; at tt it
passes 0.3 V from 15 dBm. So at ss_hot the 14 dBm operating point lies just outside the range where
the kit's models are valid for the body junction, which no row judges. Regrading the TX shunt stack,
left open and not tried here, is the remedy expected. At 24 dBm the largest forward
bias is 0.83 V (tt, th1) and 0.92 V (ss_hot, ts).

signoff voided the first run of the deck, on 2026-12-24. The deck passed sample indices through
strings, which keep six digits, and past about a million samples the rounded index overran the
vector. The deck now keeps them as vectors, and a case of 1.29 million samples runs with no warning.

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

## The sign-off's cost

Most of make test's CPU time goes to the compression benches: p1db at five corners and over 30
mismatch samples at tt, and body_float, dp1db and dbody_float at five corners. Each holds steps of a
4 GHz carrier at 12.5 ps for microseconds, since the bias pole lies at 0.5 to 1.5 us. Commit 02e044c
changed how they run, and 6d9708c gave dbody_float 60 minutes:

- make test runs serwell and serwell_diff side by side at half the machine's cores each
  (`signoff run -j`), each followed by its hold, so no more ngspice run at once than the machine
  has cores. Before, both ran at all the cores beside the two holds.
- Each held step starts from a preset bias (benches/compress_sweep.inc, PRESET). VRF is held through
  2 mS where it stands and read three times 30 ns apart; the reads, extrapolated, and the current that
  holds VRF put its settled value along the ladder's slope, VRF is held there, and a secant corrects
  the slope once. When the holding current is under what 1 mV of VRF would draw, or after the second
  move, VRF is let go, and the step runs on and is judged settled exactly as before: the means of
  txi, txb and the outer bodies over two windows of half the corner's bias constant agree within
  2 mV.
- The staircase climbs in steps of 2, 1 and 0.5 dB as its drop passes 0.1 and 0.5 dB (before:
  0.25 dB steps near the fall). Its crossing then reads 0.2 to 0.7 dB high, and the held steps start
  0.4 dB under it for a half and 0.6 dB for the pair (doc/failures/12_coarser_staircase.md).
- The compression networks skip the plain Newton start and stop on a false operating point
  (doc/failures/11_false_operating_point.md).

A coarser time step was tried and left: on the work tree of 2026-12-24, 20 ps steps moved the
switch's P1dB at tt by about 0.1 dB, more than the 0.05 dB allowed, and ngspice's KLU solver ran
slower than its default. Those runs were not kept.

### Figures against the run of 2682a5e

Before: `signoff sim` of each bench on the tree of 2682a5e, whose circuit and extraction are those of
1d3daca (runs of 2026-12-24 and 2026-12-25). After: the whole run of 6d9708c (`.ci/run` on a clean
clone, 2026-12-25). All figures in dBm but gain_db, in dB.

| circuit | corner | P1dB before | after | change | shorted P1dB before | after | change | gain_db before | after | change |
|---|---|---|---|---|---|---|---|---|---|---|
| switch | tt | 22.839 | 22.814 | -0.025 | 14.169 | 14.165 | -0.004 | 8.670 | 8.649 | -0.021 |
| switch | ss_cold | 22.266 | 22.273 | +0.008 | 13.653 | 13.657 | +0.004 | 8.613 | 8.617 | +0.004 |
| switch | ss_hot | 21.407 | 21.406 | -0.001 | 12.182 | 12.184 | +0.002 | 9.225 | 9.222 | -0.003 |
| switch | ff_hot | 21.502 | 21.496 | -0.006 | 12.547 | 12.546 | -0.001 | 8.955 | 8.950 | -0.005 |
| switch | ff_hot_hv | 23.282 | 23.286 | +0.004 | 14.631 | 14.628 | -0.003 | 8.651 | 8.658 | +0.007 |
| pair | tt | 25.727 | 25.721 | -0.006 | 17.081 | 17.081 | -0.000 | 8.646 | 8.640 | -0.005 |
| pair | ss_cold | 25.500 | 25.483 | -0.017 | 16.600 | 16.578 | -0.022 | 8.899 | 8.905 | +0.005 |
| pair | ss_hot | 24.232 | 24.226 | -0.006 | 15.081 | 15.059 | -0.022 | 9.151 | 9.167 | +0.016 |
| pair | ff_hot | 24.682 | 24.686 | +0.005 | 15.394 | 15.388 | -0.006 | 9.288 | 9.298 | +0.010 |
| pair | ff_hot_hv | 26.285 | 26.286 | +0.001 | 17.489 | 17.526 | +0.037 | 8.797 | 8.760 | -0.037 |

The shorted netlist's P1dB and gain_db come from body_float and dbody_float; the floating netlist's
P1dB in those benches is p1db's and dp1db's within 0.0006 dB.

Over the 30 mismatch samples at tt the switch's P1dB moved by -0.041 to -0.009 dB, -0.025 dB on
average: from 22.802 to 22.853 dBm before to 22.780 to 22.843 dBm after, sample 16 the lowest in
both. Before, the samples ran as `signoff sim signoff/serwell.toml p1db --corner tt -j 5` beside three
other runs on 8 cores (2026-12-25).

| sample | before | after | change | sample | before | after | change |
|---|---|---|---|---|---|---|---|
| 1 | 22.8421 | 22.8026 | -0.0395 | 16 | 22.8022 | 22.7800 | -0.0222 |
| 2 | 22.8417 | 22.8236 | -0.0181 | 17 | 22.8466 | 22.8156 | -0.0310 |
| 3 | 22.8447 | 22.8161 | -0.0286 | 18 | 22.8522 | 22.8308 | -0.0214 |
| 4 | 22.8286 | 22.8185 | -0.0101 | 19 | 22.8388 | 22.8215 | -0.0173 |
| 5 | 22.8443 | 22.8187 | -0.0256 | 20 | 22.8333 | 22.8149 | -0.0184 |
| 6 | 22.8442 | 22.8187 | -0.0255 | 21 | 22.8357 | 22.8115 | -0.0242 |
| 7 | 22.8314 | 22.8008 | -0.0306 | 22 | 22.8287 | 22.7996 | -0.0291 |
| 8 | 22.8332 | 22.8113 | -0.0219 | 23 | 22.8423 | 22.8257 | -0.0166 |
| 9 | 22.8395 | 22.8016 | -0.0379 | 24 | 22.8329 | 22.8018 | -0.0311 |
| 10 | 22.8531 | 22.8159 | -0.0372 | 25 | 22.8471 | 22.8297 | -0.0174 |
| 11 | 22.8520 | 22.8432 | -0.0088 | 26 | 22.8374 | 22.8246 | -0.0128 |
| 12 | 22.8348 | 22.8101 | -0.0247 | 27 | 22.8408 | 22.8256 | -0.0152 |
| 13 | 22.8316 | 22.8071 | -0.0245 | 28 | 22.8386 | 22.8108 | -0.0278 |
| 14 | 22.8414 | 22.8007 | -0.0407 | 29 | 22.8296 | 22.7972 | -0.0324 |
| 15 | 22.8467 | 22.8209 | -0.0258 | 30 | 22.8253 | 22.7906 | -0.0347 |

Every P1dB and gain_db figure moved by 0.041 dB or less. The README's other results, to the digits
it prints, are those of the run of 1d3daca.

### CPU time

ngspice's own count (`rusage time`, whose last line totals the run) for each compression run at each
corner: in the whole run of 6d9708c, one run a core with every core busy, and alone on its core,
three runs at once on 8 cores with five idle (`signoff sim ... --samples 0`, 2026-12-25, on the work
tree of 6d9708c). Before: the tree of 2682a5e, run in the same batch of three, at tt and ss_cold only.
body_float and dbody_float sweep the floating netlist and then the shorted one.

| bench | corner | held steps | simulated, us | make test, 6d9708c | alone, 6d9708c | alone, 2682a5e |
|---|---|---|---|---|---|---|
| p1db | tt | 2 | 2.518 | 75 s | 83 s | 118 s (2 held, 3.666 us) |
| p1db | ss_cold | 2 | 2.754 | 94 s | 105 s | 158 s (2 held, 4.358 us) |
| p1db | ss_hot | 2 | 3.398 | 93 s | 99 s |  |
| p1db | ff_hot | 2 | 2.066 | 59 s | 61 s |  |
| p1db | ff_hot_hv | 2 | 2.535 | 73 s | 73 s |  |
| body_float | tt | 2+2 | 2.518+2.408 | 153 s | 170 s | 250 s (2+3 held, 3.666+4.06 us) |
| body_float | ss_cold | 2+2 | 2.754+2.754 | 192 s | 201 s | 357 s (2+3 held, 4.358+5.602 us) |
| body_float | ss_hot | 2+2 | 3.398+2.622 | 173 s | 170 s |  |
| body_float | ff_hot | 2+2 | 2.066+2.176 | 121 s | 131 s |  |
| body_float | ff_hot_hv | 2+2 | 2.535+2.286 | 138 s | 145 s |  |
| dp1db | tt | 2 | 4.904 | 233 s | 236 s | 210 s (2 held, 4.824 us) |
| dp1db | ss_cold | 2 | 6.375 | 402 s | 396 s | 515 s (2 held, 8.71 us) |
| dp1db | ss_hot | 2 | 4.865 | 208 s | 197 s |  |
| dp1db | ff_hot | 3 | 5.248 | 245 s | 228 s |  |
| dp1db | ff_hot_hv | 2 | 4.14 | 204 s | 197 s |  |
| dbody_float | tt | 2+2 | 4.904+3.626 | 393 s | 366 s | 541 s (2+3 held, 4.824+7.304 us) |
| dbody_float | ss_cold | 2+2 | 6.375+4.18 | 610 s | 600 s | 854 s (2+2 held, 8.71+6.77 us) |
| dbody_float | ss_hot | 2+2 | 4.865+4.128 | 378 s | 391 s |  |
| dbody_float | ff_hot | 3+2 | 5.248+3.084 | 354 s | 367 s |  |
| dbody_float | ff_hot_hv | 2+2 | 4.14+3.19 | 306 s | 331 s |  |

A run alone took within 12 % of its time in make test (4548 s against 4504 s over all twenty), so
with one run a core the load hardly matters here. The 30 mismatch samples of p1db took 72 to 104 s
each in make test, 2617 s in all; before, with eight runs at once on 8 cores, 3196 s in all and 119 s
at the tt corner. The longest run is dbody_float at ss_cold, 10.2 minutes; dbody_float's bench has
60 minutes and dp1db's 25, every other bench 20 or more, each over three times its longest run. Alone, the new
sweeps took 23 % to 44 % less CPU than those of 2682a5e at tt and ss_cold, but for dp1db at tt,
which took 12 % more (236 s against 210 s): its preset bias and two held steps simulate 4.90 us
against 4.82 us.

### The whole run

| run | machine | wall | CPU (user) | verdict |
|---|---|---|---|---|
| `.ci/run` of 2682a5e, clean clone, empty HOME, at the review | the review's, 8 cores | 54 min 52 s | 406 min | serwell_diff SIGNOFF FAIL (time-outs), the rest PASS |
| `.ci/run` of 02e044c, clean clone, empty HOME, 2026-12-25 01:14 | this machine, 8 cores | 27 min 47 s | 163.7 min | all four SIGNOFF PASS, 5 faults caught |
| `.ci/run` of 6d9708c, clean clone, empty HOME, 2026-12-25 02:00 | this machine, 8 cores | 26 min 37 s | 155.3 min | all four SIGNOFF PASS, 5 faults caught |
| `.ci/run` of 2375bee (6d9708c with these records), clean clone, empty HOME, 2026-12-25 03:42 | this machine, 8 cores | 25 min 29 s | 148.5 min | all four SIGNOFF PASS, 5 faults caught, the same figures |

In the run of 6d9708c the twenty compression runs at the corners and the 30 samples took 119 of
the 155 CPU-minutes and the two holds 9 more (173 s for the switch, 382 s for the pair). serwell's
spec group took 1134 s of wall time and serwell_diff's 1151 s, side by side.

## Every block drawn

The whole run of a22232b (`.ci/run` on a clean clone, empty HOME, 2026-12-25 05:14, 29 min 37 s and
179.2 CPU-minutes on 8 cores, all six configurations SIGNOFF PASS, seven faults caught) simulates
the driver and the ladder from their drawings, with the EN pull-down, the decode b = NAND(EN, a) and
the ladder as units. Against the whole run of 6d9708c, each row's worst value and the largest change
at any one corner or sample:

| row, switch | 6d9708c | a22232b | largest change |
|---|---|---|---|
| il_tx | 1.437 (ss_hot) | 1.438 (ss_hot) | 0.0009 |
| il_rx | 1.991 (ss_hot) | 1.994 (ss_hot) | 0.0031 |
| iso_tx | 30.29 (ss_hot) | 30.3 (ss_hot) | 0.0047 |
| rl_ant | -11.01 (ss_hot) | -11.01 (ss_hot) | 0.0004 |
| p1db | 22.78 (tt sample 16) | 22.8 (tt sample 30) | 0.0234 |
| p1db_body_float | 8.617 (ss_cold) | 8.653 (tt) | 0.0402 |
| idd | 22.76 (1.98 V, -40 C) | 24.13 (1.98 V, -40 C) | 1.36 |
| route_tx_tt | -1.129 (tt) | -1.128 (tt) | 0.0002 |
| route_tx | -1.374 (ss_hot) | -1.374 (ss_hot) | 0.0021 |
| route_rx_tt | -1.542 (tt) | -1.54 (tt) | 0.0018 |
| route_rx | -1.932 (ss_hot) | -1.923 (ss_hot) | 0.0089 |
| model_il | 0.0038 (ff_hot) | 0.0037 (ff_hot) | 0.0001 |
| p1db_stretch | 21.41 (ss_hot) | 21.42 (ss_hot) | 0.0597 |
| t_switch | 13.44 (ss_cold) | 14.07 (ss_cold) | 0.627 |
| decode | 0 (tt) | 0 (tt) | 0 |
| decode_checked | 16 (tt) | 16 (tt) | 0 |
| iso_rx | 25.1 (ss_hot) | 25.1 (ss_hot) | 0.003 |
| rl_ant_rx | -9.927 (ss_hot) | -9.926 (ss_hot) | 0.0011 |
| pins_open | new | 0 (tt) | |
| pins_open_checked | new | 12 (tt) | |
| en_pull_down | new | 1.477 (1.98 V, -40 C) | |
| isolate_tx_ant | new | 18.32 (ss_hot) | |
| isolate_ant_rx | new | 24.07 (ss_hot) | |
| isolate_tx_rx | new | 47.22 (ss_hot) | |
| isolate_s_tx | new | -9.355 (tt) | |
| isolate_s_ant | new | -0.5784 (ff_hot) | |
| isolate_s_rx | new | -7.294 (tt) | |

| row, pair | 6d9708c | a22232b | largest change |
|---|---|---|---|
| il_tx | 1.443 (ss_hot) | 1.443 (ss_hot) | 0.0004 |
| il_rx | 2.018 (ss_hot) | 2.018 (ss_hot) | 0.003 |
| iso_tx | 30.31 (ss_hot) | 30.31 (ss_hot) | 0.0023 |
| rl_ant | -11.02 (ss_hot) | -11.02 (ss_hot) | 0.0001 |
| p1db | 24.23 (ss_hot) | 24.25 (ss_hot) | 0.0242 |
| p1db_body_float | 8.64 (tt) | 8.641 (tt) | 0.0215 |
| idd | 22.75 (1.98 V, -40 C) | 24.13 (1.98 V, -40 C) | 1.38 |
| route_tx_tt | -1.134 (tt) | -1.133 (tt) | 0.0001 |
| route_tx | -1.381 (ff_hot) | -1.38 (ff_hot) | 0.0005 |
| route_rx_tt | -1.565 (tt) | -1.564 (tt) | 0.0002 |
| route_rx | -1.948 (ss_hot) | -1.947 (ss_hot) | 0.0015 |
| model_il | 0.0183 (ff_hot) | 0.0165 (ff_hot) | 0.0036 |
| p1db_stretch | 24.23 (ss_hot) | 24.25 (ss_hot) | 0.0242 |
| t_switch | 16.08 (ss_cold) | 16.58 (ss_cold) | 0.499 |
| decode | 0 (tt) | 0 (tt) | 0 |
| decode_checked | 16 (tt) | 16 (tt) | 0 |
| iso_rx | 25.13 (ss_hot) | 25.13 (ss_hot) | 0.0006 |
| rl_ant_rx | -9.899 (ss_hot) | -9.899 (ss_hot) | 0.0212 |
| pins_open | new | 0 (tt) | |
| pins_open_checked | new | 12 (tt) | |
| en_pull_down | new | 1.477 (1.98 V, -40 C) | |
| isolate_tx_ant | new | 18.32 (ss_hot) | |
| isolate_ant_rx | new | 24.08 (ss_hot) | |
| isolate_tx_rx | new | 47.19 (ss_hot) | |
| isolate_s_tx | new | -9.355 (tt) | |
| isolate_s_ant | new | -0.5893 (ff_hot) | |
| isolate_s_rx | new | -7.269 (tt) | |
| balance_amp_tx | 0.0045 (tt sample 8) | 0.0045 (tt sample 8) | 0.0003 |
| balance_phase_tx | 0.0082 (tt sample 23) | 0.0586 (tt sample 15) | 0.0539 |
| balance_sdc_tx | -72.72 (tt sample 8) | -66.95 (tt sample 15) | 19.1 |
| balance_scd_tx | -72.71 (tt sample 8) | -66.92 (tt sample 15) | 19.2 |
| balance_amp_rx | 0.0061 (tt sample 8) | 0.006 (tt sample 8) | 0.0017 |
| balance_phase_rx | 0.01 (tt sample 21) | 0.0535 (tt sample 29) | 0.0523 |
| balance_sdc_rx | -70.59 (tt sample 8) | -68.23 (tt sample 29) | 8.7 |
| balance_scd_rx | -70.59 (tt sample 8) | -68.12 (tt sample 29) | 8.82 |

The supply row now sums VDD, EN and MODE and holds a state with both pins undriven; its worst point
rose by the pull-down's current. The switching time at ss_cold rose by 0.63 ns for the switch and
0.50 ns for the pair (doc/layout_driver.md puts 0.49 ns of the pair's on the drawing). The edge leakage
that the non-overlap holds down (leak_db, no row) and the RX edge:

| run | switch, leak_db at ff_hot_hv | switch, RX edge at ss_cold | pair, leak_db at ff_hot_hv | pair, RX edge at ss_cold |
|---|---|---|---|---|
| 6d9708c | -28.24 dB | 13.44 ns | -28.30 dB | 16.08 ns |
| a22232b | -27.36 dB | 14.07 ns | -28.29 dB | 16.58 ns |

Both RX edges stay under 20 ns. The pair's balance rows are judged over mismatch samples, and their
worst values moved more than their tt figures would suggest (phase 0.008 to 0.059 degrees, mode
conversion -72.7 to -66.9 dB, against targets of 2 degrees and -30 dB); we have not traced which
samples' draws moved them. The CPU time rose from 148.5 to 179.2 minutes against the run of 2375bee; we have not
broken the rise down by bench.

## The drawn switch device's R_on·C_off

Two whole runs sign off the redrawn switch device: fingers of 2.5 um, li along each strip, met1 over
the half of each strip next to its own strap, and the two straps stacked met1 to met4 beyond the
diffusion at opposite ends (the gate bar between the diffusion and strap b). The run of cf3b878
(`.ci/run` on a clean clone, empty HOME, 2026-12-25 07:50, 25 min 51 s and 163.2 CPU-minutes on
8 cores) has the device's rings round the straps too; the run of 16a74f3 (08:37, 26 min 10 s and
159.2 CPU-minutes) has them round the diffusion and the gate bar alone, the straps over them, and
the shunt arms' risers to their DC blocks in met3 and met4 only, 6 and 4 um wide. In both all six
configurations ended SIGNOFF PASS and all eight faults were caught. layout/extract.py now adds each device's strips (li,
licon, mcon, met1 and via1, from the drawn lengths and cut counts) to its nrd and nrs, over the
kit's sheet resistance for them (swx_nrds = 89.1·nf/w + 443.5 ohm/sq in the continuous models), and
prints each device's drawn R_on·C_off against its own.

### The strips counted on the old drawing

First, the drawing of be504ee (5 um fingers, full-length met1) with its strips counted: 14 licons,
13 mcons and 6 via1 a strip, 14.8 ohm a strip, 1.6 ohm across M_TS and 1.05 and 1.33 ohm across
M_RS1 and M_RS2. `signoff sim` of the core and of the whole switch's S-parameter benches at ss_hot,
in a worktree of be504ee, on its extracted netlist and on a copy with those ohms added to nrd and
nrs (over 461.32 ohm/sq at 5 um fingers):

| row (ss_hot) | be504ee | be504ee, strips counted | cf3b878 | 16a74f3 |
|---|---|---|---|---|
| core.il_tx_db | 1.427 | 1.559 | 1.679 | 1.660 |
| il_tx | 1.438 | 1.571 | 1.690 | 1.671 |
| iso_tx | 30.30 | 29.77 | 33.05 | 32.76 |
| rl_ant | -11.01 | -10.97 | -10.64 | -10.78 |
| il_rx | 1.994 | 2.183 | 2.350 | 2.321 |
| iso_rx | 25.10 | 24.71 | 27.06 | 26.88 |
| rl_ant_rx | -9.926 | -9.854 | -9.511 | -9.644 |
| isolate_tx_ant | 18.32 | 17.74 | 19.79 | 19.63 |
| isolate_ant_rx | 24.07 | 23.41 | 26.43 | 26.15 |
| isolate_tx_rx | 47.22 | 45.98 | 51.24 | 50.78 |

With its strips counted the old drawing missed the RX-mode isolation row (24.71 dB against 25).
Most of what the strips add is the licons, at the tech file's 185 ohm a cut: 1.46 of M_TS's 2.07 ohm
in the new drawing. The kit's own rsh·nrd already gives each side of a device about 130 ohm·um
through the 0.29 um of diffusion the cells count, so part of the licons' share may be counted twice,
and the loss rows may err on the high side by up to that part: about 0.12 dB on TX loss and 0.17 dB
on RX loss, the licons' share of what the strips added here.

### The device's own figures against its finger

`benches/device.sp` now draws four fingers of 2.5 um. Run at the sign-off's ss_hot (its run.sp,
with ngspice in the hsa mode that the sign-off uses), with wd = 10 um and the finger set by nf:

| finger (um) | nf | R_on·W (ohm·um) | C_off (fF/um) | product (ohm·fF) |
|---|---|---|---|---|
| 5.0 | 2 | 1830.5 | 0.1848 | 338.3 |
| 3.33 | 3 | 1903.0 | 0.1743 | 331.7 |
| 2.5 | 4 | 1957.5 | 0.1690 | 330.8 |
| 2.0 | 5 | 1992.1 | 0.1659 | 330.5 |
| 1.67 | 6 | 2027.9 | 0.1639 | 332.4 |

The device's own figure of merit hardly moves with the finger, but at the same width its R_on rises
by 6.9 % from 5 to 2.5 um. That, with the strips now counted, is why both losses rose.

### Attempts at the budget of 1.5

Each attempt is one device drawn alone by switch_device() (W 100 um, with the rings of cf3b878),
extracted by Magic as the core is, its strips from the same rule, against the device's own at
2.5 um fingers:

| attempt | wiring (fF, of C_off) | strips (of R_on) | ratio |
|---|---|---|---|
| 1, as built: 2.5 um, met1 on half, straps 0.4 um beyond | 9.50 (0.56) | 3.71 ohm (0.19) | 1.86 |
| 2, straps 0.8 um beyond the diffusion and the gate bar | 9.19 (0.54) | 3.73 ohm (0.19) | 1.84 |
| 3a, fingers of 2.0 um | 9.99 (0.59) | 3.81 ohm (0.19) | 1.90 |
| 3b, fingers of 3.125 um | 9.13 (0.54) | 4.37 ohm (0.22) | 1.89 |
| 3c, met1 on 0.4 of each strip | 9.22 (0.55) | 4.37 ohm (0.22) | 1.89 |

Without the licons the same five read 1.63 to 1.69. The budget of 1.5 is out of reach with this
kit's contacts: the li of two strips of opposite nets, 0.27 um apart along every finger, gives
0.062 fF/um of each finger by Magic's sidewall rule (25.5 aF/um over the gap plus 0.14 um), about
0.37 of the device's own C_off before any met1 or strap, and the licons alone add 0.14 of R_on. The
best attempt, 2, gains 0.02 for 0.8 um more height on each device, which the RX stack's column has no
room for; the core keeps attempt 1. Moving the rings inside the straps (16a74f3) changed the
wiring by 0.1 fF at most. In the core as drawn (layout/extract.py in make layout):

| device | wiring, be504ee (fF) | strips, be504ee (ohm) | ratio, be504ee | wiring, 16a74f3 (fF) | strips, 16a74f3 (ohm) | ratio, 16a74f3 |
|---|---|---|---|---|---|---|
| M_TS | 40.5 | 1.62 | 2.57 | 17.1 | 2.07 | 1.86 |
| M_RS1 | 62.7 | 1.05 | 2.57 | 26.6 | 1.34 | 1.86 |
| M_RS2 | 49.3 | 1.33 | 2.57 | 20.9 | 1.70 | 1.86 |
| M_TH1 | 22.5 | 2.88 | 2.57 | 9.5 | 3.71 | 1.86 |
| M_TH2 | 13.8 | 4.72 | 2.59 | 5.9 | 6.13 | 1.88 |
| M_RH | 11.4 | 5.62 | 2.58 | 4.8 | 7.33 | 1.85 |

The be504ee ratios are against that drawing's own device at 5 um fingers (1830.5 ohm·um,
0.1848 fF/um). In absolute terms M_TS's drawn figure of merit went from 870 to 616 ohm·fF.

### The rows, and what the redraw cost

Each row's worst value in the whole runs of a22232b, cf3b878 and 16a74f3 (the rows that did not move
are left out: idd, en_pull_down, decode, pins_open, their counts, and the tt copies of the route
rows):

| row, switch | a22232b | cf3b878 | 16a74f3 |
|---|---|---|---|
| il_tx | 1.438 (ss_hot) | 1.69 (ss_hot) | 1.671 (ss_hot) |
| il_rx | 1.994 (ss_hot) | 2.35 (ss_hot) | 2.321 (ss_hot) |
| iso_tx | 30.3 (ss_hot) | 33.05 (ss_hot) | 32.76 (ss_hot) |
| rl_ant | -11.01 (ss_hot) | -10.64 (ss_hot) | -10.78 (ss_hot) |
| p1db | 22.8 (tt sample 30) | 21.98 (tt sample 4) | 22.36 (tt sample 23) |
| p1db_body_float | 8.653 (tt) | 7.647 (ss_cold) | 8.013 (ss_cold) |
| route_tx | -1.374 (ss_hot) | -1.613 (ss_hot) | -1.599 (ss_hot) |
| route_rx | -1.923 (ss_hot) | -2.267 (ss_hot) | -2.245 (ss_hot) |
| model_il | 0.0037 (ff_hot) | 0.004 (ff_hot) | 0.004 (ff_hot) |
| p1db_stretch | 21.42 (ss_hot) | 19.86 (ss_hot) | 20.24 (ss_hot) |
| t_switch | 14.07 (ss_cold) | 14.43 (ss_cold) | 14.44 (ss_cold) |
| iso_rx | 25.1 (ss_hot) | 27.06 (ss_hot) | 26.88 (ss_hot) |
| rl_ant_rx | -9.926 (ss_hot) | -9.511 (ss_hot) | -9.644 (ss_hot) |
| isolate_tx_ant | 18.32 (ss_hot) | 19.79 (ss_hot) | 19.63 (ss_hot) |
| isolate_ant_rx | 24.07 (ss_hot) | 26.43 (ss_hot) | 26.15 (ss_hot) |
| isolate_tx_rx | 47.22 (ss_hot) | 51.24 (ss_hot) | 50.78 (ss_hot) |
| isolate_s_tx | -9.355 (tt) | -10.77 (ff_hot_hv) | -10.82 (ff_hot_hv) |
| isolate_s_ant | -0.5784 (ff_hot) | -0.5158 (ff_hot) | -0.5198 (ff_hot) |
| isolate_s_rx | -7.294 (tt) | -8.715 (ff_hot_hv) | -8.754 (ff_hot_hv) |

| row, pair | a22232b | cf3b878 | 16a74f3 |
|---|---|---|---|
| il_tx | 1.443 (ss_hot) | 1.695 (ss_hot) | 1.676 (ss_hot) |
| il_rx | 2.018 (ss_hot) | 2.385 (ss_hot) | 2.343 (ss_hot) |
| iso_tx | 30.31 (ss_hot) | 33.13 (ss_hot) | 32.82 (ss_hot) |
| rl_ant | -11.02 (ss_hot) | -10.65 (ss_hot) | -10.78 (ss_hot) |
| p1db | 24.25 (ss_hot) | 22.52 (ss_hot) | 22.94 (ss_hot) |
| p1db_body_float | 8.641 (tt) | 7.599 (ss_cold) | 8.085 (ss_cold) |
| route_tx | -1.38 (ff_hot) | -1.614 (ss_hot) | -1.601 (ss_hot) |
| route_rx | -1.947 (ss_hot) | -2.293 (ss_hot) | -2.261 (ss_hot) |
| model_il | 0.0165 (ff_hot) | 0.0185 (ff_hot) | 0.0165 (ff_hot) |
| t_switch | 16.58 (ss_cold) | 17.05 (ss_cold) | 17.04 (ss_cold) |
| iso_rx | 25.13 (ss_hot) | 27.09 (ss_hot) | 26.9 (ss_hot) |
| rl_ant_rx | -9.899 (ss_hot) | -9.458 (ss_hot) | -9.656 (ss_hot) |
| isolate_tx_ant | 18.32 (ss_hot) | 19.79 (ss_hot) | 19.63 (ss_hot) |
| isolate_ant_rx | 24.08 (ss_hot) | 26.51 (ss_hot) | 26.22 (ss_hot) |
| isolate_tx_rx | 47.19 (ss_hot) | 51.22 (ss_hot) | 50.78 (ss_hot) |
| isolate_s_tx | -9.355 (tt) | -10.77 (ff_hot_hv) | -10.83 (ff_hot_hv) |
| isolate_s_ant | -0.5893 (ff_hot) | -0.5249 (ff_hot) | -0.5291 (ff_hot) |
| isolate_s_rx | -7.269 (tt) | -8.652 (ff_hot_hv) | -8.736 (ff_hot_hv) |
| balance_amp_tx | 0.0045 (tt sample 8) | 0.005 (tt sample 14) | 0.005 (tt sample 14) |
| balance_phase_tx | 0.0586 (tt sample 15) | 0.098 (tt sample 17) | 0.0818 (tt sample 12) |
| balance_sdc_tx | -66.95 (tt sample 15) | -62.6 (tt sample 17) | -64.31 (tt sample 12) |
| balance_scd_tx | -66.92 (tt sample 15) | -62.58 (tt sample 17) | -64.29 (tt sample 12) |
| balance_amp_rx | 0.006 (tt sample 8) | 0.0046 (tt sample 29) | 0.0046 (tt sample 29) |
| balance_phase_rx | 0.0535 (tt sample 29) | 0.0091 (tt sample 3) | 0.0747 (tt sample 1) |
| balance_sdc_rx | -68.23 (tt sample 29) | -73.3 (tt sample 29) | -65.65 (tt sample 1) |
| balance_scd_rx | -68.12 (tt sample 29) | -73.26 (tt sample 29) | -65.56 (tt sample 1) |

Every row of the specification is still met. Against the expectations set for the redraw, on the
extracted core and pair at the worst corner, in the run of 16a74f3: TX-mode isolation 32.76 and 32.82 dB (expected
at least 34), RX-mode isolation 26.88 and 26.90 dB (28), ANT reflection -10.78 dB in TX mode (met, at
most -10.5) and -9.64 and -9.66 dB in RX mode (not met), and both losses worse than at 2682a5e, by
0.23 dB (TX) and 0.33 dB (RX) at ss_hot. Of the loss, about half is the strips now counted and half
the 2.5 um finger's higher R_on·W. The RX-mode ANT reflection follows the RX path's resistance.

In cf3b878 P1dB fell by 0.8 dB at tt and 1.6 dB at ss_hot (switch), and the margin over the shorted
netlist by 1.0 dB. The stacks' off-state share had moved onto the outer devices: from the core
bench's AC run at ss_hot (4 GHz, TX mode), M_TH1 carried 0.582 of txi's swing and M_RS1 0.573 of
anti's, against 0.509 and 0.512 on the drawing of be504ee (the grading was set for 0.51 to 0.54). The
wiring across each device, which scaled with its width and so kept the grading, is now less than
half of it, while each p-well had doubled in area with the device's length (M_TS 126.8 to 251.2 um²,
the kit's p-well capacitance 43 to 82 fF). Two trials followed:
- M_RS1 and M_RS2 turned so that their gate bars face anti and rxi instead of rxm: the gates'
  coupling to rxm fell from 21.7 to 12.1 fF and M_RS1's share moved only from 0.573 to 0.572. Not
  kept.
- The rings drawn round the diffusion and the gate bar alone, the straps over them (16a74f3): M_TS's
  p-well 168.9 um² (61 fF in the kit's model), M_TH1's share 0.573 and M_RS1's 0.566 at ss_hot, P1dB
  back up by 0.4 dB at tt and ss_hot, the losses down by 0.02 to 0.03 dB and the RX-mode reflection
  by 0.13 dB, and the isolations down by 0.2 to 0.3 dB, since the straps now couple to the body
  rings. Kept.
In the same commit the shunt arms' risers, met2 to met4 over the whole device before, became met3 and
met4 only, 6 um wide (M_TH1) and 4 um (M_RH): rxi's capacitance to ground at ss_hot in RX mode went
from 157.7 to 148.3 fF, back under the 150 fF budget, and txi's from 134.5 to 126.7 fF. Regrading
the stacks for the new device is left open; the RX stack's column is bounded by the
pair's area goal (63,776 of 65,000 um²).

## The sign-off's cost on the drawing of 9163c3f

The whole run took 159 to 210 CPU-minutes for the same work on the drawing of 9163c3f, most of it
in the compression benches. Four changes to benches/compress_sweep.inc cut their simulated time,
each shown to move no P1dB or gain_db figure by more than 0.05 dB at any corner or sample:

- A half's floating sweep climbs by a secant. Once two staircase steps have fallen by 0.1 dB or
  more, the next step aims 0.25 dB past where the line through them reaches 1 dB, within 0.5 and
  2 dB (p1db and body_float's floating sweep; the pair's sweeps and the shorted ones climb as
  before). Four staircase steps instead of six or seven; the crossing then reads 0.25 to 0.7 dB
  high, and the held steps start 0.48 dB under it.
- The preset holds its solved VRF through 10 ohm for 150 ns, after up to three moves. Before, it
  held it for 60 ns through 500 ohm and let go while the DC blocks were still 10 to 30 mV short,
  so most held steps took one or two extensions (doc/failures/19_preset_soft_hold.md).
- Both windows of a settle check lie between the same two stops of the transient, and an
  extension adds two windows, with the cap halved to six. A resume shifts ngspice's steps against
  the carrier, and the pair's b_th1 then read 2.6 mV apart in the windows either side of it, every
  time (doc/failures/18_window_across_resume.md). After the regrade this was not enough: the
  window right after a stop still read off, so since commit a69ba9b a check runs three half time
  constants after its stop and compares the last two, which costs a half time constant a held
  step. The cause was ngspice's bypass, now off in the compression networks, which costs about a
  quarter more time an iteration (doc/failures/18_window_across_resume.md; the whole run below).
- p1db and dp1db no longer run the 110 ns stack-split transient at 14 dBm, and the compression
  networks lose its sixteen phasor sources. The core bench now prints the shares from its AC run.

Outside the sweeps, make test runs the two constant-power holds for 1 us instead of 5 and 8 us,
which keeps their decks working (make hold runs them settled), and the stress benches were added
(next section).

### Figures and CPU time, before and after

Before: `signoff sim` of p1db (five corners and the 30 samples at tt), body_float, dp1db and
dbody_float on a worktree of 9163c3f (p1db at tt from an earlier run of the same tree). After: the
same on the tree of 90e8f79, whose circuit and extraction are those of 9163c3f. Both on 2026-12-25,
both with the machine loaded by eight to ten ngspice runs at once, so the CPU times (ngspice's own
`Total analysis time`, cumulative over a deck's two sweeps) carry the load; the simulated time is
exact. P1dB in dBm, gain_db in dB.

| bench | corner | held steps | simulated, us | CPU, s | figure | before | after | change |
|---|---|---|---|---|---|---|---|---|
| p1db | tt | 2 to 2 | 2.83 to 2.472 | 89 to 86 | p1db_dbm | 22.3863 | 22.3859 | -0.0004 |
| p1db | ss_cold | 2 to 2 | 2.648 to 2.808 | 136 to 119 | p1db_dbm | 21.4114 | 21.3972 | -0.0142 |
| p1db | ss_hot | 2 to 2 | 4.072 to 3.674 | 128 to 111 | p1db_dbm | 20.2365 | 20.2471 | +0.0106 |
| p1db | ff_hot | 2 to 2 | 2.32 to 2.34 | 73 to 69 | p1db_dbm | 21.3998 | 21.3832 | -0.0166 |
| p1db | ff_hot_hv | 2 to 2 | 2.29 to 2.45 | 82 to 75 | p1db_dbm | 23.4449 | 23.4485 | +0.0036 |
| body_float | tt | 2+2 to 2+2 | 2.522+2.412 to 2.572+2.792 | 167 to 162 | p1db_float_dbm | 22.3859 | 22.3836 | -0.0023 |
| | | | | | p1db_shorted_dbm | 13.8126 | 13.8128 | +0.0002 |
| | | | | | gain_db | 8.5733 | 8.5708 | -0.0025 |
| body_float | ss_cold | 2+2 to 2+2 | 2.648+2.758 to 2.808+3.038 | 238 to 190 | p1db_float_dbm | 21.4105 | 21.3977 | -0.0128 |
| | | | | | p1db_shorted_dbm | 13.3974 | 13.3980 | +0.0006 |
| | | | | | gain_db | 8.0131 | 7.9997 | -0.0134 |
| body_float | ss_hot | 2+2 to 2+2 | 4.072+2.626 to 3.674+3.006 | 225 to 177 | p1db_float_dbm | 20.2364 | 20.2471 | +0.0107 |
| | | | | | p1db_shorted_dbm | 11.8251 | 11.8249 | -0.0002 |
| | | | | | gain_db | 8.4113 | 8.4222 | +0.0109 |
| body_float | ff_hot | 2+2 to 2+2 | 2.32+2.07 to 2.34+2.35 | 156 to 127 | p1db_float_dbm | 21.4001 | 21.3841 | -0.0160 |
| | | | | | p1db_shorted_dbm | 12.2945 | 12.2945 | +0.0000 |
| | | | | | gain_db | 9.1056 | 9.0896 | -0.0160 |
| body_float | ff_hot_hv | 2+2 to 2+2 | 2.29+2.18 to 2.45+2.56 | 134 to 153 | p1db_float_dbm | 23.4449 | 23.4484 | +0.0035 |
| | | | | | p1db_shorted_dbm | 14.3540 | 14.3539 | -0.0001 |
| | | | | | gain_db | 9.0909 | 9.0945 | +0.0036 |
| dp1db | tt | 2 to 2 | 8.895 to 6.35 | 474 to 295 | p1db_dbm | 25.1806 | 25.1814 | +0.0008 |
| dp1db | ss_cold | 2 to 2 | 5.472 to 5.852 | 358 to 318 | p1db_dbm | 24.5115 | 24.5149 | +0.0034 |
| dp1db | ss_hot | 2 to 2 | 6.236 to 5.878 | 305 to 240 | p1db_dbm | 22.9365 | 22.9627 | +0.0262 |
| dp1db | ff_hot | 2 to 2 | 4.042 to 3.468 | 199 to 140 | p1db_dbm | 24.1401 | 24.1287 | -0.0114 |
| dp1db | ff_hot_hv | 2 to 2 | 3.67 to 3.574 | 179 to 165 | p1db_dbm | 26.0957 | 26.0953 | -0.0004 |
| dbody_float | tt | 2+2 to 2+2 | 10.65+4.105 to 5.18+3.9 | 682 to 402 | p1db_float_dbm | 25.1790 | 25.1763 | -0.0027 |
| | | | | | p1db_shorted_dbm | 16.7176 | 16.7174 | -0.0002 |
| | | | | | gain_db | 8.4614 | 8.4589 | -0.0025 |
| dbody_float | ss_cold | 2+2 to 2+2 | 5.472+4.188 to 5.852+4.568 | 592 to 546 | p1db_float_dbm | 24.5118 | 24.5179 | +0.0061 |
| | | | | | p1db_shorted_dbm | 16.4272 | 16.4272 | +0.0000 |
| | | | | | gain_db | 8.0846 | 8.0907 | +0.0061 |
| dbody_float | ss_hot | 2+2 to 2+2 | 7.712+4.132 to 5.878+4.512 | 533 to 442 | p1db_float_dbm | 22.9496 | 22.9648 | +0.0152 |
| | | | | | p1db_shorted_dbm | 14.7050 | 14.7038 | -0.0012 |
| | | | | | gain_db | 8.2446 | 8.2610 | +0.0164 |
| dbody_float | ff_hot | 2+2 to 2+2 | 4.519+3.088 to 3.468+3.468 | 350 to 299 | p1db_float_dbm | 24.1316 | 24.1333 | +0.0017 |
| | | | | | p1db_shorted_dbm | 15.1658 | 15.1651 | -0.0007 |
| | | | | | gain_db | 8.9658 | 8.9682 | +0.0024 |
| dbody_float | ff_hot_hv | 2+2 to 2+2 | 3.67+3.084 to 3.574+3.464 | 288 to 299 | p1db_float_dbm | 26.0962 | 26.0936 | -0.0026 |
| | | | | | p1db_shorted_dbm | 17.2166 | 17.2155 | -0.0011 |
| | | | | | gain_db | 8.8796 | 8.8781 | -0.0015 |

Over the 30 samples at tt, two held steps each before and after; the samples' held steps were
extended five times in all, where 27 of them had been extended before:

| sample | before | after | change | simulated, us | CPU, s |
|---|---|---|---|---|---|
| 1 | 22.3622 | 22.3630 | +0.0008 | 3.168 to 2.492 | 108 to 73 |
| 2 | 22.3986 | 22.3989 | +0.0003 | 2.83 to 2.572 | 98 to 79 |
| 3 | 22.3817 | 22.3764 | -0.0053 | 2.815 to 2.56 | 97 to 94 |
| 4 | 22.3730 | 22.3713 | -0.0017 | 2.815 to 2.46 | 97 to 88 |
| 5 | 22.4119 | 22.4099 | -0.0020 | 2.72 to 2.572 | 98 to 88 |
| 6 | 22.3833 | 22.3819 | -0.0014 | 2.835 to 2.576 | 107 to 86 |
| 7 | 22.4065 | 22.4052 | -0.0013 | 2.82 to 2.564 | 97 to 77 |
| 8 | 22.3956 | 22.3929 | -0.0027 | 2.825 to 2.468 | 95 to 74 |
| 9 | 22.3966 | 22.4008 | +0.0042 | 3.01 to 2.56 | 105 to 78 |
| 10 | 22.4012 | 22.3949 | -0.0063 | 2.8 to 2.548 | 101 to 78 |
| 11 | 22.4004 | 22.3952 | -0.0052 | 2.83 to 2.572 | 95 to 84 |
| 12 | 22.4125 | 22.4125 | +0.0000 | 2.81 to 3.164 | 95 to 107 |
| 13 | 22.3826 | 22.3853 | +0.0027 | 3.15 to 2.58 | 103 to 84 |
| 14 | 22.3972 | 22.3945 | -0.0027 | 2.72 to 2.572 | 90 to 82 |
| 15 | 22.3949 | 22.3966 | +0.0017 | 2.72 to 2.572 | 97 to 88 |
| 16 | 22.3877 | 22.3866 | -0.0011 | 2.835 to 2.476 | 98 to 83 |
| 17 | 22.3768 | 22.3765 | -0.0003 | 2.825 to 3.182 | 121 to 101 |
| 18 | 22.3850 | 22.3848 | -0.0002 | 2.526 to 2.576 | 112 to 87 |
| 19 | 22.3999 | 22.4001 | +0.0002 | 2.83 to 3.188 | 97 to 104 |
| 20 | 22.3868 | 22.3780 | -0.0088 | 2.825 to 2.568 | 97 to 81 |
| 21 | 22.3977 | 22.3928 | -0.0049 | 2.82 to 2.564 | 97 to 87 |
| 22 | 22.3852 | 22.3846 | -0.0006 | 2.835 to 2.576 | 97 to 88 |
| 23 | 22.3615 | 22.3588 | -0.0027 | 3.144 to 2.576 | 142 to 78 |
| 24 | 22.3796 | 22.3766 | -0.0030 | 2.53 to 2.58 | 113 to 75 |
| 25 | 22.3971 | 22.3954 | -0.0017 | 3.144 to 3.194 | 109 to 99 |
| 26 | 22.3848 | 22.3858 | +0.0010 | 2.825 to 2.468 | 91 to 78 |
| 27 | 22.4107 | 22.4085 | -0.0022 | 2.82 to 2.564 | 88 to 78 |
| 28 | 22.3837 | 22.3783 | -0.0054 | 2.84 to 3.1 | 90 to 96 |
| 29 | 22.3861 | 22.3824 | -0.0037 | 2.534 to 2.584 | 87 to 84 |
| 30 | 22.3883 | 22.3881 | -0.0002 | 2.825 to 2.568 | 104 to 78 |

Every P1dB and gain_db figure moved by 0.027 dB or less (dp1db at ss_hot, +0.026 dB); the samples
by 0.009 dB or less. In the same load, the twenty runs at the corners took 4414 s against 5386 s
of CPU and the samples 2558 s against 3025 s: 116 against 140 CPU-minutes, 17 % less. The longest
run is now dbody_float at ss_cold, 546 s loaded (592 s before), against its 60 minutes. These
after figures are of the tree of 90e8f79. The two later changes (windows away from the stop,
bypass off) were not rerun on the drawing of 9163c3f. On the regraded drawing they moved sample 2
at tt from 22.8339 dBm (bypass on, windows away from the stop) to 22.8312 dBm (bypass off, windows
as in 90e8f79).

### The whole runs of the regraded drawing

`.ci/run` on clean clones with an empty HOME, 8 cores, 2026-12-25. Per bench, ngspice's own analysis
time summed over the bench's runs, in CPU-minutes:

| run | wall | CPU (user) | verdicts | p1db (35) | body_float | stress | dp1db | dbody_float | dstress |
|---|---|---|---|---|---|---|---|---|---|
| 0ed4dcb (bypass on) | 34 min 39 s | 241 min | serwell and serwell_diff FAIL: 13 samples, body_float at tt, the pair at ss_hot gave no P1dB | 87.4 | 20.9 | 10.0 | 31.7 | 43.4 | 16.6 |
| a69ba9b (windows away from the stop) | 37 min 50 s | 250 min | serwell FAIL (sample 5), serwell_diff FAIL (ff_hot, ff_hot_hv) | 68.3 | 19.3 | 11.3 | 39.7 | 59.3 | 21.7 |
| a229cde (bypass off) | 42 min 9 s | 257 min | serwell PASS, serwell_diff FAIL (dbody_float's shorted sweep at ss_hot, txi drifting 3.25 mV a window) | 92.2 | 22.3 | 11.5 | 44.1 | 73.4 | 20.9 |

Two sweeps of `make p1db-converged` (reltol 1e-4) shared the machine with the run of a229cde for
about its first 35 minutes, so its figures carry up to two extra runs on 8 cores. The failed runs
ran to the cap of their extensions, which the CPU of the first two runs includes. None of the
three meets the budget of 170 CPU-minutes and 30 minutes: on the regraded drawing each held step
is longer (the time constant at ss_hot is 0.78 us), the stress benches add about 30 CPU-minutes
at reltol 1e-4, and bypass off costs about a quarter more an iteration. The budget stays open.

After that run the shorted sweeps of body_float and dbody_float run with bypass on again, the
floating sweeps with it off (doc/failures/18_window_across_resume.md). That change was checked with
`signoff sim` of body_float at the five corners and of dbody_float at the five corners (ss_hot rerun
from that run's deck), not with another whole run.

## The stacks regraded

The redraw of 16a74f3 left the stacks' off-state share on their outer devices (M_TH1 0.573, M_RS1
0.566 at ss_hot) and each p-well larger, so at 14 dBm M_TH1's body stood 0.30 V forward of its drain
at ss_hot (reltol 1e-4), at the edge of the kit's 0.3 V, and M_TH1's |Vds| reached 1.95 V at
18.36 dBm. The RX loss, 2.321 dB against 2.5 at ss_hot, had the thinnest margin of any binding row.
The budgets for the regrade, on the extracted core and pair at the worst corner: the largest forward
bias of any body junction at a settled 14 dBm at most 0.25 V, the rated power (every device's
|Vds|, |Vgs| and |Vgd| within 1.95 V) at least 19.5 dBm, RX loss at most 2.2 dB, TX loss at most
1.68 dB for the switch and the pair, TX-mode isolation at least 30 dB, the RX-mode rows still met,
and the margin over the shorted netlist at least 5 dB.

### The mix, from the core bench's AC run

Candidates were tried on copies of the extracted core with device sizes edited, through the core
bench's AC run at 4 GHz in TX mode (each outer device's share s of its stack's swing, and its body's
share a of the mean of its drain and source), at ss_hot. Where a finger length changed, the device's
own capacitances came from Magic's extraction of that device drawn alone. The finding that set the
mix: with M_TH1's p-well diode removed, a_th1 rose from 0.82 to 0.98 and s_th1 fell from 0.574 to
0.507. The chain of the two well junctions to ground is what holds the body back from its drain,
and it loads txm too, so the lever is less p-well for each um of width: longer fingers, since the
rings, the gate bar and the gaps round them do not grow with the finger.

| attempt | figures | outcome |
|---|---|---|
| a cap_mim_m3_1 of 15 fF across M_TH1 alone | s_th1 0.495, a_th1 still 0.817; forward bias about 0.24 V (estimate from the junction formula), TX loss +0.010 dB | not kept: a does not move, and the TX loss budget had 0.009 dB left |
| M_TH1 at 100 um in 5 um fingers | a_th1 0.838 | not enough alone |
| the RX pair at 280 and 280 um in 2.5 um fingers | core RX loss 2.18 dB, rxi 164.6 fF to ground, TX loss +0.013 dB | not kept: rxi over its 150 fF, TX loss over its budget |
| M_TH1 120 um in 5 um fingers (large signal, reltol 1e-4) | forward bias 0.229 V at ss_hot, M_TH1's \|Vds\| 1.962 V at 19.5 dBm, rated power about 19.45 dBm | not kept: rated power short of 19.5 dBm |
| M_TH1 140 um in 5 um fingers over M_TH2 60 um; M_RS1 and M_RS2 280 um each in 4 um fingers; M_TS 185 um | estimate s_th1 0.492, a_th1 0.857, core TX loss 1.639 dB, core RX loss 2.126 dB | drawn (54a0769) |

M_TS gained two fingers because the pair's TX loss would otherwise have sat at 1.680 dB. The
equal RX pair gives M_RS1 0.59 of anti's swing, over the plan's 0.55, but anti swings less than txi
and its body stands 0.14 V forward at 14 dBm at ss_hot, inside the 0.25 V budget: the forward-bias
row, not s, judges it.

### The drawn mix at ss_hot

From `signoff sim` at ss_hot on the tree of 54a0769 (2026-12-25), against the whole run of 16a74f3:

| figure | 16a74f3 | 54a0769 |
|---|---|---|
| TX loss, switch / pair | 1.671 / 1.676 dB | 1.652 / 1.657 dB |
| RX loss, switch / pair | 2.321 / 2.343 dB | 2.131 / 2.150 dB |
| TX-mode isolation, switch / pair | 32.76 / 32.82 dB | 31.33 / 31.34 dB |
| RX-mode isolation, switch / pair | 26.88 / 26.90 dB | 26.84 / 26.85 dB |
| RX-mode ANT reflection, switch / pair | -9.64 / -9.66 dB | -9.99 / -10.00 dB |
| TX-mode ANT reflection | -10.78 dB | -10.85 dB |
| core TX loss (core bench) | 1.660 dB | 1.643 dB |
| RF nodes to ground (txi, anti in TX mode, anti in RX mode, rxi) | up to 148.3 fF | 130.5, 124.6, 129.5, 144.4 fF |
| s_th1 / a_th1, AC at 4 GHz | 0.574 / 0.817 | 0.485 / 0.856 |
| s_rs1 / a_rs1, AC at 4 GHz | 0.569 / 0.848 | 0.593 / 0.876 |
| P1dB (switch) | 20.24 dBm | 21.60 dBm |
| margin over the shorted netlist | 8.4 dB | 9.70 dB |
| core / pair area | 31,508 / 63,776 um² | 31,930 / 64,620 um² |

Before the stress benches existed, a deck of the same method (whole switch from the operating
point, reltol 1e-4, 1 us held steps, windows within 4.5 mV, rated power interpolated between 0.5 dB
steps) read the forward bias at 14 dBm and the rated power at all five corners: 0.136 V and 20.48
dBm at tt, 0.187 V and 20.34 dBm at ss_cold, 0.196 V and 20.18 dBm at ss_hot, 0.164 V and 20.12 dBm
at ff_hot, 0.079 V and 20.65 dBm at ff_hot_hv, every rating set by M_TH2's |Vds|: the stack now
tips slightly toward M_TH2 at large signal. The rows of the whole run below supersede these.

Each driver replica stays above 1.15 times its arm's gate capacitance at ff with cap low: rrx 1.60
times M_RS1's and rtx 1.50 times M_TS's gate. The gate settling at ss_cold is 18.91 ns (was 18.28)
and the switching time at ss_cold 14.54 ns (was 14.44), both from `signoff sim` on the tree of
54a0769.
