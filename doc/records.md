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
