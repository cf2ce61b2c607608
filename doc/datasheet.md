<!-- scripts/datasheet.py writes this file from doc/datasheet.md.in; runs: serwell build/runs/serwell_16a74f3 (commit 16a74f3, 2026-12-25); sw_core build/runs/sw_core_16a74f3 (commit 16a74f3, 2026-12-25); sw_driver build/runs/sw_driver_16a74f3 (commit 16a74f3, 2026-12-25); sw_bias build/runs/sw_bias_16a74f3 (commit 16a74f3, 2026-12-25); serwell_diff build/runs/serwell_diff_16a74f3 (commit 16a74f3, 2026-12-25); sw_core_diff build/runs/sw_core_diff_16a74f3 (commit 16a74f3, 2026-12-25); records build/sparams, records -->
# Serwell: SPDT T/R switch, 3.1 to 4.8 GHz

Serwell is a single-pole double-throw transmit/receive switch for the 3.1 to 4.8 GHz band of a
short-range UWB radio, on SKY130. It connects the antenna port ANT to the transmitter port TX or to the
receiver port RX, and isolates all three ports when it is disabled. Every switch device is an nfet_01v8
in its own deep n-well, and its p-well body, its deep n-well and its gate each return through a
res_high_po resistor. Body and gate therefore follow the RF swing, and no junction forward-biases on the
negative half-cycle, which is what compresses a plain bulk switch early. The TX-mode input P1dB is
guaranteed at 14 dBm or more, and the sign-off run reads 20.24 dBm at its worst corner
(ss_hot).

| block | cell | contents |
|---|---|---|
| TX series arm | sw_core | one device from TX to ANT |
| RX series arm | sw_core | two stacked devices from ANT to RX |
| TX shunt arm | sw_core | two stacked devices from TX to a MIM bypass |
| RX shunt arm | sw_core | one device from RX to a MIM bypass |
| DC blocks | sw_core | a cap_mim_m3_1 capacitor in series with each RF port |
| gate drivers | sw_driver | the decode of MODE and EN, and four CMOS inverters that feed the gate resistors |
| bias ladder | sw_bias | a res_high_po divider that biases the RF nodes at a fixed fraction of VDD, and the deep n-wells at VDD |

The switch core (sw_core), the gate drivers (sw_driver) and the bias ladder (sw_bias) are drawn, and every figure below is on their extracted netlists.

## Pins

| pin | type | description |
|---|---|---|
| TX | RF, 50 ohm | transmitter port, DC-blocked inside |
| ANT | RF, 50 ohm | antenna port, DC-blocked inside |
| RX | RF, 50 ohm | receiver port, DC-blocked inside |
| MODE | CMOS input, VDD domain | 1 connects TX to ANT, 0 connects ANT to RX |
| EN | CMOS input, VDD domain, pulled down inside | 1 enables the path that MODE selects, 0 or open isolates every port |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and RF ground |

## Modes

| EN | MODE | mode | TX series | RX series | TX shunt | RX shunt |
|---|---|---|---|---|---|---|
| 1 | 1 | TX, TX to ANT | on | off | off | on |
| 1 | 0 | RX, ANT to RX | off | on | on | off |
| 0 | x | isolate | off | off | on | on |

The decode holds no state and the switch has no trim, so every figure in this sheet is untrimmed. A
series arm turns on only once the other series arm's gate is low, so the two series arms are not on
together, even during a MODE edge. The decode bench compared 16 driver outputs with this
table at every corner and found 0 in error.

A pin left open leaves no gate floating. EN is pulled down by four long nfets in series, so an open EN
gives the isolate state whatever MODE does, and MODE enters only gates that EN holds off. With EN open
and MODE high, low or open, the decode bench compared 12 driver outputs with the
isolate state at every corner and found 0 in error. With EN high the pull-down draws
at most 1.5 uA (typical process, 1.98 V and -40 C), which the supply current
below includes, as it includes the current of EN and MODE.

