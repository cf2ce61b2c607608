# Serwell

Serwell is a single-pole double-throw transmit/receive switch for the 3.1 to 4.8 GHz band of a
short-range UWB radio, on SKY130. It is a series-shunt switch whose every device is an nfet_01v8 in
its own deep n-well. Body, deep n-well and gate each return through a res_high_po resistor, so body
and gate follow the RF swing and no junction forward-biases on the negative half-cycle. That holds
the TX-mode input P1dB far above the 14 dBm that the specification asks for, where a plain bulk switch
compresses.

Serwell also comes as a differential pair, serwell_diff, for a differential power amplifier and
low-noise amplifier without a balun. It is two copies of the drawn core, a P half and an N half drawn
as mirror images about an axis that carries their shared gate, VRF and VDNW lines, with one driver
and one bias ladder. Each RF pin is 50 ohm to VSS, so each pair is 100 ohm differential.

## Getting started

On a fresh machine with the SKY130 kit, ngspice, Magic, netgen, KLayout and the `signoff` command,
these commands do all the set-up and the work:

    make               # every bench at the typical corner, side by side (installs scikit-rf and gdstk if missing)
    make test-model    # the model's own tests
    make test-scripts  # the record scripts', the mixed-mode post script's and the datasheet generator's tests
    make test          # the pending list, then the whole sign-off of all six configurations

`make` draws the core, the pair, the driver and the ladder, extracts the core and the pair, and runs
each bench once at tt, as many at once as the machine has cores and the longest first, then prints
every bench's table in a fixed order. `make test` runs the benches that no row reads, prints signoff/pending, and
then runs `signoff run` on signoff/sw_core.toml, signoff/sw_core_diff.toml, signoff/sw_driver.toml and
signoff/sw_bias.toml on all the machine's cores, then on
signoff/serwell.toml and signoff/serwell_diff.toml side by side on half the cores each, each followed
on its half by a 1 us run of its constant-power hold at tt, which keeps the hold decks working
(`make hold` runs them settled). No more ngspice runs at once than the machine has
cores (`make test CORES=N` sets the count; on one core every step runs alone).

## Block diagram

```
            CB_TX                 TX series (1 dev)                 CB_ANT
  TX o--||--+ txi -----------------[ M_TS ]------------------ anti +--||--o ANT
            |                                                      |
       TX shunt (2 stacked)                                RX series (2 stacked)
       [ M_TH1 ] txm [ M_TH2 ]                             [ M_RS1 ] rxm [ M_RS2 ]
            | txb                                                  |       CB_RX
          = Cbyp_TX                                            rxi +--||--o RX
            |                                                      |
           VSS                                              RX shunt (1 dev)
                                                            [ M_RH ] rxb
                                                                   = Cbyp_RX
                                                                   |
                                                                  VSS
  sw_bias:   VDD -- 7 x 10k -- VRF (2/9 of VDD, 0.4 V at 1.8 V, 1.8 pF) -- 2 x 10k -- VSS ;
             VDNW = VDD through 2k
  sw_core:   VRF -- 5k --> txi, anti, rxi, txb, rxb ;  20k across every switch device
  sw_driver: MODE, EN --> G_TXS, G_RXS, G_TXH, G_RXH (0 V or VDD), each through its arm's R_g to each
             gate (10k; 5.6k on the RX series arm), with non-overlap: a series gate turns on only
             once the other series gate is low, and each shunt switches with its own series arm.
             EN is pulled down (four nfets of L 20 um in series), and MODE enters only NAND gates
             with EN, so an open EN isolates and an open MODE draws nothing while EN is low
```

| pin | meaning |
|---|---|
| TX, ANT, RX | RF, 50 ohm, DC-blocked inside (7.2 pF MIM) |
| MODE | 1 connects TX to ANT, 0 connects ANT to RX |
| EN | 1 enables the mode above, 0 or open isolates (both series arms off, both shunt arms on); its pull-down draws 1.48 uA with EN high at 1.98 V and -40 C (tt) |
| VDD, VSS | 1.62 to 1.98 V, with VSS as the substrate and RF ground |

