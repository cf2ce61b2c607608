# The drawn switch core

sw_core is drawn as one flat cell of 227.10 x 140.60 um, 31,930 um² against the project goal of
60,000 um². Every figure in this note comes from the runs listed at the end, on 2026-12-25, of the
drawing of commit 54a0769, which regraded the stacks, unless it names an earlier drawing.

![sw_core](sw_core_layout.png)

## What is drawn

The three DC blocks (four 30 x 30 um cap_mim_m3_1 units each) sit on the top row, TX on the left,
ANT in the middle and RX on the right. Their bottom plates are the RF nodes txi, anti and rxi, so
the series devices stand in the gaps between them and reach each plate directly. M_TS stands between
the TX and ANT blocks, and the RX stack between the ANT and RX blocks. The two bypasses (three units
each, bottom plate on VSS) sit at the bottom corners, with the TX shunt stack above the left one and
M_RH above the right one. The DC nets VRF, VDNW and VSS run as three met2 tracks between the rows.

Each device is a row of fingers with 0.29 um drain and source strips: 2.5 um long in M_TS, M_TH2
and M_RH, 4 um in the RX stack and 5 um in M_TH1. A longer finger draws less p-well for each um of
width, since the rings, the gate bar and the gaps round them are the same for every finger length,
so an off body follows its drain and source more closely; it also adds li beyond the met1 to each
strip (below). Every strip carries
licons and li along its whole length, and met1 with its mcons along the half next to its own strap
only, so that no two strips of opposite nets face each other in met1. The two straps, met1 to met4
stacked 0.8 um wide, lie beyond the diffusion at its two ends, 0.4 um from it: strap a below the
fingers and strap b above the gate bar, which is li over the poly bar and leaves through one mcon
past the last strip. Neither strap lies over the other net's strips. The p-tap ring and the n-well
ring enclose the diffusion and the gate bar alone, and the straps lie over the rings, so the p-well
holds no strap. The straps leave the device
along their whole length, so the RF current crosses the short side of the metal.

![one switch device, M_RH](switch_device.png)

M_RH (20 fingers) above, with strap a at the bottom, the gate bar and strap b at the top, the met1
halves alternating along the strips, and its gate, body and well leaving to the left. Every device has its own deep n-well, with a p-tap ring on its body net and an
n-well ring with an n-tap on its deep n-well net. The ring lies 1.05 um inside the deep n-well
edge and 0.42 um outside. Each device's gate, body and well leave on met1 to its own gate, body
and well resistors, drawn right beside it so that those high-impedance nets stay short.

The two stacks are mirror images about their mid node. M_RS1 and M_RS2 mirror each other about a
vertical line through rxm, and M_TH1 and M_TH2 about a horizontal line through txm, each with the
outer set of strips on the mid node and its resistors mirrored too. This puts the outer strips of
M_RS2 and M_TH2 on their drains, so the cells give those two devices ad and pd of the outer set.

| device | fingers | net of the outer strips | p-well area, perimeter (um², um) | deep n-well area, perimeter (um², um) |
|---|---|---|---|---|
| M_TS | 74 of 2.5 um | anti (source) | 173.29, 80.16 | 261.87, 88.56 |
| M_RS1 | 70 of 4 um | rxm (source) | 214.70, 79.64 | 302.73, 88.04 |
| M_RS2 | 70 of 4 um | rxm (drain) | 214.70, 79.64 | 302.73, 88.04 |
| M_TH1 | 28 of 5 um | txm (source) | 110.78, 44.68 | 162.11, 53.08 |
| M_TH2 | 24 of 2.5 um | txm (drain) | 64.83, 36.16 | 107.21, 44.56 |
| M_RH | 20 of 2.5 um | rxb (source) | 56.15, 32.64 | 94.83, 41.04 |

M_TH1's p-well is 0.79 um² for each um of width, against 1.00 at 100 um in 2.5 um fingers (the
drawing of 16a74f3), and the RX stack's 0.77, against 0.91 and 0.93.

