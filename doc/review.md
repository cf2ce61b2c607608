# Design review findings and where each stands

The project's own table of the design review's findings (R1 to R8, on the architecture plan): the bench
and figure that shows each, and its status. Figures are from the whole sign-off run named below each
table (`make test`, signoff run of signoff/serwell.toml on the schematic netlist; no core is drawn yet),
unless a row names another run.

Run: the whole sign-off (`make test` on a clean clone of commit 00da770, 2026-12-23; 14 min 56 s on 8 cores).

| finding | what it asked | bench and figure | where it stands |
|---|---|---|---|
| R1 | ANT reflection and RX loss budgeted on the whole network; each RF node <= 150 fF with bottom plates; DC blocks 7 to 10 pF | sparam_tx, sparam_rx: c_txi_ff, c_anti_ff, c_rxi_ff; s_ant_db, il_db | met on the schematic: nodes 107 to 128 fF (worst at ss_hot), ANT reflection -11.6 dB, RX loss 1.84 dB. DC blocks 7.2 pF with their 65 fF bottom plates as wire loads. A trial with 3.6 pF blocks gave -8.8 dB of ANT reflection in RX mode at ff_hot (signoff sim, 2026-12-23), so the review's 7 to 10 pF stands. To be shown again on the drawn core |
| R2 | body share a >= 0.8 and stack split s <= 0.55 for the outer off devices | p1db at 14 dBm: a_th1, s_th1, a_rs1, s_rs1 | met at every corner: a_th1 0.85 to 0.87, a_rs1 0.89 to 0.90, s_th1 0.51 to 0.53, s_rs1 0.52 to 0.54, after grading both stacks (doc/failures/02_stack_split.md). On the kit's diodes only; the drawn core's wells are to be judged on both well models (doc/design_review.rst, case 2) |
| R3 | every bias node <= 100 ns; steps >= 3 of the slowest time constant; drift of txi, txb and the outer bodies over the last third of the last step < 2 mV | sw_core's comments; p1db, body_float: drift_mv | **open.** Listed time constants: RF nodes 36 ns, bypass nodes 27 ns, VRF alone 28 ns, bodies ~3 ns, wells ~2 ns, gates <= 3.4 ns; steps are 110 ns. But VRF also carries the five feed capacitors through R_feed, ~34 pF behind the ladder's 15.6 kohm: ~0.5 us, not in the plan. Near the 1.5 dB fall the rectified current moves the RF nodes, and the last step drifts 0.5 (ff_hot) to 10.4 mV at the corners and 7.7 to 12.1 mV in the 30 samples, so P1dB is not printed (signoff/pending). A stiff VRF at microamps is not possible (tau >= C n V_T / I ~ 0.25 us at 5 uA); the fix is open for the next issue |
| R4 | sweep until the gain has fallen 1.5 dB (cap 27 dBm), <= 0.25 dB steps near compression, P1dB only from a measured crossing | compress_sweep.inc | met: coarse steps, a 0.25 dB bracket around the 0.2 dB fall, then 0.25 dB steps to 1.5 dB or 27 dBm; P1dB is interpolated only between measured steps that straddle 1.0 dB (and here not printed at all, R3). The unsettled crossings read 23.3 (ss_cold) to 25.5 (ff_hot_hv) dBm |
| R5 | model bench on the netlist signed off (sw_core) | model | pending: the model is not built (signoff/pending, serwell:spec:model_il) |
| R6 | no more RX leakage during a MODE edge than the static isolation allows | switching: leak_db | met against the isolation row: non-overlap in sw_driver with shunt sequencing; the peak RX level during an edge is -34.0 to -31.0 dB of the TX input, the static RX-mode level of each corner and 6 to 7 dB above the static TX-mode leakage (-37.5 to -39.9 dB), against -22.1 dB with plain inverters (doc/failures/03_edge_leakage.md); switching time 9.2 to 19.7 ns (stretch 20 ns) |
| R7 | the ff_hot corner at 1.62 V | every row | met: the run covers the lock's five corners, ff_hot at 1.62 V among them |
| R8 | widths from a one-device R_on and C_off bench at ss_hot | device: ron_w_ohm_um, coff_ff_um, vt_v, cj_ff_um | met: R_on*W 1.22 (tt), 1.42 (ss_cold), 1.83 (ss_hot), 1.74 (ff_hot), 1.33 (ff_hot_hv) kohm*um; C_off 0.16 to 0.18 fF/um; threshold at the bias 0.68 to 0.80 V; drain junction 0.29 to 0.41 fF/um (signoff sim of device at each corner, 2026-12-23); the cells cite the ss_hot figure |