The core, sw_core, holds the six switch devices, their resistors, the DC blocks and the bypasses.
It is drawn by layout/sw_core.py and signed off on the project's own extraction. The driver and the
ladder are drawn by layout/sw_driver.py and layout/sw_bias.py with the core's primitives and signed
off on Magic's extraction (doc/layout_driver.md, doc/layout_bias.md). serwell.spice and
serwell_diff.spice stay schematic wiring between the drawn leaves.

![sw_core](doc/sw_core_layout.png)

Each switch device is a row of fingers, 2.5 um long in M_TS, M_TH2 and M_RH, 4 um in the RX stack
and 5 um in M_TH1, whose longer fingers draw less p-well for each um of width so that their off
bodies follow the swing more closely. Every drain and source strip carries li along its
length and met1 only over the half next to its own strap, and the two straps, met1 to met4, lie
beyond the diffusion at its two ends, over the p-tap and n-well rings, so that no strap lies over
the other net's strips and no met1 strips of opposite nets face each other. M_RH:

![one switch device](doc/switch_device.png)

layout/sw_core.py counts each device's strips (li, licon, mcon, met1 and the strap's via1) from the
drawing, and layout/extract.py adds them to the device's nrd and nrs, reads each device's wiring
between drain and source back from Magic's netlist, and prints the drawn (R_on + strips)·(C_off +
wiring) against the device's own at ss_hot for its finger length, stopping over 1.95 (make layout
in the whole runs of 16a74f3 and 0ed4dcb; be504ee is the drawing before 16a74f3, with 5 um fingers
and met1 along every strip):

| device, wiring (fF), strips (ohm), drawn R_on·C_off over the device's own at ss_hot | M_TS | M_RS1 | M_RS2 | M_TH1 | M_TH2 | M_RH |
|---|---|---|---|---|---|---|
| be504ee | 40.5, 1.62, 2.57 | 62.7, 1.05, 2.57 | 49.3, 1.33, 2.57 | 22.5, 2.88, 2.57 | 13.8, 4.72, 2.59 | 11.4, 5.62, 2.58 |
| 16a74f3 | 17.1, 2.07, 1.86 | 26.6, 1.34, 1.86 | 20.9, 1.70, 1.86 | 9.5, 3.71, 1.86 | 5.9, 6.13, 1.88 | 4.8, 7.33, 1.85 |
| 54a0769, regraded | 17.6, 2.02, 1.86 | 24.8, 1.79, 1.83 | 24.8, 1.79, 1.83 | 12.0, 4.35, 1.87 | 5.8, 6.13, 1.87 | 4.8, 7.33, 1.85 |

The budget of 1.5 times the device's own is not met: the li of neighbouring strips alone gives
about 0.37 of the device's C_off, and the licons 0.14 of its R_on (doc/layout.md, doc/records.md).

The driver (108 x 19 um) and the ladder (63 x 31 um):

![sw_driver](doc/sw_driver_layout.png)

![sw_bias](doc/sw_bias_layout.png)

The driver's RC replicas track the arms' gate resistors only: each replica's res_high_po is drawn
as the arm's gate resistor, but its MIM does not track the gate oxide, so each MIM is 1.6 times its
arm's gate capacitance at ff with cap low. The ladder's seven top and two bottom units are placed
with their centroids at the centre of the row, between two dummies.

The pair:

```
             P half: sw_core's arms, blocks and feeds, every net suffixed _p
  TXP o--||--txi_p--[ M_TS ]--anti_p--||--o ANTP
             TX shunt      anti_p--[ M_RS1 ] rxm_p [ M_RS2 ]--rxi_p--||--o RXP
                                                              RX shunt
  ------ axis: G_TXS G_RXS G_TXH G_RXH, VRF, VDNW, VSS, each at equal length to both halves ------
  TXN o--||--txi_n--[ M_TS ]--anti_n--||--o ANTN
             TX shunt      anti_n--[ M_RS1 ] rxm_n [ M_RS2 ]--rxi_n--||--o RXN
                                                              RX shunt
             N half: the P half's mirror image, every net suffixed _n
  sw_driver (one): MODE, EN --> the four gate lines, each driving the arms of both halves
                   (output inverters 4 over 2 um)
  sw_bias (one):   VRF and VDNW for both halves
```

| pin | meaning |
|---|---|
| TXP, TXN, ANTP, ANTN, RXP, RXN | RF, 50 ohm each, DC-blocked inside; each pair 100 ohm differential |
| MODE, EN, VDD, VSS | as the single-ended switch; one decode drives both halves |

