# The drawn switch core

sw_core is drawn as one flat cell of 224.10 x 125.10 um, 28,035 um² against the project goal of
60,000 um². Every figure in this note comes from the runs listed at the end, on 2026-12-24.

![sw_core](sw_core_layout.png)

## What is drawn

The three DC blocks (four 30 x 30 um cap_mim_m3_1 units each) sit on the top row, TX on the left,
ANT in the middle and RX on the right. Their bottom plates are the RF nodes txi, anti and rxi, so
the series devices stand in the gaps between them and reach each plate directly. M_TS stands between
the TX and ANT blocks, and the RX stack between the ANT and RX blocks. The two bypasses (three units
each, bottom plate on VSS) sit at the bottom corners, with the TX shunt stack above the left one and
M_RH above the right one. The DC nets VRF, VDNW and VSS run as three met2 tracks between the rows.

Each device is a row of 5 um fingers with 0.29 um drain and source strips, li and met1 on every
strip, and two straps of met2, met3 and met4 over the two halves of the fingers, one for each
side. The straps leave the device along their whole length, so the RF current crosses the short
side of the metal. Every device has its own deep n-well, with a p-tap ring on its body net and an
n-well ring with an n-tap on its deep n-well net. The ring lies 1.05 um inside the deep n-well
edge and 0.42 um outside. Each device's gate, body and well leave on met1 to its own gate, body
and well resistors, drawn right beside it so that those high-impedance nets stay short.

The two stacks are mirror images about their mid node. M_RS1 and M_RS2 mirror each other about a
vertical line through rxm, and M_TH1 and M_TH2 about a horizontal line through txm, each with the
outer set of strips on the mid node and its resistors mirrored too. This puts the outer strips of
M_RS2 and M_TH2 on their drains, so the cells give those two devices ad and pd of the outer set.

| device | fingers | net of the outer strips | p-well area, perimeter (um², um) | deep n-well area, perimeter (um², um) |
|---|---|---|---|---|
| M_TS | 36 | anti (source) | 126.77, 49.88 | 183.56, 58.28 |
| M_RS1 | 56 | rxm (source) | 189.34, 67.48 | 264.60, 75.88 |
| M_RS2 | 44 | rxm (drain) | 151.80, 56.92 | 215.97, 65.32 |
| M_TH1 | 20 | txm (source) | 76.72, 35.80 | 118.72, 44.20 |
| M_TH2 | 12 | txm (drain) | 51.69, 28.76 | 86.30, 37.16 |
| M_RH | 10 | rxb (source) | 45.43, 27.00 | 78.19, 35.40 |

The 29 res_high_po bars are straight, 0.35 um wide, drawn as the kit's own cell draws them (poly,
poly.res over the body, rpm, psdm, npc, a 2 um licon slot, li, mcon and met1 at each head).

## Resistance of the RF paths

Extraction is capacitance only, so `layout/sw_core.py` adds up the metal and vias of each RF path
from its drawn squares and cut counts, with the nominal sheet and cut resistances of Magic's tech
file (`sky130A/libs.tech/magic/sky130A.tech`, extract style ngspice). Where a strap or a strip
gathers current along its length it counts a third of its squares (a twenty-fourth for a strip
collected over half its length). The diffusion contacts are listed apart, at the tech file's
185 ohm a licon, since the simulations carry the diffusion as the model's own rsh·nrd.

| path | metal (ohm) | vias (ohm) | of which mcon, via1, via2, via3 | licon, apart (ohm) |
|---|---|---|---|---|
| txi to anti through M_TS | 0.022 | 0.172 | 0.077, 0.081, 0.013, none | 1.43 |
| anti to rxi through M_RS1 and M_RS2 | 0.035 | 0.245 | 0.114, 0.119, 0.011, none | 2.10 |
| txi through the TX shunt stack and bypass to VSS | 0.214 | 0.780 | 0.358, 0.375, 0.026, 0.020 | 6.61 |
| rxi through M_RH and its bypass to VSS | 0.247 | 0.599 | 0.262, 0.275, 0.033, 0.028 | 4.85 |