The fingers are half as long as before, so each device is about twice as long; with the straps over
the rings its p-well is 1.3 times the area of the drawing of be504ee (twice, in the first drawing of
this finger, cf3b878, whose rings enclosed the straps). The top row was raised by 15.5 um for the RX
stack's column; the series devices' resistor bars hang below them, and the drain-source bars of
M_TS and of the RX stack climb on met1 from their lower heads to the plates' edge. The two shunt
arms reach their DC blocks' plates through risers of met3 and met4 alone, 6 um wide for M_TH1 and
4 um for M_RH, which keep txi and rxi under 150 fF to ground at every corner (130.5 and 144.4 fF at
most on the regraded drawing, 126.7 and 148.3 fF on that of 16a74f3, and 134.5 and 157.7 fF with
full-width met2 to met4 risers in cf3b878).

The 29 res_high_po bars are straight, 0.35 um wide, drawn as the kit's own cell draws them (poly,
poly.res over the body, rpm, psdm, npc, a 2 um licon slot, li, mcon and met1 at each head).

## Resistance of the RF paths and of the strips

Extraction is capacitance only, so `layout/sw_core.py` adds up the metal and vias of each RF path
from its drawn squares and cut counts, with the nominal sheet and cut resistances of Magic's tech
file (`sky130A/libs.tech/magic/sky130A.tech`, extract style ngspice). Where a strap gathers current
along its length it counts a third of its squares. Each device's strips count as drawn: the
channel feeds each strip evenly along its length, two fingers' worth inside and one at an edge; the
li beyond the met1 carries what the strip gathers there (r·l³/3L² for l of li on a finger of L), the
met1 what it has gathered up to each point, and the licons (185 ohm each, 7 a strip), mcons (3 a
strip) and via1 of the strap share the whole current. The strips of one side are in parallel with
their currents fixed, so they count Σi²/(Σi)² of one strip.

| path | strips (ohm) | of which licon, li, mcon, met1, via1 | metal (ohm) | vias (ohm) |
|---|---|---|---|---|
| txi to anti through M_TS | 2.017 | 1.419, 0.359, 0.166, 0.029, 0.044 | 0.005 | 0.010 |
| anti to rxi through M_RS1 and M_RS2 | 3.587 | 1.908, 1.290, 0.211, 0.085, 0.093 | 0.011 | 0.013 |
| txi through the TX shunt stack and bypass to VSS | 10.480 | 6.167, 3.124, 0.723, 0.214, 0.252 | 0.242 | 0.106 |
| rxi through M_RH and its bypass to VSS | 7.328 | 5.154, 1.303, 0.605, 0.106, 0.161 | 0.352 | 0.108 |

layout/extract.py adds each device's strips to that device in the netlist signed off (see below),
so every loss, isolation and reflection row sees them. The wiring outside the devices, under
0.5 ohm on each path, is left out of the netlist; against M_TS's 10.6 ohm of on-resistance at
ss_hot its 0.015 ohm is 0.1 %. The RX stack's 4 um fingers carry 1.29 ohm of li against 0.54 at
2.5 um, which the wider M_RS2 more than repays (doc/loss_budget.md).

## The drawn R_on·C_off

For each switch device, layout/extract.py reads the wiring capacitance between its drain and source
nets back from Magic's netlist and prints (R_on + strips)·(C_off + wiring) against the device's own
R_on·C_off at ss_hot, for its own finger length (benches/device.sp with four fingers: 1957.5
ohm·um and 0.1690 fF/um at 2.5 um, 1857.8 and 0.2023 at 4 um, 1828.3 and 0.2150 at 5 um). It stops
if any device is over 1.95, or of a finger length the bench does not measure; the planted fault
below is caught that way.

| device | W (um) | wiring (fF) | C_off (fF) | strips (ohm) | R_on (ohm) | ratio |
|---|---|---|---|---|---|---|
| M_TS | 185 | 17.6 | 31.3 | 2.02 | 10.58 | 1.86 |
| M_RS1 | 280 | 24.8 | 56.6 | 1.79 | 6.63 | 1.83 |
| M_RS2 | 280 | 24.8 | 56.6 | 1.79 | 6.63 | 1.83 |
| M_TH1 | 140 | 12.0 | 30.1 | 4.35 | 13.06 | 1.87 |
| M_TH2 | 60 | 5.8 | 10.1 | 6.13 | 32.62 | 1.87 |
| M_RH | 50 | 4.8 | 8.4 | 7.33 | 39.15 | 1.85 |