sw_core_diff places both halves' arms, blocks and feeds directly, every net named with its half's
suffix (txi_p, b_ts_n), so that the drawn pair extracts by name, and each device draws its own
mismatch. layout/sw_core_diff.py draws sw_core and its mirror image as one flat cell
(doc/layout_diff.md).

![sw_core_diff](doc/sw_core_diff_layout.png)

## Results

The stacks have since been regraded (commit 54a0769; doc/records.md, "The stacks regraded"), and
the table below is not yet remade from a whole passing run of the regraded drawing. In the whole
run of a229cde (2026-12-25, 42 min 9 s, 257 CPU-minutes) serwell ended SIGNOFF PASS and
serwell_diff SIGNOFF FAIL, one shorted sweep of the pair at ss_hot not settling. Its worst figures:
TX loss 1.652 dB (pair 1.657), RX loss 2.131 dB (pair 2.150), TX-mode isolation 31.33 dB, RX-mode
isolation 26.84 dB, RX-mode ANT reflection -9.99 dB, all at ss_hot; forward bias of any body
junction at 14 dBm 0.197 V (M_TH1, ss_hot; pair 0.042 V), against the project row's 0.25 V; rated
power 20.22 dBm (ss_hot; pair 23.56 dBm), against the project row's 19.5 dBm; P1dB over the
shorted netlist at least 8.87 dB (ss_cold). Everything below this paragraph is the run of 16a74f3,
before the regrade.

