# The drawn pair

sw_core_diff is drawn as one flat cell of 459.60 x 140.60 um, 64,620 um² against the project goal of
75,000 um². Every figure in this note comes from the runs listed at the end, on 2026-12-25, of the
drawing of commit 54a0769, which regraded the stacks, unless it names an earlier drawing.

![sw_core_diff](sw_core_diff_layout.png)

## What is drawn

The P half is sw_core, drawn by the same code in `layout/sw_core.py` (see doc/layout.md), so each
half's switch devices are the ones drawn there: 2.5 um fingers in M_TS, M_TH2 and M_RH, 4 um in the
RX stack and 5 um in M_TH1, met1 on half of each strip and the straps beyond the diffusion, with the
same wiring, strips and drawn R_on·C_off in both halves (1.83 to 1.87 times each device's own at
ss_hot, against 2.57 to 2.59 in the drawing of be504ee).
`python3 layout/extract.py sw_core_diff` prints them for all twelve devices:

| device, each half | wiring (fF) | strips (ohm) | ratio |
|---|---|---|---|
| M_TS | 17.6 | 2.02 | 1.86 |
| M_RS1 | 24.8 | 1.79 | 1.83 |
| M_RS2 | 24.8 | 1.79 | 1.83 |
| M_TH1 | 12.0 | 4.35 | 1.87 |
| M_TH2 | 5.8 | 6.13 | 1.87 |
| M_RH | 4.8 | 7.33 | 1.85 |

The pair grew with the core's top row, by 15.5 um in height, and with the RX stack's longer
fingers, by 6 um in width; it stays under its area goal. The N half is its mirror image about a
vertical axis at x = 230.5 um, so the two RX sides face each other across
the axis and the TX sides lie at the outer edges. The nearest deep n-wells of the two halves, those of
the two M_RH, are 7.2 um apart, against the kit's 6.3 um. The bypass plates of the two halves are 5.4
um apart.

Every label of the P half carries _p and every label of the N half _n (txi_p, b_ts_n), and the RF
pins are TXP, ANTP and RXP on the P half's top plates and TXN, ANTN and RXN on the N half's. The
halves leave out sw_core's own pins of the shared nets, so G_TXS, G_RXS, G_TXH, G_RXH, VRF, VDNW and
VSS have one pin each, on the axis.

## The axis

Each shared net leaves the P half on its own met1 line to the axis, and the N half's line is that
line's mirror image. Both halves therefore reach the axis over the same length, and the two lines
meet under the net's pin. The four gate lines cross the band between the rows below the DC tracks,
at y 47 (G_RXH), 50 (G_TXH), 53 (G_TXS) and 56 um (G_RXS). G_TXS comes down from its resistor head
between the TX and ANT blocks. G_RXS comes down from the met2 joining the RX stack's two gate
resistors, passing between its drain-source resistors. G_TXH turns off its met2 lane, and G_RXH rises
from its resistor head on met2. The DC tracks keep their own heights: VRF runs on met1 from its last
drop, and VDNW and VSS run on met2 to x 212.3 and on met1 from there.

| net | G_TXH | G_TXS | G_RXS | G_RXH | VRF | VDNW | VSS |
|---|---|---|---|---|---|---|---|
| to the axis from its pin or track end, each half (um) | 196.2 | 196.4 | 119.2 | 36.8 | 17.6 | 41.8 | 31.8 |

The only RF net that these lines cross is M_RH's rxi strap, and every line passes under it on met1.
In the extracted netlist each gate line couples 0.8 to 3.5 fF in all to RF nets, and no more than
1.0 fF to any one of them (rxi of either half, whose met3 and met4 riser the lines pass under).
VRF couples 3.0 fF and VDNW 3.6 fF. The gate lines have 6 to 35 fF to VSS, most of it the
long lines over the substrate. Across the axis each node couples only to
its twin in the other half: 0.75 fF from RXP to RXN, 0.70 fF from rxi_p to rxi_n and 0.40 fF from
rxb_p to rxb_n.

## Wells and extraction

`layout/sw_core_diff.py` writes `build/layout/sw_core_diff_wells.spice` from the drawn wells, with
sw_core's figures for both halves, since the N half's wells are the P half's mirrored.