| isolate mode, EN = 0 | condition | limit | min | typ | max | unit | source |
|---|---|---|---|---|---|---|---|
| TX-to-ANT isolation | band | ≥ 15 | 19.63 | 21.41 | 22.09 | dB | extracted core, driver and ladder; serwell run 16a74f3 |
| ANT-to-RX isolation | band | ≥ 20 | 26.15 | 27.97 | 28.50 | dB | extracted core, driver and ladder; serwell run 16a74f3 |
| TX-to-RX isolation | band | ≥ 40 | 50.78 | 54.46 | 55.71 | dB | extracted core, driver and ladder; serwell run 16a74f3 |
| TX reflection | band, most reflection | ≤ -6 | -12.64 | -11.75 | -10.82 | dB | extracted core, driver and ladder; serwell run 16a74f3 |
| ANT reflection | band, least reflection | ≥ -1 | -0.52 | -0.50 | -0.50 | dB | extracted core, driver and ladder; serwell run 16a74f3 |
| RX reflection | band, most reflection | ≤ -5 | -12.76 | -9.73 | -8.75 | dB | extracted core, driver and ladder; serwell run 16a74f3 |

These are project rows. TX and RX look into their on shunt arms, so they absorb part of the wave; ANT
looks into two off series arms and reflects.

## Ratings

The switch is characterised over the supply and temperature ranges below and was not simulated outside
them.

| parameter | min | max | unit | condition |
|---|---|---|---|---|
| supply, VDD to VSS | 1.62 | 1.98 | V | |
| temperature | -40 | 85 | C | |
| RF input power at TX | | 18.00 | dBm | TX mode, 4 GHz, from 50 ohm, worst of tt and ss_hot (ss_hot) |

The RF input rating is the highest input power at which no switch device exceeds its rated voltage,
read from the compression records at tt and ss_hot (tt 19.00 dBm; ss_hot 18.00 dBm). Each step of those
records compares every device's peak drain-source, gate-source and gate-drain voltages with 1.95 V,
the range in which the kit's models of nfet_01v8 are valid (SkyWater SKY130 PDK documentation,
Device Details, 1.8V NMOS FET, Operating Voltages where SPICE models are valid). The figure in the
table is the lower of the two, from records/compression_ss_hot.csv. At the next step, 18.50 dBm, the drain-source voltage of M_TH1 reaches 2.00 V. The record's first line names
its run: "ss_hot, written by benches/compress_curve.py after signoff sim signoff/serwell.toml compress_curve --samples 0 (make records-transistors), 2026-12-25".

The same section of the kit's documentation allows 0.3 V of forward body bias, which the bodies pass
below P1dB (doc/records.md). The P1dB figures below therefore lie outside the range of the models,
and at the guaranteed 14 dBm every device's voltages stay inside it. The outer TX shunt device's body,
though, lies at the 0.3 V edge there: 0.25 V at tt and 0.32 V, just past it, at ss_hot in the records of the drawing
quoted in doc/records.md.

## Electrical characteristics

Unless stated otherwise, the ports are 50 ohm, EN is 1, and a band figure is the worst point of 3.1 to
4.8 GHz. Min and max are taken over the corners tt, ss_cold, ss_hot, ff_hot, ff_hot_hv, and typ is the tt corner (1.8 V,
27 C).