The drawing of 16a74f3, before the regrade, read 1.86 to 1.88 with every device in 2.5 um fingers
(M_TS 180, M_RS1 280, M_RS2 220, M_TH1 100 um).

The drawing before this one (commit be504ee: 5 um fingers, met1 along every strip, straps over the
fingers) read, against its own device at 5 um fingers:

| device | wiring (fF) | strips (ohm) | ratio |
|---|---|---|---|
| M_TS | 40.5 | 1.62 | 2.57 |
| M_RS1 | 62.7 | 1.05 | 2.57 |
| M_RS2 | 49.3 | 1.33 | 2.57 |
| M_TH1 | 22.5 | 2.88 | 2.57 |
| M_TH2 | 13.8 | 4.72 | 2.59 |
| M_RH | 11.4 | 5.62 | 2.58 |

The budget of 1.5 is not met. Of what remains, the li of neighbouring strips gives 0.062 fF per um
of each finger, about 0.37 of C_off, and the licons 0.14 of R_on; three more drawings, recorded in
doc/records.md ("The drawn switch device's R_on·C_off"), came no lower than 1.84.

## Wells

Magic gives each well as a linear capacitor, and the kit gives diodes. We keep one model, the kit's.
`extract.py` removes Magic's p-well to deep n-well and deep n-well to substrate capacitors, and
`build/layout/sw_core_wells.spice`, which the layout script writes and every bench includes,
supplies the kit's diodes at the same wells instead. At their bias (body at 0 V, deep n-well at
1.8 V) the kit gives about two and a half times Magic's p-well capacitance and 1.5 to 1.9 times its
deep n-well capacitance. The two models differ in kind. For the p-well the kit's area term alone is
1.7 times Magic's whole capacitor and its sidewall adds 40 to 50 % more, while for the deep n-well
the kit's area term is a quarter of Magic's and its sidewall (about 0.6 fF/um at 1.8 V) carries most
of the total, which is why the small wells differ most. We read the two terms apart by rerunning the
deck below with every perimeter set to 0.001 um. Magic's figures are the capacitors that extract.py
removed, so they also hold the little metal of each deep n-well's wire to its resistor.

| device | p-well, Magic (fF) | p-well, kit at 1.8 V (fF) | deep n-well, Magic (fF) | deep n-well, kit at 1.8 V (fF) |
|---|---|---|---|---|
| M_TS | 23.70 | 60.92 | 38.03 | 62.39 |
| M_RS1 | 35.50 | 90.86 | 55.71 | 88.44 |
| M_RS2 | 28.52 | 72.90 | 45.40 | 72.81 |
| M_TH1 | 14.27 | 36.97 | 23.89 | 41.54 |
| M_TH2 | 9.61 | 24.99 | 17.15 | 31.12 |
| M_RH | 8.37 | 21.99 | 15.13 | 28.52 |

The kit's values come from an ngspice AC run at 1 MHz of the generated include at tt, each deep
n-well driven at 1.8 V with an AC source and each body held at 0 V.

```
* Kit's well diodes at the drawn wells: body 0 V, deep n-well 1.8 V, 1 MHz
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include build/models/serwell_wells.spice
.include build/layout/sw_core_wells.spice
Vbts b_ts 0 0
Vwts w_ts 0 dc 1.8 ac 1
* (the same two sources for rs1, rs2, th1, th2 and rh)
X1 b_ts w_ts b_rs1 w_rs1 b_rs2 w_rs2 b_th1 w_th1 b_th2 w_th2 b_rh w_rh 0 sw_core_wells
.control
ac lin 1 1meg 1meg
foreach k ts rs1 rs2 th1 th2 rh
  let cpw = abs(imag(i(vb$k)))/(2*pi*1e6)*1e15
  let cps = abs(imag(i(vw$k)))/(2*pi*1e6)*1e15 - cpw
  echo $k pw2dn_fF $&cpw ps2dn_fF $&cps
end
.endc
.end
```

## The extraction signed off

