# The drawn bias ladder

sw_bias is drawn by `layout/sw_bias.py` as one flat cell of 63.15 x 30.60 um, 1,932 um². It uses the
drawing primitives of the core's script (the resistor, the MIM block and the GDS writer), so its
res_high_po bars are drawn exactly as the core's body resistors are.

## What is drawn

The ladder is a row of eleven res_high_po bars, 0.35 um wide with bodies of l 9.06 um, at a pitch of
2.2 um. A dummy with both heads on VSS stands at each end. Between them the nine units are placed as

| place | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 |
|---|---|---|---|---|---|---|---|---|---|
| unit | RT1 | RT2 | RB1 | RT3 | RT4 | RT5 | RB2 | RT6 | RT7 |

The two RB units sit symmetric about the fifth place, and the seven RT units have their centroid
there too, so a linear gradient of sheet resistance across the row moves RT and RB alike and leaves
VRF/VDD as it is. The VDNW feed (l 1.04 um) is a twelfth bar outside the left dummy.

Each head leaves on a short met1 stub to a horizontal met2 track above or below the row. The series
links between units, VRF and both ends of the ladder each have their own track, so no track crosses
another on met2. VDD reaches the feed bar above the row and RT1 below it, and the two VDD tracks are
joined on met1 at the left edge. The VRF decap is one 30 x 30 um cap_mim_m3_1 unit to the right of
the row. Its top plate (met4) is VRF, reached from the VRF track through a met2 to met4 stack, and
its bottom plate (met3) is VSS, reached by both VSS tracks. A substrate tap on the lower VSS track
ties the substrate to VSS.

| pin | metal | where |
|---|---|---|
| VRF | met2 | VRF track, right end of the row |
| VSS | met2 | lower VSS track, right end of the row |
| VDD | met1 | the VDD link at the left edge |
| VDNW | met2 | left end of the VDNW track |

## Checks

`signoff run signoff/sw_bias.toml -j 2` (2026-12-25, commit a22232b) ends SIGNOFF PASS. Both
DRC decks report no violation, LVS matches 13 devices and 4 ports, and Magic's own extraction
(parasitics "c") holds 101.1 fF of wiring, 85 fF of it in parallel with the decap. The netlist
keeps the nine units, the two dummies, the feed and the MIM with its top plate on VRF.

The ladder row runs `benches/ladder.sp` on that extraction: VDD from its source and VRF and VDNW
unloaded, since in the switch they feed only plates, junctions and the core's feed resistors.

| corner | VRF/VDD | VRF (V) | ladder current (uA) |
|---|---|---|---|
| tt | 0.222222 | 0.400 | 20.05 |
| ss_cold | 0.222222 | 0.360 | 16.83 |
| ss_hot | 0.222222 | 0.360 | 15.89 |
| ff_hot | 0.222222 | 0.360 | 19.81 |
| ff_hot_hv | 0.222222 | 0.440 | 24.22 |

Equal units leave no corner term in the ratio, so the corner row holds it to 1 % of 2/9. Over the
30 mismatch samples at typical VRF/VDD reads 0.21907 to 0.22695 (-1.42 % to +2.13 % of 2/9), with a
mean of 0.22184 and a standard deviation of 0.94 %. The samples' row holds it to 5 %.

| row | limits | result |
|---|---|---|
| vrf_ratio, every corner | 0.2200 to 0.2244 | 0.222222 at all five |
| vrf_ratio_mismatch, 30 samples | 0.2111 to 0.2333 | 0.21907 to 0.22695 |

## Units against the two-resistor ladder

The schematic was rewritten as units before the drawing, because netgen adds the series lengths and
holds them to 1 %. We ran the ladder bench on the unit schematic and on the previous one (RT of
l 69.25 um, RB of l 19.1 um) with `signoff sim ... ladder --corner tt,ss_cold,ss_hot,ff_hot,ff_hot_hv
--samples 0 -j 2` (2026-12-25, work tree of 2375bee, schematics).

| corner | two resistors | units | difference |
|---|---|---|---|
| tt | 0.222273 | 0.222222 | -0.02 % |
| ss_cold | 0.222397 | 0.222222 | -0.08 % |
| ss_hot | 0.222123 | 0.222222 | +0.04 % |
| ff_hot | 0.222194 | 0.222222 | +0.01 % |
| ff_hot_hv | 0.222194 | 0.222222 | +0.01 % |

## Planted fault

`ladder_ends_drawn_swapped` exchanges the ladder's VDD and VSS ends in the drawing, so the two RB
units hang from VDD. Both DRC decks still pass. LVS reports 18.12 um of res_high_po above VRF
where the schematic has 63.42 um, and the ladder row reads 0.778 at every corner.

## The ladder's faults in serwell

Since serwell simulates the ladder from its drawing, serwell's two ladder faults patch the drawing
too. ladder_ends_drawn_swapped (above) fails the TX loss row, since VRF at 7/9 of the supply leaves
an on switch device off. ladder_top_one_unit draws the first top unit's upper head to VRF, so one
unit stands above VRF where seven should and the ladder draws about three times its current, over
the supply-current row. Both were caught in the whole run of a22232b.