Against M_TS's 10 ohm of on-resistance at ss_hot, the 0.19 ohm of its path is about 2 %.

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
| M_TS | 17.45 | 43.34 | 27.09 | 42.33 |
| M_RS1 | 25.65 | 62.86 | 38.10 | 56.08 |
| M_RS2 | 20.77 | 51.15 | 31.58 | 47.83 |
| M_TH1 | 10.89 | 27.72 | 18.13 | 31.34 |
| M_TH2 | 7.64 | 19.90 | 13.88 | 25.84 |
| M_RH | 6.79 | 17.95 | 12.72 | 24.46 |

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
the merged area and perimeter. It then removes the twelve well capacitors and keeps every other one,
2075.3 fF of Magic's 2306.0 fF (make layout in the CI run of commit b460225). The file's first
line names the GDS it came from, with that file's checksum.

Magic's netlist also shows the wiring across each device. There are 40.5 fF across M_TS, 62.7 and
49.3 fF across M_RS1 and M_RS2, 22.5 and 13.8 fF across M_TH1 and M_TH2, and 11.4 fF across M_RH,
most of it between the strips themselves (a trial with the straps 1.3 um apart instead of 0.3 um
took off only 8 %). Each DC block's bottom plate adds 62 to 68 fF from its RF node to VSS.

## Sign-off

`signoff run signoff/sw_core.toml` ended SIGNOFF PASS.

- DRC is clean in the kit's KLayout deck and in Magic's full rules.
- LVS matched 40 devices and 10 ports (parallel MIM units merged).
- pex ran on the project's extraction with 2075 fF of wiring.
- The core row is met at all five corners, and the area goal is met.

On the schematic the same bench reads 0.25 to 0.30 dB less. The extracted column is the
whole sign-off on a clean clone of commit b460225; the schematic column is `signoff sim
signoff/sw_core.toml core --schematic` on the same circuit, both on 2026-12-24.

| corner | core.il_tx_db, extracted (dB) | the schematic (dB) |
|---|---|---|
| tt | 1.157 | 0.887 |
| ss_cold | 1.236 | 0.949 |
| ss_hot | 1.427 | 1.129 |
| ff_hot | 1.401 | 1.139 |
| ff_hot_hv | 1.213 | 0.961 |

The planted fault `tests/faults/layout_slip.patch` leaves the rpm implant out of every resistor.
Applied to a copy, with the GDS rebuilt, both DRC decks still passed and LVS failed with
29 res_generic_po in the layout against 29 res_high_po in the schematic. The clean copy passed.

## Scripts and runs

`layout/sw_core.py` draws the core with gdstk and writes `build/layout/sw_core.gds` and the wells
include. `layout/extract.py` turns Magic's netlist of that GDS into the netlist that signoff
simulates, `build/layout/sw_core_extracted.spice`. `layout/plot.py` makes the picture above. These
runs, on 2026-12-24, gave the figures in this note.

| command | gives |
|---|---|
| `python3 layout/sw_core.py` | the GDS, the wells include, the path resistances and the area |
| `python3 layout/extract.py` | the signed-off netlist and the removed well capacitors |
| `signoff run signoff/sw_core.toml` | SIGNOFF PASS and the extracted core row |
| `signoff sim signoff/sw_core.toml core --corner C --schematic`, each corner | the schematic column |
| `ngspice -b` on the deck above | the kit's well capacitances |
| `patch -p1 < tests/faults/layout_slip.patch`, `python3 layout/sw_core.py`, `signoff run signoff/sw_core.toml --only drc,lvs`, in a copy | the fault's DRC pass and LVS failure |
| `$PYTHON_EXE layout/plot.py` | doc/sw_core_layout.png |