`python3 layout/extract.py sw_core_diff` does for the pair what `extract.py` does for sw_core. It takes
Magic's netlist with `signoff extract signoff/sw_core_diff.toml sw_core_diff -D extracted= --to
build/magic --out build/magic/log_sw_core_diff`, merges each device's fingers and removes the 24 well
capacitors. It keeps 4159.6 fF of Magic's 4758.4 fF in `build/layout/sw_core_diff_extracted.spice`.
The removed capacitors are sw_core's in both halves, except M_RH's deep n-well, which has 15.10 fF
against 15.13 fF since its wire is drawn differently. Each device's strips go into its nrd and nrs as
in sw_core. The script stops when Magic's netlist lacks a
device of the schematic (fingers, MIM units or resistors), or when the netlist it writes lacks a label
of the GDS or a net of the cell's own lines. The extracted subcircuit's port line is
`TXP TXN ANTP ANTN RXP RXN G_TXS G_RXS G_TXH G_RXH VRF VDNW VSS`.

## Sign-off

`signoff run signoff/sw_core_diff.toml` ended SIGNOFF PASS.

- DRC is clean in the kit's KLayout deck and in Magic's full rules.
- LVS matched 80 devices and 13 ports.
- pex ran on the project's extraction with 4199 fF of wiring.
- The core_diff row is met at all five corners, worst 1.676 dB at ss_hot, and the area goal is met.

`benches/core_diff.sp` is the pair alone in TX mode, as `benches/core.sp` holds a half. Its gates
are at the rails, VRF and VDNW come through the ladder's source impedances, and the six 50 ohm ports
are TXP, TXN, ANTP, ANTN, RXP and RXN in that order. The two extracted columns are the whole run of
16a74f3; the schematic columns are `signoff sim` of the two core benches with `--schematic`, run the
same day on the same circuit.

| corner | pair, extracted (dB) | sw_core, extracted (dB) | pair, schematic (dB) | sw_core, schematic (dB) |
|---|---|---|---|---|
| tt | 1.378 | 1.358 | 0.958 | 0.923 |
| ss_cold | 1.452 | 1.435 | 1.022 | 0.990 |
| ss_hot | 1.676 | 1.660 | 1.245 | 1.214 |
| ff_hot | 1.504 | 1.481 | 1.102 | 1.062 |
| ff_hot_hv | 1.336 | 1.313 | 0.938 | 0.899 |

The pair reads 0.016 to 0.023 dB more than a half when extracted, and 0.031 to 0.040 dB more on the
schematic. The extracted columns read 0.40 to 0.45 dB over the schematic ones, most of it the strips,
which the schematic does not carry. In differential mode VRF and VDNW are virtual grounds, so each half's five 5 kohm feeds
stand straight across its nodes, while the half's own bench holds VRF behind 15.6 kohm. On the drawing of be504ee, with VRF and VDNW held at AC ground (1 uF each), the half's core bench
read at tt on the schematic what a plain ac run of the pair, driven in antiphase, read (0.914 dB);
those diagnostic runs were not repeated on this drawing. On that drawing, too, the .sp analysis of
both core benches read 0.009 dB more loss than a plain ac run of the same circuit whenever VRF sat
behind 15.6 kohm, and agreed to 1e-6 dB with VRF grounded; it was not traced further.

## Scripts and runs

`layout/sw_core_diff.py` draws the pair with gdstk from `layout/sw_core.py`'s drawing, and writes
`build/layout/sw_core_diff.gds`, the wells include and the strips file. `layout/extract.py
sw_core_diff` and `layout/plot.py` serve the pair as they serve sw_core. These runs, on 2026-12-25,
gave the figures in this note.

| command | gives |
|---|---|
| `python3 layout/sw_core_diff.py` | the GDS, the wells include, the strips file, the size, area and line lengths |
| `python3 layout/extract.py sw_core_diff` | the signed-off netlist, the removed well capacitors, each device's drawn R_on·C_off |
| `.ci/run` on a clean clone of 16a74f3 | SIGNOFF PASS and both extracted columns |
| `signoff sim signoff/sw_core_diff.toml core_diff --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_hv --schematic -j 5`, and the same for `signoff/sw_core.toml core` | the two schematic columns |
| a short script summing the capacitors of build/layout/sw_core_diff_extracted.spice by net | the coupling figures |
| `make plot` | doc/sw_core_diff_layout.png |