The whole sign-off, `.ci/run` on a clean clone of commit 16a74f3 with an empty HOME, ran on
2026-12-25 and took 26 min 10 s and 159 CPU-minutes (user time) on 8 cores, with serwell and
serwell_diff side by side at four cores each and no run sharing a core. All six configurations
ended SIGNOFF PASS, and all eight faults were caught. The figures below are from that run (its
folders, build/runs/*_16a74f3, are not committed). Every figure rests on drawn leaves: the core or
the pair from the project's own extraction, the driver and the ladder from Magic's. Band figures
are the worst point of 3.1 to 4.8 GHz.

That run signs off the redrawn switch device (doc/layout.md): fingers of 2.5 um, met1 on half of
each strip, the straps beyond the diffusion and over the rings, and each device's strips (li, licon,
mcon, met1, via1) counted into its nrd and nrs. Each device's wiring across drain and source fell to
0.56 of its own C_off, from 1.2 to 1.4, and its drawn R_on·C_off to 1.85 to 1.88 times the device's
own at ss_hot, from 2.57 with the old drawing's strips counted; the budget of 1.5 was not reached in
four drawings (doc/records.md, "The drawn switch device's R_on·C_off"). Against the run of a22232b,
at ss_hot: both isolations rose by about 2 to 2.5 dB (TX mode 30.3 to 32.8 dB, RX mode 25.1 to
26.9 dB), both losses rose (TX 1.44 to 1.67 dB, RX 1.99 to 2.32 dB), about half of it the strips now
counted and half the shorter finger's higher R_on·W, the ANT reflection in RX mode went from -9.9 to
-9.6 dB, and P1dB fell by 0.4 dB at tt and 1.2 dB at ss_hot, as the stacks' off-state share moved
onto their outer devices (0.51 to 0.57). Every row of the specification is still met.

| row (limit) | switch, tt | switch, worst | pair, tt | pair, worst |
|---|---|---|---|---|
| TX-to-ANT insertion loss (<= 2.0 dB) | 1.37 dB | 1.67 dB, ss_hot | 1.38 dB | 1.68 dB, ss_hot |
| ANT-to-RX insertion loss (<= 2.5 dB) | 1.88 dB | 2.32 dB, ss_hot | 1.90 dB | 2.34 dB, ss_hot |
| TX-to-RX isolation, TX mode (>= 25 dB) | 34.3 dB | 32.8 dB, ss_hot | 34.4 dB | 32.8 dB, ss_hot |
| ANT reflection, TX mode (<= -9 dB) | -11.0 dB | -10.8 dB, ss_hot | -11.0 dB | -10.8 dB, ss_hot |
| TX-mode input P1dB at 4 GHz (>= 14 dBm; pair: total of two antiphase sources) | 22.39 dBm, 22.36 to 22.41 in 30 samples | 20.24 dBm, ss_hot | 25.18 dBm | 22.94 dBm, ss_hot |
| P1dB over the shorted netlist (>= 3 dB) | 8.57 dB | 8.01 dB, ss_cold | 8.46 dB | 8.08 dB, ss_cold |
| supply current of VDD, EN and MODE, tt at 1.62/1.98 V and -40/85 C (<= 40 uA) | 18.1 to 24.1 uA | 24.1 uA, 1.98 V, -40 C | 18.1 to 24.1 uA | 24.1 uA, 1.98 V, -40 C |
| route TX, level at ANT after a MODE edge (>= -2.0 dB) | -1.33 dB | -1.60 dB, ss_hot | -1.33 dB | -1.60 dB, ss_hot |
| route RX, level at RX after a MODE edge (>= -2.5 dB) | -1.82 dB | -2.25 dB, ss_hot | -1.84 dB | -2.26 dB, ss_hot |
| drawn core or pair alone, TX loss (<= 2.0 dB) | 1.36 dB | 1.66 dB, ss_hot | 1.38 dB | 1.68 dB, ss_hot |
| model against transistors, 4 GHz (<= 0.3 dB) | 0.0029 dB | 0.0040 dB, ff_hot | 0.015 dB | 0.017 dB, ff_hot |
| stretch: P1dB (>= 16 dBm) | 22.39 dBm | 20.24 dBm, ss_hot | 25.18 dBm | 22.94 dBm, ss_hot |
| stretch: switching time to 90 % (<= 20 ns) | 9.1 ns | 14.4 ns, ss_cold | 10.7 ns | 17.0 ns, ss_cold |
| project: TX-to-RX isolation, RX mode (>= 25 dB) | 28.3 dB | 26.9 dB, ss_hot | 28.3 dB | 26.9 dB, ss_hot |
| project: ANT reflection, RX mode (<= -9 dB) | -10.1 dB | -9.6 dB, ss_hot | -10.1 dB | -9.7 dB, ss_hot |
| project: EN open, decode outputs off the isolate state (0 of 12) | 0 | 0, every corner | 0 | 0, every corner |
| project: EN pull-down's current with EN high, tt (<= 2 uA) | 0.54 to 1.48 uA | 1.48 uA, 1.98 V, -40 C | 0.54 to 1.48 uA | 1.48 uA, 1.98 V, -40 C |
| project: isolate mode, TX-to-ANT isolation (>= 15 dB) | 21.4 dB | 19.6 dB, ss_hot | 21.4 dB | 19.6 dB, ss_hot |
| project: isolate mode, ANT-to-RX isolation (>= 20 dB) | 28.0 dB | 26.2 dB, ss_hot | 28.0 dB | 26.2 dB, ss_hot |
| project: isolate mode, TX-to-RX isolation (>= 40 dB) | 54.5 dB | 50.8 dB, ss_hot | 54.4 dB | 50.8 dB, ss_hot |
| project: isolate mode, TX and RX reflection (<= -6 and -5 dB) | -11.7 and -9.7 dB | -10.8 and -8.8 dB, ff_hot_hv | -11.7 and -9.7 dB | -10.8 and -8.7 dB, ff_hot_hv |
| project: isolate mode, ANT reflection (>= -1 dB) | -0.50 dB | -0.52 dB, ff_hot | -0.51 dB | -0.53 dB, ff_hot |

The pair's balance, over 30 mismatch samples at tt (project rows, targets 0.2 dB, 2 degrees and
-30 dB): amplitude difference of the halves at most 0.0050 dB (TX path) and 0.0046 dB (RX path),
phase at most 0.082 and 0.075 degrees, and mode conversion Sdc21 and Scd21 at most -64.3 and
-65.7 dB. The run of a22232b read at most 0.059 and 0.054 degrees and -66.9 and -68.1 dB, and the
run of 6d9708c 0.008 and 0.010 degrees and -72.7 and -70.6 dB. We have not traced which of the
samples' draws moved them. The pair's loss reads 0.01 to 0.04 dB above a half's: in differential mode VRF and VDNW
are virtual grounds, so each half's feeds stand straight across its nodes (doc/layout_diff.md). Its
P1dB at ss_hot is 2.7 dB above a half's, 0.3 dB short of the ideal 3 dB, as the two halves'
rectified currents add on the shared VRF. The pair's drawn area is 63,776 um² against the project's
goal of 65,000 um².

P1dB is printed only from a settled pair of 0.25 dB steps that straddle the 1 dB fall. The staircase
runs up to its first 1 dB fall, then each step near the fall is held until the means of txi, txb and
the outer bodies move less than 2 mV between two windows of half the corner's bias time constant
(measured in the deck: 0.50 us at ff to 0.78 us at ss_hot for a half, 0.95 to 1.47 us for the pair,
whose twelve DC blocks charge from one ladder). The staircase climbs in steps of 2, 1 and then
0.5 dB, and its crossing reads 0.2 to 0.7 dB high (p1db_staircase_dbm); the held steps start 0.4 dB
under it for a half and 0.6 dB for the pair. Each held step starts from a preset bias: VRF is held
where the slope of its holding current puts its settled value, then let go, and the step is judged
settled as before (doc/records.md, "The sign-off's cost"). In make test a constant-power run at the
printed P1dB at tt drops 0.991 dB from small signal for a half (5 us) and 0.981 dB for the pair
(8 us), run at 22.39 and 25.18 dBm with signoff sim on the drawing of 16a74f3. At ngspice's tighter reltol of 1e-4 the same holds dropped 1.03 to 1.08 dB at every corner
on the drawing of 6d9708c (doc/p1db_hold.md; not rerun on this drawing), and sweeps at 1e-4 on this
drawing (make p1db-converged) read P1dB 0.15 to 0.21 dB lower at tt and ss_hot; the datasheet quotes
them beside the sign-off's. At 14 dBm on the drawing of 6d9708c the outer off devices' body shares
were 0.85 to 0.90 and their stack splits 0.50 to 0.52, in a half and in the pair; on this drawing
the small-signal splits are 0.57 (M_TH1) and 0.57 (M_RS1) at ss_hot (doc/records.md).

The compression curves (doc/records.md, make records-transistors on the drawing of 16a74f3) show
where the kit's models stop being valid. Their range for nfet_01v8 is 1.95 V across any two
terminals and 0.3 V of forward body bias. The outer TX shunt device's drain-source peak passes
1.95 V at 19.0 dBm at tt and 18.4 dBm at ss_hot, and its body passes 0.3 V of forward bias from
15 dBm at tt and at 14 dBm at ss_hot (0.32 V). The P1dB figures above therefore lie outside that
range. At the specification's 14 dBm every device's voltages stay inside it (0.93 to 0.98 V across
the outer shunt device), but at ss_hot the outer shunt body's forward bias is 0.02 V past the
model's 0.3 V (0.25 V at tt; 0.24 V at ss_hot on the drawing before this one): the stacks' share
moved onto their outer devices with the redrawn device, and regrading them is left open.

Each RF node carries 115 to 148 fF to ground on the extracted core (c_txi_ff, c_anti_ff, c_rxi_ff),
under the 150 fF budget; rxi is the nearest, at ss_hot in RX mode. The extraction is capacitance
only, and each switch device's strips are added to it: 2.07 ohm across M_TS and 3.03 ohm across the
RX stack, of which the licons, at the tech file's 185 ohm a cut, are 1.46 and 2.13 ohm. The kit's
own rsh·nrd already gives each side of a device about 130 ohm·um through the diffusion the cells
count, so part of the licons may be counted twice and the loss rows may err high, by up to about
0.12 dB (TX) and 0.17 dB (RX): the licons' share of what counting the strips added to the old
drawing (doc/records.md). The rest of each series path, wide stacked metal, adds 0.015 and 0.018 ohm, which
the netlist leaves out.

Most of the run's CPU time goes to compression: in the run of 6d9708c the 35 p1db sweeps and five
body_float runs of the switch and the five dp1db sweeps and five dbody_float runs of the pair took
119 of its 155 CPU-minutes, and the two holds 9 more. The longest single run, dbody_float at
ss_cold, took 10.2 minutes, one run a core; doc/records.md ("The sign-off's cost") gives each run's
time, alone and in make test.

## Sign-off

The project's sign-off is the machine's `signoff` command, a tool this project needs and does not
contain. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
everything that failed stands on signoff/pending, the list of every figure not met and every part not
built yet, which `make test` prints. `.ci/run` installs what the project uses (scikit-rf, gdstk and
matplotlib from PyPI) and calls `make test-model`, `make test-scripts` and `make test`.

There are six configurations. signoff/serwell.toml (kind models) holds every row of the
specification on the whole switch, with every leaf drawn: sw_core from the project's extraction, the
driver and the ladder from Magic's.
signoff/sw_core.toml (kind analog) holds the drawn core: DRC in the kit's KLayout deck and Magic's
full rules, LVS against cells/sw_core.spice, and one row on the core alone. signoff/serwell_diff.toml
and signoff/sw_core_diff.toml do the same for the pair, with the drawn pair sw_core_diff as the
listed leaf, and add the project's balance rows at 30 mismatch samples. All four include their locked
limits files. signoff/sw_driver.toml and signoff/sw_bias.toml (kind analog) hold the drawn driver and
ladder, each with DRC, LVS and one project row in its own limits file (the driver's gate settling
after a MODE edge at every corner, the ladder's VRF/VDD at every corner and over 30 samples), which
is the project's and not in the lock.

The extraction signed off is the project's own. layout/extract.py takes Magic's netlist of the GDS,
merges each device's fingers into one nf instance and removes the well capacitors, since every deck
places the kit's well diodes at the drawn wells (benches/wells.inc and the include that the layout
script writes). Extraction is capacitance only. Each switch device's drain and source strips (li,
licon, mcon, met1 and the strap's via1) are counted from the drawing and added to that device's nrd
and nrs, over the kit's sheet resistance for them; the rest of each RF path is wide stacked metal,
whose resistance the layout script prints from the drawn squares (doc/layout.md).

Nine planted faults, each a patch that signoff applies to a copy, show that the checks catch a
designer's slip:

| fault | slip | caught by |
|---|---|---|
| tests/faults/ladder_top_one_unit.patch | the ladder's first top unit drawn to VRF, one unit above VRF for seven | supply current (idd, serwell.toml) |
| tests/faults/ladder_ends_drawn_swapped.patch | the ladder's VDD and VSS ends swapped in the drawing, which puts VRF at 7/9 of the supply | TX loss (il_tx, serwell.toml) and LVS (sw_bias.toml) |
| tests/faults/replica_mims_swapped.patch | the driver's two replica MIMs drawn at each other's size | LVS (sw_driver.toml) |
| tests/faults/layout_slip.patch | the resistors' rpm implant left out | LVS (sw_core.toml), while both DRC decks pass |
| tests/faults/strips_full_met1.patch | M_RS1's anti-side strips keep their met1 along the whole finger, which LVS and DRC pass | layout/extract.py's budget on each device's drawn R_on·C_off, 2.17 against 1.95 (a command of sw_core.toml's faults) |
| tests/faults/pair_pins_crossed.patch | the pair wired into serwell_diff with the N half's TX and RX pins swapped, which no layout check sees | differential TX loss (il_tx, serwell_diff.toml) |
| tests/faults/pair_pins_swapped.patch | the mirror copy drawn with its TXN and RXN labels swapped | LVS (sw_core_diff.toml) |
| tests/faults/shunt_devices_swapped.patch | the TX shunt's two devices drawn swapped, the wide one next to the bypass, with the schematic following, so that DRC and LVS pass | M_TH1's share of the TX shunt's swing (share_th1, sw_core.toml), 0.77 to 0.78 against at most 0.53 |

Serwell has no synthesised logic, so it has no logic fault and no OpenROAD flow. The driver's decode
is a few NAND2 gates and inverters at transistor level, and the decode bench checks it against
cells/sw_driver.v at every corner. Serwell has no feedback amplifier and no self-biased block, so it
has no stability or start-up row.

## Model

model/serwell_model.py is the switch as a small network of the on devices' R_on, the off devices'
C_off, each node's capacitance to ground, the DC blocks and the bypasses, in TX and RX mode. It gives
loss, isolation and return loss over frequency, and a P1dB estimate from the gate and junction limits
of the outer off devices. The model bench fits it at each corner to the circuit that the S-parameter
rows judge and compares its losses at 4 GHz with the transistors' (doc/model.md). For the pair it
fits each half on its own half of the drawn pair, with the other half's pins in 50 ohm, sets the two
side by side and takes their differential loss through scikit-rf's se2gmm (dmodel). `make
test-model` runs its tests on the cases in tests/cases/.

| command | what it does |
|---|---|
| `make` | the layouts, their extraction and every bench once at tt (no mismatch samples) |
| `make test` | the benches that no row reads, the pending list, then `signoff run` on all six configurations, never more ngspice at once than cores |
| `make layout` | build/layout: the GDS of the core, the pair, the driver and the ladder, and the wells include and the extracted netlist of the core and the pair |
| `make test-model` | the model's tests (also run by `.ci/run`) |
| `make test-scripts` | the tests of the record scripts, the pair's post script and the datasheet generator (also run by `.ci/run`) |
| `make hold` | the constant-power check of P1dB at tt and ss_hot, switch and pair (doc/p1db_hold.md), outside CI |
| `make hold-converged` | the same check at reltol 1e-4, every corner, switch and pair, at the P1dB of the last whole runs, outside CI |
| `make sparams` | Touchstone files of the TX, RX and isolate modes at every corner, switch (.s3p) and pair (.s6p), build/sparams/ |
| `make records` | the model's sweeps (records/model_sweep.csv) and the transistors' compression curves at tt and ss_hot (records/compression_*.csv), outside CI (doc/records.md) |
| `make datasheet` | doc/datasheet.md and its curves, from the last whole run and the records |
| `make plot` | doc/sw_core_layout.png, doc/sw_core_diff_layout.png, doc/sw_driver_layout.png, doc/sw_bias_layout.png and doc/switch_device.png (one switch device close up), with KLayout's Python module ($PYTHON_EXE) |

## Repository

- `cells/` holds one block a file in hand-written SPICE: the arms sw_tx_series, sw_rx_series,
  sw_tx_shunt, sw_rx_shunt, their parent sw_core, the pair sw_core_diff, sw_driver (with
  sw_driver.v), sw_bias and the top levels serwell and serwell_diff.
- `layout/` holds sw_core.py (the core and its switch device) and sw_core_diff.py (gdstk),
  extract.py (the extraction signed off, of either, with each device's strips and drawn R_on·C_off)
  and plot.py.
- `model/` holds serwell_model.py, the switch model.
- `benches/` holds plain ngspice decks: sparam_tx, sparam_rx, core (with sparam.py), p1db and
  body_float (compress_net.inc, compress_sweep.inc), p1db_hold (compress_hold.inc), idd
  (idd_measure.inc), switching (switching_measure.inc, switching.py), decode, device, the model
  bench (model.py, model_net.inc), and the record benches sparam_modes (sparam_modes.inc,
  touchstone.py) and compress_curve (compress_curve.py). The pair's decks share those includes:
  dsparam_tx, dsparam_rx, core_diff and dbalance (dsparam_net.inc, dsparam.py), dp1db, dbody_float
  and dp1db_hold (compress_net_diff.inc), didd, dswitching, dsparam_modes and the model bench's
  pair mode.
- `signoff/` holds the six configurations, their limits files (four locked, two the project's) and the pending list.
- `records/` holds results and configurations of runs outside CI (corner crossings, model sweeps,
  compression curves).
- `tests/` holds the tests of the model (test_model.py), of the record scripts (test_records.py), of
  the pair's mixed-mode post script (test_dsparam.py) and of the datasheet generator
  (test_datasheet.py), their inputs in cases/, and the planted faults in faults/.
- `doc/` holds datasheet.md and its curves (written by scripts/datasheet.py from datasheet.md.in),
  design_review.rst (the review table), model.md, records.md, layout.md, layout_diff.md,
  crossings.md, p1db_hold.md, switching_states.md and failures/ (one short note for each design
  failure).
- `scripts/` holds datasheet.py and well_diodes.py, which writes the kit's well diodes with rs = 0
  at build time (doc/failures/05_well_diode_rs.md).

## Open

Every part of the specification is built, every leaf is drawn, and signoff/pending is empty. Of the
design review's findings, E1 (the drawn switch device's R_on·C_off), E2 (the pair's feeds) and E4
(the whole macro) are not yet covered. The isolate mode of the S-parameter post script
(benches/sparam.py, isolate) has no tests of its own yet. Drawing the driver moved the switch's switching
time at ss_cold by 0.63 ns, over the 0.5 ns budgeted for it, and still under the 20 ns limit.
