# The drawn gate driver

sw_driver is drawn by `layout/sw_driver.py` as one flat cell of 108.32 x 19.10 um, 2,069 um².
DRC and LVS are clean, and its extraction is Magic's own. Its one row, the arms' gate settling
after a MODE edge, is met at every corner.

## What is drawn

The logic is one p row over one n row, with the gates on poly columns that cross the channel
between them. It is nine stages of two gates each, either a NAND2 or a pair of inverters that
share their rail strip, at a gate pitch of 0.84 um and a stage pitch of 2.52 um. From the left,
the stages are the decode NANDs for a and b, the ta and tb inverters, the two sense inverters,
the non-overlap NANDs for c and d, the ce and de inverters, and the two pairs of output
inverters (G_TXS with G_TXH, G_RXS with G_RXH). Every device is a single finger at its
schematic width, so Magic's netlist holds one transistor for each schematic device.

The channel holds nine met1 tracks at 0.5 um pitch. Each gate is contacted on its own net's
track, and each drain strip reaches its track on li. Nets that never overlap share a track,
and the script refuses a table in which two nets on one track meet. The outputs are the
exception: each output strip is strapped across the channel on met2, because 5 um of li would
add about 0.4 kohm to an output inverter of about 0.5 kohm at ss_cold. The output pins are on
those straps.

VSS runs along the bottom as met1 over a p-tap, and VDD along the top as met1 over an n-tap.
The n-well covers the p row only. The EN pull-down (four nfets of L 20 um in series) sits in
the n row to the right of the logic, with its EN strip next to the logic and its four gates
on one poly bar that is contacted to VDD at the right end of the cell.

The two RC replicas lie on the tracks of the outputs that they load. Each res_high_po is drawn
by the same `resistor()` as the arms' gate resistors in `layout/sw_core.py`, so it has their
width (0.35 um), heads (a 2 um licon slot each) and shape (straight, no bend). Its far head
steps to the next track, which carries rrx or rtx to a met1-to-met4 stack beside its MIM. The
MIMs are single squares at their schematic sizes, 17.5 um (rrx) and 14 um (rtx), with their
met3 bottom plates taken down to the VSS rail.

| pin | layer | place |
|---|---|---|
| MODE, EN | met1 | left ends of their tracks |
| G_TXS, G_TXH, G_RXS, G_RXH | met2 | output straps, mid channel |
| VDD, VSS | met1 | left ends of the rails |

## Checks

| check | result |
|---|---|
| DRC, KLayout deck and Magic | no violation |
| LVS | 44 devices and 8 ports match |
| extraction (Magic, capacitance) | 144.5 fF of wiring |
| fault replica_mims_swapped | caught by LVS (XCRX 196 um² drawn, 306.25 um² in the schematic) |