| parameter | condition | limit | min | typ | max | unit | source |
|---|---|---|---|---|---|---|---|
| TX-to-ANT insertion loss | TX mode, band | ≤ 2 | 1.33 | 1.37 | 1.67 | dB | extracted core, driver and ladder; serwell run 16a74f3 |
| ANT-to-RX insertion loss | RX mode, band | ≤ 2.5 | 1.80 | 1.88 | 2.32 | dB | extracted core, driver and ladder; serwell run 16a74f3 |
| TX-to-RX isolation | TX mode, band | ≥ 25 | 32.76 | 34.33 | 34.83 | dB | extracted core, driver and ladder; serwell run 16a74f3 |
| ANT reflection (S22) | TX mode, band | ≤ -9 | -11.08 | -11.02 | -10.78 | dB | extracted core, driver and ladder; serwell run 16a74f3 |
| input P1dB | TX mode, 4 GHz, from 50 ohm | ≥ 14, ≥ 16 (stretch) | 20.24 | 22.39 | 23.44 | dBm | extracted core, driver and ladder; serwell run 16a74f3 |
| input P1dB, mismatch | as above, tt, 30 samples (typ is their mean) | ≥ 14 | 22.36 | 22.39 | 22.41 | dBm | extracted core, driver and ladder; serwell run 16a74f3 |
| input P1dB, solver at reltol 1e-4 | as above, ss_hot (min) and tt (typ) | | 20.03 | 22.22 | | dBm | sweep at reltol 1e-4, build/records/converged/serwell (2026-12-25) |
| P1dB above the netlist with body and well resistors shorted | as above | ≥ 3 | 8.01 | 8.57 | 9.11 | dB | extracted core, driver and ladder; serwell run 16a74f3 |
| supply current | typical process at 1.62 and 1.98 V and -40 and 85 C, largest of the three modes | ≤ 40 | 18.1 | – | 24.1 | uA | extracted core, driver and ladder; serwell run 16a74f3 |
| TX route level at ANT | whole switch in transient after a MODE edge, 4 GHz, 0 dBm available | ≥ -2 | -1.60 | -1.33 | -1.30 | dB | extracted core, driver and ladder; serwell run 16a74f3 |
| RX route level at RX | as above, from ANT | ≥ -2.5 | -2.24 | -1.82 | -1.76 | dB | extracted core, driver and ladder; serwell run 16a74f3 |
| switching time | MODE edge to 90 % of the final RF envelope, larger of both directions | ≤ 20 (stretch) | 6.8 | 9.1 | 14.4 | ns | extracted core, driver and ladder; serwell run 16a74f3 |
| model against transistors | insertion loss, 4 GHz, larger of both paths | ≤ 0.3 | 0.0012 | 0.0029 | 0.004 | dB | model; serwell run 16a74f3 |
| core alone, TX-to-ANT insertion loss | sw_core, gates at the rails, band | ≤ 2 | 1.31 | 1.36 | 1.66 | dB | extracted core alone; sw_core run 16a74f3 |
| core area | sw_core as drawn | ≤ 60,000 (project goal) | | 31,508 | | um² | extracted core alone; sw_core run 16a74f3 |

The figures come from two runs of the sign-off:

- serwell: `signoff run signoff/serwell.toml`, signoff 1.6c, commit 16a74f3 (from the run folder's name), 2026-12-25 (the time report.json was written), verdict SIGNOFF PASS, nothing is open
- sw_core: `signoff run signoff/sw_core.toml`, signoff 1.6c, commit 16a74f3 (from the run folder's name), 2026-12-25 (the time report.json was written), verdict SIGNOFF PASS, nothing is open

Note that every serwell row rests on drawn leaves: the core from its own extraction, the driver and the ladder from Magic's, as the run's values.csv and inputs show. The stretch limits are printed by the sign-off and gate nothing.

The sign-off's compression sweeps run ngspice at its default reltol of 1e-3. The same sweep at reltol
1e-4, outside the sign-off, reads P1dB lower by the difference between the two P1dB rows, and a
constant-power hold at the printed P1dB drops slightly more than 1 dB at 1e-4 (doc/p1db_hold.md).

The same runs give the following figures over the corners. At 4 GHz the TX-to-ANT loss is 1.29 to 1.60 dB
and the ANT-to-RX loss is 1.73 to 2.21 dB. In RX mode, the TX-to-RX isolation is 26.88 to 28.90 dB and the
reflection at ANT is -10.23 to -9.64 dB at the worst point of the band. The small-signal gain of the
compression bench at 4 GHz is -1.60 to -1.29 dB, and with the body and well resistors shorted the P1dB falls
to 11.83 to 14.35 dBm. During a MODE edge, RX sees a peak of -29.17 to -27.71 dB against 0 dBm available at TX.

## Typical curves

The S-parameter curves are read from the Touchstone records in build/sparams, one a mode and
corner, made on transistors with the extracted core. Their worst points in the band agree with the
serwell run's loss, isolation and reflection rows to 0.001 dB or better at every corner. The band
is shaded, and the dashed black lines are the specification's limits within it.

![Insertion loss](datasheet_loss.png)

![Reflection at ANT](datasheet_reflection.png)

![TX-to-RX isolation](datasheet_isolation.png)

The compression curves come from the TX-mode records at 4 GHz (records/compression_tt.csv, records/compression_ss_hot.csv). The dotted
lines mark the P1dB that the sign-off run printed at the same corners.

![Compression](datasheet_compression.png)

The switching curves are the envelope of the 4 GHz carrier after a MODE edge at tt and ss_cold (the slowest corner),
demodulated from the serwell run's switching waveforms by the switching bench's own detector. The dotted
lines mark the time to 90 % that the bench printed.

![Switching](datasheet_switching.png)

## Layout

The drawn core measures 31,508 um². In the sw_core run, DRC passed (no violation) and LVS
passed (40 devices and 10 ports match).

![sw_core](sw_core_layout.png)

The driver (2,069 um²) and the ladder (1,932 um²) are drawn with the
core's primitives and signed off on their own, each with one row of its own (doc/layout_driver.md,
doc/layout_bias.md). In the sw_driver run DRC passed and LVS
passed, and in the sw_bias run DRC passed and LVS
passed.

- sw_driver: `signoff run signoff/sw_driver.toml`, signoff 1.6c, commit 16a74f3 (from the run folder's name), 2026-12-25 (the time report.json was written), verdict SIGNOFF PASS, nothing is open
- sw_bias: `signoff run signoff/sw_bias.toml`, signoff 1.6c, commit 16a74f3 (from the run folder's name), 2026-12-25 (the time report.json was written), verdict SIGNOFF PASS, nothing is open

## Model

The Python model is a network of each switch device's on-resistance or off-capacitance, the capacitance
of each RF node to ground, the DC blocks and the shunt bypasses. Its values are taken at each corner from
the node admittances of the extracted core, with its driver and ladder, in the same run as the
transistors. It gives loss, isolation, reflection and an estimate of the compression point. At 4 GHz
its insertion loss agrees with the transistors' within 0.004 dB at every corner, against the
specification's 0.3 dB, and the largest difference is at ff_hot. The
table lists the model bench's figures at each corner, with the transistors' own from the same bench.

| figure | unit | tt | ss_cold | ss_hot | ff_hot | ff_hot_hv |
|---|---|---|---|---|---|---|
| insertion loss against the transistors, 4 GHz, worse path | dB | 0.0029 | 0.0012 | 0.0033 | 0.004 | 0.0033 |
| TX-to-ANT insertion loss, 4 GHz, model | dB | 1.32 | 1.38 | 1.60 | 1.45 | 1.28 |
| TX-to-ANT insertion loss, 4 GHz, transistors | dB | 1.32 | 1.38 | 1.60 | 1.45 | 1.29 |
| ANT-to-RX insertion loss, 4 GHz, model | dB | 1.80 | 1.90 | 2.21 | 1.97 | 1.73 |
| ANT-to-RX insertion loss, 4 GHz, transistors | dB | 1.80 | 1.90 | 2.21 | 1.97 | 1.73 |
| TX-to-RX isolation, TX mode, 4 GHz, model | dB | 35.90 | 35.30 | 34.33 | 35.47 | 36.41 |
| TX-to-RX isolation, TX mode, 4 GHz, transistors | dB | 35.80 | 35.20 | 34.23 | 35.37 | 36.31 |
| ANT reflection, TX mode, 4 GHz, model | dB | -11.50 | -11.51 | -11.31 | -11.37 | -11.46 |
| ANT reflection, TX mode, 4 GHz, transistors | dB | -11.51 | -11.49 | -11.33 | -11.38 | -11.47 |
| on-resistance of M_TS | ohm | 9.18 | 10.16 | 12.90 | 10.48 | 8.52 |
| off-capacitance of M_RS1 | fF | 109.0 | 113.2 | 114.9 | 106.0 | 104.4 |
| capacitance of anti to ground | fF | 102.8 | 108.7 | 110.3 | 97.3 | 96.2 |
| TX-mode input P1dB estimate, 4 GHz | dBm | 21.86 | 21.95 | 21.05 | 21.00 | 21.87 |

The model's sweep from 1 to 10 GHz (records/model_sweep.csv) is drawn against the Touchstone records at
tt and ff_hot.

![Model against transistors](datasheet_model.png)

## Differential variant (serwell_diff)

serwell_diff serves a differential power amplifier and low-noise amplifier without a balun. It is two
copies of the drawn core, a P half and an N half, drawn as one flat pair (sw_core_diff) about a
vertical axis that carries the shared gate, VRF and VDNW lines, with one set of gate drivers and one
bias ladder. Each RF pin is 50 ohm to VSS, so each pair is 100 ohm differential. The modes, the decode
and the supply range are those of the single-ended switch.

| pin | type | description |
|---|---|---|
| TXP, TXN | RF, 50 ohm each | transmitter pair, DC-blocked inside |
| ANTP, ANTN | RF, 50 ohm each | antenna pair, DC-blocked inside |
| RXP, RXN | RF, 50 ohm each | receiver pair, DC-blocked inside |
| MODE, EN | CMOS input, VDD domain | as the single-ended switch; one decode drives both halves |
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | substrate and RF ground |

A figure is differential, 100 ohm between the pins of a pair and 25 ohm in common mode, read from the
six single-ended ports with scikit-rf's se2gmm. The input P1dB is the total power of two antiphase
sources of 50 ohm each. Min and max are taken over the corners tt, ss_cold, ss_hot, ff_hot, ff_hot_hv, and typ is the tt corner.

| parameter | condition | limit | min | typ | max | unit | source |
|---|---|---|---|---|---|---|---|
| TX-to-ANT insertion loss | TX mode, band | ≤ 2 | 1.34 | 1.38 | 1.68 | dB | extracted pair, driver and ladder; serwell_diff run 16a74f3 |
| ANT-to-RX insertion loss | RX mode, band | ≤ 2.5 | 1.83 | 1.90 | 2.34 | dB | extracted pair, driver and ladder; serwell_diff run 16a74f3 |
| TX-to-RX isolation | TX mode, band | ≥ 25 | 32.82 | 34.39 | 34.89 | dB | extracted pair, driver and ladder; serwell_diff run 16a74f3 |
| ANT reflection | TX mode, band | ≤ -9 | -11.08 | -11.02 | -10.78 | dB | extracted pair, driver and ladder; serwell_diff run 16a74f3 |
| TX-to-RX isolation | RX mode, band (project row) | ≥ 25 | 26.90 | 28.29 | 28.91 | dB | extracted pair, driver and ladder; serwell_diff run 16a74f3 |
| ANT reflection | RX mode, band (project row) | ≤ -9 | -10.22 | -10.05 | -9.66 | dB | extracted pair, driver and ladder; serwell_diff run 16a74f3 |
| input P1dB | TX mode, 4 GHz, total from two antiphase 50 ohm sources | ≥ 14, ≥ 16 (stretch) | 22.94 | 25.18 | 26.10 | dBm | extracted pair, driver and ladder; serwell_diff run 16a74f3 |
| input P1dB, solver at reltol 1e-4 | as above, ss_hot (min) and tt (typ) | | 22.78 | 25.03 | | dBm | sweep at reltol 1e-4, build/records/converged/serwell_diff (2026-12-25) |
| P1dB above the netlist with body and well resistors shorted | as above | ≥ 3 | 8.08 | 8.46 | 8.97 | dB | extracted pair, driver and ladder; serwell_diff run 16a74f3 |
| supply current | typical process at 1.62 and 1.98 V and -40 and 85 C, largest of the three modes | ≤ 40 | 18.1 | – | 24.1 | uA | extracted pair, driver and ladder; serwell_diff run 16a74f3 |
| TX route level at ANT | whole pair in transient after a MODE edge, 4 GHz, 0 dBm available | ≥ -2 | -1.60 | -1.33 | -1.30 | dB | extracted pair, driver and ladder; serwell_diff run 16a74f3 |
| RX route level at RX | as above, from ANT | ≥ -2.5 | -2.26 | -1.84 | -1.78 | dB | extracted pair, driver and ladder; serwell_diff run 16a74f3 |
| switching time | MODE edge to 90 % of the final RF envelope, larger of both directions | ≤ 20 (stretch) | 8.0 | 10.7 | 17.0 | ns | extracted pair, driver and ladder; serwell_diff run 16a74f3 |
| model against transistors | differential insertion loss, 4 GHz, larger of both paths | ≤ 0.3 | 0.014 | 0.015 | 0.017 | dB | model; serwell_diff run 16a74f3 |
| pair alone, TX-to-ANT insertion loss | sw_core_diff, gates at the rails, band | ≤ 2 | 1.34 | 1.38 | 1.68 | dB | extracted pair alone; sw_core_diff run 16a74f3 |
| pair area | sw_core_diff as drawn | ≤ 65,000 (project goal) | | 63,776 | | um² | extracted pair alone; sw_core_diff run 16a74f3 |
| isolate mode, TX-to-ANT isolation | EN = 0, band | ≥ 15 | 19.63 | 21.41 | 22.09 | dB | extracted pair, driver and ladder; serwell_diff run 16a74f3 |
| isolate mode, ANT-to-RX isolation | EN = 0, band | ≥ 20 | 26.22 | 28.04 | 28.56 | dB | extracted pair, driver and ladder; serwell_diff run 16a74f3 |
| isolate mode, TX-to-RX isolation | EN = 0, band | ≥ 40 | 50.78 | 54.42 | 55.65 | dB | extracted pair, driver and ladder; serwell_diff run 16a74f3 |
| isolate mode, ANT reflection | EN = 0, band, least reflection | ≥ -1 | -0.53 | -0.51 | -0.51 | dB | extracted pair, driver and ladder; serwell_diff run 16a74f3 |
| EN open | decode outputs in error, MODE high, low or open | ≤ 0 | | 0.00 | 0.00 | outputs | extracted pair, driver and ladder; serwell_diff run 16a74f3 |

The figures come from two runs of the sign-off:

- serwell_diff: `signoff run signoff/serwell_diff.toml`, signoff 1.6c, commit 16a74f3 (from the run folder's name), 2026-12-25 (the time report.json was written), verdict SIGNOFF PASS, nothing is open
- sw_core_diff: `signoff run signoff/sw_core_diff.toml`, signoff 1.6c, commit 16a74f3 (from the run folder's name), 2026-12-25 (the time report.json was written), verdict SIGNOFF PASS, nothing is open

The balance of the halves is judged at tt over mismatch samples, each device of each half drawing its
own mismatch. Amplitude and phase are the differences between the P and N halves' through paths, and
the mode conversion is that of the same path, each the worst point of the band. The targets are the
project's; a sample that misses one is counted and the row stays as it is.

| balance | target | min | mean | max | unit | samples | misses |
|---|---|---|---|---|---|---|---|
| TX mode, TX-to-ANT: amplitude difference of the P and N halves | ≤ 0.2 | 0.00 | 0.0017 | 0.005 | dB | 30 | 0 |
| TX mode, TX-to-ANT: phase difference of the P and N halves | ≤ 2 | 0.0001 | 0.0057 | 0.082 | degrees | 30 | 0 |
| TX mode, TX-to-ANT: common mode in to differential out, Sdc21 | ≤ -30 | -104.34 | -82.43 | -64.31 | dB | 30 | 0 |
| TX mode, TX-to-ANT: differential in to common mode out, Scd21 | ≤ -30 | -104.36 | -82.42 | -64.29 | dB | 30 | 0 |
| RX mode, ANT-to-RX: amplitude difference of the P and N halves | ≤ 0.2 | 0.0002 | 0.0018 | 0.0046 | dB | 30 | 0 |
| RX mode, ANT-to-RX: phase difference of the P and N halves | ≤ 2 | 0.00 | 0.0058 | 0.075 | degrees | 30 | 0 |
| RX mode, ANT-to-RX: common mode in to differential out, Sdc21 | ≤ -30 | -99.61 | -81.92 | -65.65 | dB | 30 | 0 |
| RX mode, ANT-to-RX: differential in to common mode out, Scd21 | ≤ -30 | -99.18 | -81.98 | -65.56 | dB | 30 | 0 |

The curves are read from the Touchstone records of the pair in build/sparams (six single-ended
ports, TXP, TXN, ANTP, ANTN, RXP, RXN), converted to differential three-ports. Their worst points in
the band agree with the serwell_diff run's rows to 0.001 dB or better at every corner.

![Differential insertion loss](datasheet_diff_loss.png)

![Differential reflection at ANT](datasheet_diff_reflection.png)

![Differential TX-to-RX isolation](datasheet_diff_isolation.png)

The drawn pair measures 63,776 um². In the sw_core_diff run, DRC passed
and LVS passed.

![sw_core_diff](sw_core_diff_layout.png)

## Application notes

- Each RF port is DC-blocked inside by a MIM capacitor, so it connects straight to a 50 ohm line at 0 V
  DC. The switch needs no external bias or blocking capacitor.
- With EN low, both series arms are off and both shunt arms are on. Over the band and every corner the
  records then show at least 19.63 dB from TX to ANT, 26.15 dB from ANT to RX and
  50.78 dB from TX to RX.
- The bias ladder draws its current in every mode. With EN low the supply current is 17.6 to 22.7 uA at
  typical process, 1.62 and 1.98 V and -40 and 85 C.
- Allow at least 14.4 ns, the switching time at the slowest corner, between a MODE edge and the
  start of a burst.
- Keep the RF input at TX at or below 18.00 dBm in TX mode, the rating above.