`extract.py` takes Magic's netlist with `signoff extract signoff/sw_core.toml sw_core -D extracted=
--to build/magic --out build/magic/log`. The empty entry takes the configuration's own `extracted`
key away, so signoff runs Magic instead of handing back the project's file. The script merges each
device's fingers into one instance with w the total, nf the number of fingers, and ad, as, pd and ps
summed over the fingers' drains and sources, and it stops if a device's fingers differ from the
schematic's nf. Magic's perimeters take in the gate edge, as the kit's nfet_01v8 (permod = 1) takes
them, and as the cells now give them (see doc/failures/06_gate_edge_perimeter.md). The nrd and nrs
follow the cells' rule, the strip length over the whole width, with the strip length read back from
the merged area and perimeter, and each adds its side's strips: their ohms over the kit's sheet
resistance for nfet_01v8, which the continuous models set to swx_nrds = 89.1·nf/w + 443.5 ohm/sq
(479 ohm/sq at 2.5 um fingers) and which extract.py reads from
`combined/continuous/models_fet.spice`. The side with more strip area is the outer set. It then
removes the twelve well capacitors and keeps every other one, 2052.4 fF of Magic's 2367.7 fF (make
layout in the CI run of commit 16a74f3). The file's first line names the GDS it came from, with
that file's checksum.

The wiring across each device is in the table above. Each RF node has 64 to 72 fF to VSS, most of
it its DC block's bottom plate.

## Sign-off

`signoff run signoff/sw_core.toml` ended SIGNOFF PASS.

- DRC is clean in the kit's KLayout deck and in Magic's full rules.
- LVS matched 40 devices and 10 ports (parallel MIM units merged).
- pex ran on the project's extraction with 2052 fF of wiring.
- The core row is met at all five corners, and the area goal is met.

On the schematic the same bench reads 0.41 to 0.45 dB less; the strips, which the schematic does
not carry, are most of the difference. The extracted column is the whole sign-off on a clean clone
of commit 16a74f3; the schematic column is `signoff sim signoff/sw_core.toml core --schematic` on
the same circuit, both on 2026-12-25. The extracted column of be504ee, before the strips were
counted, read 1.157 to 1.427 dB.

| corner | core.il_tx_db, extracted (dB) | the schematic (dB) |
|---|---|---|
| tt | 1.358 | 0.923 |
| ss_cold | 1.435 | 0.990 |
| ss_hot | 1.660 | 1.214 |
| ff_hot | 1.481 | 1.062 |
| ff_hot_hv | 1.313 | 0.899 |

The planted fault `tests/faults/layout_slip.patch` leaves the rpm implant out of every resistor.
Applied to a copy, with the GDS rebuilt, both DRC decks still passed and LVS failed with
29 res_generic_po in the layout against 29 res_high_po in the schematic. The clean copy passed.

The planted fault `tests/faults/strips_full_met1.patch` leaves the met1 of M_RS1's anti-side strips
along the whole finger. LVS and DRC pass; the wiring across M_RS1 reads 39.0 fF instead of 26.6 and
its drawn ratio 2.17, and layout/extract.py stops over its budget of 1.95, which the faults check
(a command run in the copy) reads as the catch.

## Loss budget at ss_hot

Each path's loss at ss_hot, split term by term on the extracted core, at the two band edges. The
budget takes the model bench's network (every device, DC block and node load as a resistor in
parallel with a capacitor, fitted to the extracted switch's admittances at 4 GHz) and splits the
loss into two parts that add up exactly. The mismatch loss, −10·log(1 − |S11|²) at the driven port,
is shared among the rows by the part of S11 that each row removes when made ideal, projected on S11
and scaled to the whole (the rows' own reflections gather 0.83 to 0.84 of it before scaling). The
rest, the power entering over the power delivered, is shared by the power that each row's elements
dissipate, from the node voltages with 50 ohm at every port. "Made ideal alone" is the loss that
making that row ideal and nothing else takes away: an on device or its strips to 0 ohm, an off
device or a node's load open, a DC block or a bypass shorted, a feed removed. Those do not add up,
since the rows interact through the reflection: the DC blocks' series reactance and the nodes'
capacitance reflect in phase.

The strips are split from their device by their drawn ohms (the table under 'Resistance of the RF
paths and of the strips') over the model's R_on, and each feed from its node by the kit's
resistance at ss_hot, 5.66 kohm, over the node's fitted resistance. What is left of a node's conductance is the gate, body and well paths of
its devices, and its capacitance is its DC block's bottom plate, the wells and the wiring. An on
shunt device's row holds its strips. The terms sum to the model's own loss. Against the
transistors' S-parameters of the same netlist (the model bench's reference, whose worst points in
the band are the sparam_tx.il_db and sparam_rx.il_db rows at ss_hot) the sums are within 0.011 dB,
and against the core bench's TX-mode loss of the core alone within 0.020 dB, on the drawing before
the regrade and on the regraded one alike. The script fails when either is over 0.05 dB, or when a check below differs from
the model by over 0.02 dB.

`make loss-budget` writes the tables to doc/loss_budget.md, with the run that made them in its
first line, and the datasheet carries them. The regrade of the stacks (commit 54a0769; the budget
remade on it) moved these terms at 4.8 GHz, against the budget of the drawing of 9163c3f:

| path | term | 9163c3f (dB) | 54a0769 (dB) | change |
|---|---|---|---|---|
| TX | M_TS on, channel (180 to 185 um) | 0.943 | 0.917 | -0.026 |
| TX | TX shunt stack off, at txi (M_TH1 100 to 140 um) | 0.035 | 0.043 | +0.008 |
| TX | sum of the terms | 1.661 | 1.641 | -0.020 |
| TX | transistors' loss, worst point in the band | 1.671 | 1.652 | -0.019 |
| RX | M_RS1 on, channel (2.5 to 4 um fingers) | 0.592 | 0.565 | -0.027 |
| RX | M_RS1 on, strips (longer li beyond the met1) | 0.114 | 0.154 | +0.040 |
| RX | M_RS2 on, channel (220 to 280 um, 4 um fingers) | 0.718 | 0.541 | -0.177 |
| RX | M_RS2 on, strips | 0.138 | 0.147 | +0.009 |
| RX | rxm, the stack's mid node | 0.107 | 0.093 | -0.014 |
| RX | anti's node load | 0.206 | 0.188 | -0.018 |
| RX | sum of the terms | 2.313 | 2.123 | -0.190 |
| RX | transistors' loss, worst point in the band | 2.321 | 2.131 | -0.190 |

Every other term moved by less than 0.005 dB. The on series devices carry about two thirds of
each path's loss; then come the loads on the through nodes (their gate, body and well paths,
bottom plates and routing), the feeds (0.03 to 0.05 dB a node), the DC blocks (0.03 to 0.07 dB a
block) and the off arms. Widening both RX series devices by 10 % takes 0.12 dB off the RX path
and adds 0.015 dB to the TX path, through the off stack's capacitance at anti; widening M_TS by
10 % takes 0.09 dB off the TX path. The shunt devices move either path by 0.004 dB or less.

## Scripts and runs

`layout/sw_core.py` draws the core with gdstk and writes `build/layout/sw_core.gds` and the wells
include. `layout/extract.py` turns Magic's netlist of that GDS into the netlist that signoff
simulates, `build/layout/sw_core_extracted.spice`. `layout/plot.py` makes the picture above. These
runs, on 2026-12-25, gave the figures in this note.

| command | gives |
|---|---|
| `python3 layout/sw_core.py` | the GDS, the wells include, the strips file, the path and strip resistances and the area |
| `python3 layout/extract.py` | the signed-off netlist, the removed well capacitors and each device's drawn R_on·C_off |
| `signoff sim signoff/serwell.toml device --corner ss_hot --samples 0` | the device's own R_on·W and C_off |
| `signoff run signoff/sw_core.toml` | SIGNOFF PASS and the extracted core row |
| `signoff sim signoff/sw_core.toml core --corner C --schematic`, each corner | the schematic column |
| `ngspice -b` on the deck above | the kit's well capacitances |
| `patch -p1 < tests/faults/layout_slip.patch`, `python3 layout/sw_core.py`, `signoff run signoff/sw_core.toml --only drc,lvs`, in a copy | the fault's DRC pass and LVS failure |
| `make plot` | doc/sw_core_layout.png and doc/switch_device.png |
| `make loss-budget` | the loss budget, its checks on the core bench and the widening trials |
| `signoff sim signoff/serwell.toml sparam_tx --corner ss_hot --samples 0`, and sparam_rx | the two rows the budget is held against |