The largest wiring loads are the replica nodes (36.9 fF on rrx and 29.7 fF on rtx, most of it
the MIM's own edge to VSS) and the outputs (2.6 to 6.9 fF). Of the couplings between signals,
the largest is EN to rtx (1.37 fF), where the two tracks run side by side.

## Replicas against the arms' gates

Each replica models one gate behind its own R_g, the larger device of its arm, and only its R
tracks that gate. We drove each series gate resistor of the extracted core (build/layout/
sw_core_extracted.spice, with the kit's well diodes) from 0 V to the supply over 0.8 us in the
mode that turns it on, and took the charge through the resistor into the gate net divided by
the supply. The MIMs were charged the same way on their own. Magic's 36.9 and 29.7 fF of
wiring on rrx and rtx are left out of the ratio.

| replica | R_g model | MIM (fF), ff, cap low | gate of (fF), ff_hot | gate of (fF), ff_hot_hv | ratio, worst |
|---|---|---|---|---|---|
| rrx | l 4.65 um | 548.6 | M_RS1 328.7 | M_RS1 339.9 | 1.61 |
| rtx | l 9.06 um | 351.6 | M_TS 213.2 | M_TS 220.4 | 1.60 |

At tt the MIMs are 623.0 and 400.4 fF against 324.7 and 210.5 fF (1.92 and 1.90). Both ratios
stay above the 1.15 that the replicas need at ff with cap low. M_RS2, the RX arm's other
device, holds 267.8 fF at ff_hot_hv behind its own 5.6 kohm.

## The driver's row

The bench `benches/driver_edge.sp` drives MODE through 1 kohm with 1 ns edges, EN held high,
and loads each output with the gates of one arm in each half of the pair: every arm device at
its own width, behind its own res_high_po, with drain and source at the RF nodes' bias. It
measures each gate from the MODE edge (50 %) to within 10 % of its rail, and its 10 to 90 %
edge. The row is the slowest settling of the four gates over both MODE edges, at most 20 ns.
Once the gates are within 10 % of their rails the RF envelope is already past 90 %, so this
bounds the switching time. In the pair with this drawn driver at ss_cold, the RF envelope
reached 90 % at 16.58 ns (RX) and 12.70 ns (TX), where this bench reads 18.37 and 14.94 ns.

Settling from the MODE edge (ns). "tx" is the edge that turns TX on, "rx" the one that turns
RX on.

| gate | edge | tt | ss_cold | ss_hot | ff_hot | ff_hot_hv |
|---|---|---|---|---|---|---|
| G_TXS | tx | 11.78 | 14.94 | 14.54 | 10.74 | 10.18 |
| G_RXS | tx | 5.81 | 6.32 | 7.50 | 5.93 | 5.40 |
| G_TXH | tx | 7.44 | 9.87 | 9.54 | 6.80 | 6.34 |
| G_RXH | tx | 2.26 | 2.69 | 2.74 | 2.15 | 1.99 |
| G_TXS | rx | 5.25 | 5.65 | 6.25 | 5.04 | 4.89 |
| G_RXS | rx | 13.68 | 18.37 | 16.89 | 12.38 | 11.53 |
| G_TXH | rx | 4.26 | 4.90 | 4.94 | 3.98 | 3.82 |
| G_RXH | rx | 5.93 | 8.43 | 7.46 | 5.01 | 4.83 |

10 to 90 % edges (ns):

| gate | edge | tt | ss_cold | ss_hot | ff_hot | ff_hot_hv |
|---|---|---|---|---|---|---|
| G_TXS | tx | 6.77 | 7.55 | 7.82 | 6.30 | 6.18 |
| G_RXS | tx | 4.84 | 4.99 | 6.15 | 4.93 | 4.61 |
| G_TXH | tx | 2.34 | 2.35 | 2.68 | 2.25 | 2.25 |
| G_RXH | tx | 1.59 | 1.65 | 1.76 | 1.48 | 1.50 |
| G_TXS | rx | 4.38 | 4.44 | 5.14 | 4.23 | 4.20 |
| G_RXS | rx | 8.72 | 10.82 | 10.51 | 8.29 | 7.65 |
| G_TXH | rx | 3.45 | 3.67 | 3.86 | 3.24 | 3.24 |
| G_RXH | rx | 1.13 | 1.14 | 1.28 | 1.07 | 1.08 |

Drawn, the driver makes the pair slower than its schematic does: at ss_cold the RF envelope
reached 90 % at 16.58 against 16.09 ns (RX) and 12.70 against 12.10 ns (TX).

## The pull-down's width

The pull-down was first drawn at W 0.42 um, where the kit's model stops every ss run on a negative
pclm (doc/failures/13_pulldown_model_bin.md). It is now W 0.5 um in the schematic and the drawing
(PULL_W), and draws 1.48 uA (tt) and 1.68 uA (ff) at 1.98 V and -40 C, against a budget of 2 uA.

## Runs

All on 2026-12-25, work tree of 2375bee.

| figures | command |
|---|---|
| checks, fault, row at every corner, pull-down at W 0.5 um | `signoff run signoff/sw_driver.toml -j 2`, SIGNOFF PASS |
| replicas against the gates | `signoff sim` of a one-off deck on the extracted core, at tt, ff_hot and ff_hot_hv |
| the pair's switching, drawn and schematic driver | `signoff sim` of dswitching at ss_cold on serwell_diff's cells with the W 0.5 um driver, drawn and as a schematic |
| pull-down current and pclm | ngspice of the four devices alone at 1.98 V and -40 C, tt, ss and ff, at W 0.42 and 0.5 um |

The one-off configurations and decks were run from build/ and are not part of the project.
