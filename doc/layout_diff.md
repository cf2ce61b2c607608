# The drawn pair

sw_core_diff is drawn as one flat cell of 453.60 x 125.10 um, 56,745 um² against the project goal of
65,000 um². Every figure in this note comes from the runs listed at the end, on 2026-12-24.

![sw_core_diff](sw_core_diff_layout.png)

## What is drawn

The P half is sw_core, drawn by the same code in `layout/sw_core.py` (see doc/layout.md). The N half
is its mirror image about a vertical axis at x = 227.5 um, so the two RX sides face each other across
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
drop, and VDNW and VSS run on met2 to x 216.3 and on met1 from there.

| net | G_TXH | G_TXS | G_RXS | G_RXH | VRF | VDNW | VSS |
|---|---|---|---|---|---|---|---|
| to the axis from its pin or track end, each half (um) | 202.6 | 195.3 | 109.0 | 31.8 | 12.6 | 36.8 | 26.8 |

The only RF net that these lines cross is M_RH's rxi strap, and every line passes under it on met1.
In Magic's netlist each gate line couples 1.7 to 1.9 fF in all to RF nets, and no more than 0.8 fF to
any one of them (rxi of either half). VRF couples 6.7 fF and VDNW 6.1 fF. The gate lines have 6 to
37 fF to VSS, most of it the long lines over the substrate. Across the axis each node couples only to
its twin in the other half: 0.75 fF from RXP to RXN, 0.70 fF from rxi_p to rxi_n and 0.40 fF from
rxb_p to rxb_n.

## Wells and extraction

`layout/sw_core_diff.py` writes `build/layout/sw_core_diff_wells.spice` from the drawn wells, with
sw_core's figures for both halves, since the N half's wells are the P half's mirrored.

`python3 layout/extract.py sw_core_diff` does for the pair what `extract.py` does for sw_core. It takes
Magic's netlist with `signoff extract signoff/sw_core_diff.toml sw_core_diff -D extracted= --to
build/magic --out build/magic/log_sw_core_diff`, merges each device's fingers and removes the 24 well
capacitors. It keeps 4253.2 fF of Magic's 4714.5 fF in `build/layout/sw_core_diff_extracted.spice`.
The removed capacitors are sw_core's in both halves, except M_RH's deep n-well, which has 12.68 fF
against 12.72 fF since its wire is drawn differently. The script stops when Magic's netlist lacks a
device of the schematic (fingers, MIM units or resistors), or when the netlist it writes lacks a label
of the GDS or a net of the cell's own lines. The extracted subcircuit's port line is
`TXP TXN ANTP ANTN RXP RXN G_TXS G_RXS G_TXH G_RXH VRF VDNW VSS`.

## Sign-off

`signoff run signoff/sw_core_diff.toml` ended SIGNOFF PASS.

- DRC is clean in the kit's KLayout deck and in Magic's full rules.
- LVS matched 80 devices and 13 ports.
- pex ran on the project's extraction with 4253 fF of wiring.
- The core_diff row is met at all five corners, worst 1.443 dB at ss_hot, and the area goal is met.

`benches/core_diff.sp` is the pair alone in TX mode, as `benches/core.sp` holds a half. Its gates
are at the rails, VRF and VDNW come through the ladder's source impedances, and the six 50 ohm ports
are TXP, TXN, ANTP, ANTN, RXP and RXN in that order. The pair's extracted column is that run. The
other columns are `signoff sim` of the two core benches, run the same day.

| corner | pair, extracted (dB) | sw_core, extracted (dB) | pair, schematic (dB) | sw_core, schematic (dB) |
|---|---|---|---|---|
| tt | 1.176 | 1.157 | 0.923 | 0.887 |
| ss_cold | 1.254 | 1.237 | 0.982 | 0.949 |
| ss_hot | 1.443 | 1.427 | 1.160 | 1.129 |
| ff_hot | 1.425 | 1.401 | 1.179 | 1.139 |
| ff_hot_hv | 1.236 | 1.213 | 1.000 | 0.961 |

The pair reads 0.016 to 0.024 dB more than a half when extracted, and 0.032 to 0.040 dB more on the
schematic. In differential mode VRF and VDNW are virtual grounds, so each half's five 5 kohm feeds
stand straight across its nodes, while the half's own bench holds VRF behind 15.6 kohm. With VRF and
VDNW held at AC ground (1 uF each), the half's core bench reads 0.914 dB at tt on the schematic. A
plain ac run of the pair, driven in antiphase, reads the same 0.914 dB. Extracted, the half's VRF
already has 25 fF of wiring to VSS (36 fF in all) and is partly grounded, so the step is smaller.

The .sp analysis of both core benches reads 0.009 dB more loss than a plain ac run of the same
circuit whenever VRF sits behind 15.6 kohm (tt, schematic: the half 0.887 against 0.879 dB, the pair
0.923 against 0.914 dB). With VRF grounded the two agree to 1e-6 dB. A network of resistors alone
shows no such difference, and it was not traced further. It is the same in the half and the pair.

## Scripts and runs

`layout/sw_core_diff.py` draws the pair with gdstk from `layout/sw_core.py`'s drawing, and writes
`build/layout/sw_core_diff.gds` and the wells include. `layout/extract.py sw_core_diff` and
`layout/plot.py` serve the pair as they serve sw_core. These runs, on 2026-12-24, gave the figures in
this note.

| command | gives |
|---|---|
| `python3 layout/sw_core_diff.py` | the GDS, the wells include, the size, area and line lengths |
| `python3 layout/extract.py sw_core_diff` | the signed-off netlist, the removed well capacitors, the coupling figures |
| `signoff run signoff/sw_core_diff.toml -j 2` | SIGNOFF PASS and the pair's extracted column |
| `signoff sim signoff/sw_core.toml core --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_hv --samples 0 -j 2 --out build/h1/core_corners` | sw_core's extracted column |
| the same with `--schematic`, `--out build/h1/core_sch_corners`, and for `signoff/sw_core_diff.toml core_diff`, `--out build/h1/core_diff_sch_corners` | the two schematic columns |
| `ngspice -b` on copies of the tt schematic decks with 1 uF on VRF and VDNW, or with resistor ports and an ac sweep, in build/h1/diag_vrf and build/h1/diag_pair | the virtual-ground and .sp comparisons |
| `$PYTHON_EXE layout/plot.py build/layout/sw_core_diff.gds doc/sw_core_diff_layout.png 1600 460` | doc/sw_core_diff_layout.png |
