Design review
=============

The architecture plan was reviewed before the design (R1 to R8), and the first cut was reviewed in
the same way (R9 to R16). P1 and P2 are the project's own cases from a second review of the plan.
D1 to D4 come from the third round, on the differential variant, and L1 and L2 from the review of
its landing. E1 to E5 are the plan's findings for the next steps; E1, E3 and E5 are covered, E2
and E4 not yet. M1 to M3 come from the review of the fifth landing and F1 to F4 from the fifth
round, on the regrade of the stacks and the macros; F2 waits for the macros. Each row gives the failing case, its severity, what was done, and the bench, figure
or run that shows where it stands. The figures quoted come from the runs named in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - case
     - failing case
     - severity
     - fix, or the reason for none
     - covered by, and status
   * - R1
     - ANT reflection and RX loss were budgeted on part of the network. In TX mode at ss_hot and
       ff_hot, with the MIM low, the reflection reaches -8.4 dB
     - high
     - The budget covers the whole two-port, the DC blocks are 7.2 pF, and each RF node stays under
       150 fF with bottom plates and junctions, now taken from the extracted core
     - sparam_tx, sparam_rx (s_ant_db, il_db, c_txi_ff, c_anti_ff, c_rxi_ff) at every corner on the
       extracted core. Met
   * - R2
     - The body share and stack split were assumed. The outer off device opens at 12 to 15 dBm
     - high
     - Smallest wells and graded stacks give a >= 0.8 with the kit's well diodes. Since the
       regrade (F1) the stacks are 140/60 um and 280/280 um, M_TH1 and the RX pair in longer
       fingers, and the forward-bias row judges them rather than s
     - The core bench prints s_th1, a_th1, s_rs1 and a_rs1 from its AC run at every corner, with
       the row share_th1 (s_th1 <= 0.53); the rows fwd_bias of serwell and serwell_diff. Met
   * - R3
     - Compression steps were timed from the wrong time constant, so short steps read P1dB high
     - high
     - Every single bias node settles under 100 ns (sw_core's feeds). R9 to R11 supersede this for
       the common mode
     - p1db, body_float hold counts and drift. Closed by R9 to R11
   * - R4
     - The sweep stopped at 22 dBm, inside the range where P1dB may lie
     - medium
     - A staircase climbs to its first 1 dB fall, capped at 27 dBm, and P1dB comes only from a
       measured crossing
     - compress_sweep.inc. Met
   * - R5
     - A model bench on the arms can't follow the drawn core
     - medium
     - The model bench fits R_on, C_off and node capacitances to the netlist signed off, with the
       driver and ladder that the S-parameter rows use, so a slip in the bias moves the model too
     - benches/model.py, with model_il at 0.001 to 0.005 dB at the five corners (doc/model.md). Met
   * - R6
     - Both series arms conduct during a MODE edge, and isolation falls to about 16 dB at ff_hot
     - medium
     - Non-overlap in sw_driver comes from RC replicas of the series gates, and each shunt switches
       with its series arm
     - switching, with leak_db against leak_rxmode_db at every corner. Met
   * - R7
     - Fast and hot at 1.62 V has the smallest off-state gate bias and was no corner
     - medium
     - ff_hot at 1.62 V, ff_hot_hv at 1.98 V
     - Every row runs at the five corners of the locked limits. Met
   * - R8
     - Threshold and on-resistance were misread, and the arms were oversized
     - medium
     - Widths come from the device bench at ss_hot
     - device bench (make test runs it at tt). Met
   * - R9
     - The common mode of the five fed nodes settles with about 0.57 to 0.75 us, so 110 ns steps
       never settle
     - high
     - No circuit change, since the pole follows from a 20 uA ladder and 7 pF blocks. The benches
       hold the steps that define the crossing until they settle
     - p1db, body_float at every corner and in 30 samples. Met
   * - R10
     - The drift test compared 2 ns means 35 ns apart and could not see an unsettled bias
     - high
     - Two windows, each half the corner's own bias time constant (measured in the deck), must agree
       within 2 mV for txi, txb, b_th1 and b_rs1. Extensions are capped by count
     - p1db and body_float print each held step's hold count and drift, and p1db_hold checks one
       point at tt and ss_hot for 5 us. Met
   * - R11
     - The held bracket may no longer straddle the 1 dB fall once settled
     - medium
     - From the held state, 0.25 dB steps go toward the fall, each held until settled, until a
       settled pair straddles 1 dB
     - p1db, body_float. Met
   * - R12
     - No row covers the main function on transistors
     - medium
     - route_tx and route_rx at every corner and route_tx_tt and route_rx_tt at typical, from the
       switching bench's final levels
     - switching at every corner. Met
   * - R13, P1
     - Capacitance-only extraction hides the RF paths' wire resistance, and 5 ohm would be 0.4 dB of
       TX loss
     - medium
     - Extraction stays capacitance only. The RF paths and shunt returns are wide stacked metal, and
       layout/sw_core.py prints each path's metal and via resistance from its drawn squares
     - The README states them beside the loss rows (0.19 ohm on the TX path, 0.28 ohm on the RX
       path, and the diffusion contacts' 1.4 and 2.1 ohm, which the model does not carry either).
       Met, and this replaces the pending row that asked for resistance extraction
   * - R14, P2
     - Magic's well capacitors have no diode for LVS, and adding the kit's diodes counts the wells
       twice. A switch between well models picks the favourable one
     - high
     - One well model, the kit's diodes, sits in one bench include that the layout script writes at
       the drawn areas and perimeters. The extraction signed off drops Magic's well capacitors
     - doc/layout.md compares the two models at the drawn wells (the kit's is 1.5 to 2.5 times
       Magic's, so the body share is judged on the larger, which is the worse for it). Met, and
       this replaces the pending row that asked for both models
   * - R15
     - Probes into the arms vanish in the flat extraction, and sw_core's schematic is incomplete
     - high
     - sw_core names txm and rxm, benches probe only its own nets, and sw_core.spice includes its
       arms
     - LVS of sw_core, and every bench runs on the extracted core. Met
   * - R16
     - 178 extracted transistors make the compression benches overrun CI
     - high
     - The project's own extraction (layout/extract.py) merges the fingers into one nf instance a
       device and removes the well capacitors. It is remade whenever the GDS changes
     - signoff's pex and lvs accept it, and the whole run's time is in the README. Met
   * - P3
     - The compression curves at tt and ss_hot take M_TH1's drain-source peak past 1.95 V at 20.4
       and 19.8 dBm, and the bodies past 0.3 V of forward bias from 16 and 15 dBm. Both are the
       edges of the range where the kit's nfet_01v8 models are valid, and both lie below the
       printed P1dB
     - medium
     - None in the circuit, since the P1dB row's 14 dBm lies inside the range (0.81 to 0.85 V,
       0.17 to 0.24 V). The datasheet rates the RF input at 19.5 dBm and says that the P1dB
       figures lie outside the models' range
     - records/compression_tt.csv and compression_ss_hot.csv (doc/records.md), and the datasheet's
       ratings. Stated
   * - P4
     - The model's P1dB estimate, the outer devices' gate limit, read 0 to 1.9 dB above the
       transistors' P1dB, worst at ss_cold. With the driver's outputs doubled for the pair it reads
       0.2 dB under to 0.8 dB over
     - low
     - None. The held steps show txi's mean rising from 0.40 to 0.78 V near P1dB, which takes the
       overdrive of the on TX series device. The model carries no such bias shift, and the estimate
       is printed as a guide and never replaces the transient sweep
     - doc/model.md. Stated
   * - D1
     - With the .sp ports in the order TXP, ANTP, RXP, TXN, ANTN, RXN, scikit-rf's se2gmm(p=3)
       pairs the wrong ports: two halves with |S(ANT,TX)| = 0.85 give |Sdd21| = 0 and a false
       |Sdd11|, and every differential row and the mode conversion read the wrong pairs
     - high
     - The pair's decks number their ports TXP, TXN, ANTP, ANTN, RXP, RXN, and benches/dsparam.py,
       the model and the Touchstone script take the mixed-mode figures from scikit-rf alone
     - tests/test_dsparam.py: two identical halves give Sdd equal to a half's S at 100 ohm
       differential and 25 ohm common mode, and the wrong order fails that test; tests/test_model.py
       does the same for the model's pair. Met
   * - D2
     - A flat pair that repeats sw_core's labels lets Magic join the halves' nets of the same name
       (txi of P to txi of N) or rename one copy, so the probes, the well diodes and LVS read nets
       that do not exist
     - high
     - cells/sw_core_diff.spice names every net with its half's suffix and places each device as its
       own instance. layout/sw_core_diff.py labels the halves with the same suffixes and the pins
       TXP to RXN, with the shared lines on the axis. layout/extract.py stops on a device, a label or
       a net of the cell that is missing from the netlist it writes
     - LVS of sw_core_diff (80 devices, 13 ports), extract.py's checks (each stop was seen once on an
       altered netlist, doc/layout_diff.md), and the fault pair_pins_swapped.patch (the mirror
       copy's TXN and RXN labels swapped), which LVS catches. Met
   * - D3
     - The pair's compression runs, twice the devices and a bias constant 1.95 times a half's, would
       put CI near two hours
     - high
     - The pair's P1dB rows run at the corners, with mismatch judged on the balance rows. The
       compression decks start their held steps under the staircase's crossing
       (doc/failures/10_held_step_start.md), each from a preset bias (L1)
     - The CPU time of each compression run and of the whole CI is in doc/records.md. Met
   * - D4
     - Tying the switching bench's states to the pair's bias constant would make each run 27 to 40
       times longer
     - medium
     - The states stay 150 ns. Runs with 3 us states were to move the final levels by less than
       0.05 dB. At the default reltol the pair's RX level moved 0.083 dB at ss_cold, mostly the
       solver's error adding up over microseconds (L2); at reltol 1e-4 the levels lie within
       0.019 dB of the signed-off ones
     - doc/switching_states.md: the switch and the pair at tt, ss_cold and ss_hot. Met
   * - L1
     - The sign-off did not pass on a slower machine: on 8 cores ``.ci/run`` took 54 min 52 s and
       406 CPU-minutes, and serwell_diff failed with dp1db at ss_cold and dbody_float at three
       corners past their time-outs. make test ran the two whole-switch configurations at -j 8 each
       beside two hold runs, 16 to 18 ngspice on 8 cores
     - high
     - make test never runs more ngspice than the machine has cores: the two whole-switch
       configurations side by side at half the cores each, the holds after them. Each held step
       starts from a preset bias: VRF is held where the slope of its holding current puts its
       settled value, then let go, and the step is judged settled as before. The staircase takes
       0.5 dB steps near the fall. Each bench's minutes are at least three times its longest
       unloaded run
     - The whole run of 6d9708c (``.ci/run`` on a clean clone, 26 min 37 s and 155 CPU-minutes on
       8 cores, four configurations SIGNOFF PASS, five faults caught) and the table in
       doc/records.md, "The sign-off's cost": every P1dB and gain_db within 0.041 dB of the run of
       2682a5e, each compression run's CPU time. Met
   * - L2
     - The bias drift under a 0 dBm carrier was put on rectification, but was mostly the solver's:
       the switch at ss_cold, TX mode, no edge, 2 us, VRF fell 15.5 mV and the level rose 0.020 dB
       at the default reltol, against 3.4 mV and 0.005 dB at 1e-4
     - medium
     - None in the circuit. The 3 us states check ran again at reltol 1e-4, for the switch and the
       pair at tt, ss_cold and ss_hot: the final levels lie within 0.019 dB of the signed-off 150 ns
       states, and doc/failures/09_carrier_bias_drift.md says so
     - doc/switching_states.md. Met; the pending row switching_states:ss_cold is gone
   * - E1
     - A capacitance budget alone would be met by moving the fingers' current into li, unseen: the
       extraction is capacitance only and the path resistance counts full met1 strips and no li
     - high
     - Each device's strips (li, licon, mcon, met1, via1) are counted from the drawing and added to
       its nrd and nrs over the kit's rsh (swx_nrds, 479 ohm/sq at 2.5 um fingers), so every loss,
       isolation and reflection row sees them; extract.py prints each device's drawn R_on·C_off and
       stops over 1.95. The device is redrawn with 2.5 um fingers, met1 on half of each strip and
       the straps beyond the diffusion and over the rings: wiring 0.56 of C_off (from 1.2 to 1.4),
       drawn ratio 1.85 to 1.88 (from 2.57 with the old strips counted). The budget of 1.5 is not
       met: four drawings came no lower than 1.84, against li-to-li sidewall and the licons. The
       fault strips_full_met1 (M_RS1's met1 left full length) is caught by that stop
     - The whole run of 16a74f3 and doc/records.md, "The drawn switch device's R_on·C_off":
       TX-mode isolation 32.8 dB and RX-mode 26.9 dB at ss_hot (from 30.3 and 25.1), losses
       1.67 and 2.32 dB (from 1.44 and 1.99), P1dB 20.24 dBm at ss_hot (from 21.42). Every row
       met; not reached: the ratio of 1.5, the expected 34 and 28 dB of isolation, -10.5 dB of
       RX-mode ANT reflection and losses no worse than before
   * - E2
     - The pair's pin plan broke its symmetry: pins on opposite sides put hundreds of microns of
       feed on one half, against the 2 degree and 0.2 dB balance rows, and the feeds are in no row
     - high
     - Plan: the RF feeds drawn inside the leaf, each P feed the mirror image of its N feed, with
       length, R and L printed and budgeted
     - Not yet covered
   * - E3
     - The EN pull-down was not in the supply row, one long nfet is too strong, and an open MODE can
       hold an ungated inverter near its threshold
     - high
     - EN is pulled down by four nfets of W 0.5 and L 20 um in series (1.48 uA with EN high at
       1.98 V and -40 C, tt; W 0.42 stopped every ss run, doc/failures/13_pulldown_model_bin.md), and
       b = NAND(EN, a), so no stage on MODE conducts while EN is low. The idd benches sum the currents
       of VDD, EN and MODE and add a state with both pins undriven; the decode bench adds EN open
     - The rows pins_open, pins_open_checked, en_pull_down and idd of serwell and serwell_diff in the
       whole run of a22232b. Met
   * - E4
     - The whole macro's row would count the wells twice or lose them, and LVS could not read its
       schematic
     - high
     - Plan: the macros signed off on the project's own extraction, the top cell labelling every
       body, well and probed net, the macro's wells include written by its layout script, the top
       files including their children
     - Not yet covered
   * - E5
     - The driver's and ladder's matching geometry was not in their schematics: the replica MIMs are
       17.5 and 14 um squares, not the kit's unit, and the ladder drawn as units reads 63.4 um of
       resistor to netgen against one of 69.25 um in the schematic
     - medium
     - sw_bias.spice is seven and two units of l 9.06 um with a dummy at each end (VRF/VDD moved
       0.08 % or less at every corner), drawn with both groups' centroids at the centre of the row.
       The replica MIMs are drawn at their schematic sizes, their resistors as the arms' gate
       resistors, and each MIM is 1.6 times its arm's gate capacitance at ff with cap low
     - LVS of sw_driver and sw_bias, the rows gate_settle of sw_driver and vrf_ratio and
       vrf_ratio_mismatch of sw_bias, in the whole run of a22232b (doc/layout_driver.md,
       doc/layout_bias.md). Met
   * - M1
     - The redraw left the RX loss with the thinnest margin of any binding row: 2.321 dB against
       2.5 dB at ss_hot on the extracted core, 2.343 dB on the pair
     - medium
     - A loss budget of each path, term by term (doc/loss_budget.md, make loss-budget), then the RX
       pair drawn at 280 and 280 um in 4 um fingers: M_RS2's channel term fell from 0.718 to 0.541
       dB at 4.8 GHz. The licons counted into nrd and nrs stay, as a stated pessimism
     - il_rx of serwell and serwell_diff at every corner in the whole run of a229cde (2026-12-25; serwell SIGNOFF PASS, serwell_diff SIGNOFF FAIL on the pair's shorted sweep at ss_hot): worst 2.131 dB (switch) and 2.150 dB (pair), ss_hot. Budget 2.2 dB met
   * - M2
     - The sign-off's cost had no room: 159 to 210 CPU-minutes for the same work against 200, and
       the macros still to come
     - medium
     - The half's floating sweeps climb by a secant, the preset holds its solved bias through 10
       ohm after up to three moves, each settle check's windows keep away from the last stop, and
       the compression decks run with ngspice's bypass off, which had left bodies drifting
       (doc/failures/18_window_across_resume.md, 19_preset_soft_hold.md); no stack-split
       transient, and the holds in make test run for 1 us. On the drawing of 9163c3f the first
       three changes moved every P1dB and gain_db figure by 0.027 dB or less (doc/records.md)
     - Not met. The whole run of a229cde took 42 min 9 s and 257 CPU-minutes (user), against 170 and 30; the regrade, the stress benches (about 33 CPU-minutes at reltol 1e-4) and bypass off (about a quarter more an iteration) outweighed the cuts (doc/records.md)
   * - M3
     - At reltol 1e-3 the compression deck's bias drifts 90 mV in 4 us, so a body's forward bias
       read there carries the solver's drift
     - medium
     - The forward-bias row is read at reltol 1e-4 in the stress benches. At 1e-3 it read 7 and 18
       mV higher for the switch at tt and ss_hot and 36 mV for the pair at tt, on the drawing of
       9163c3f
     - fwd_bias of serwell and serwell_diff at every corner, reltol 1e-4, in the whole run of a229cde (2026-12-25; serwell SIGNOFF PASS, serwell_diff SIGNOFF FAIL on the pair's shorted sweep at ss_hot). Met
   * - F1
     - Grading to s <= 0.53 alone would not bring the body's forward bias at 14 dBm under 0.25 V:
       M_TH1 read 0.300 V at ss_hot
     - high
     - M_TH1 drawn 140 um in 5 um fingers over M_TH2 60 um: less p-well for each um of width, so
       a_th1 rose from 0.82 to 0.86 and s_th1 fell from 0.573 to 0.485 at ss_hot. A MIM across
       M_TH1 alone was tried and left (doc/records.md, "The stacks regraded")
     - fwd_bias of serwell and serwell_diff at every corner in the whole run of a229cde (2026-12-25; serwell SIGNOFF PASS, serwell_diff SIGNOFF FAIL on the pair's shorted sweep at ss_hot): worst 0.197 V (switch, M_TH1, ss_hot) and 0.042 V (pair). share_th1 of sw_core
       at every corner. Met
   * - F2
     - A macro with VSS away from the RF pins loses isolation that no row sees
     - high
     - Plan: a VSS pin each side of every RF pin and the returns' L in one run (the macro, step 9)
     - Not yet covered
   * - F3
     - "TX loss no worse" was already missed by the pair, and the plan's grading rule over-grades
     - medium
     - The exact rule C_1 = (1 - s)/s·(C_2 + C_m) used on the core bench's AC run; M_TS widened to
       185 um so that the pair stays under 1.68 dB with the wider M_TH1 and the RX pair
     - il_tx of serwell and serwell_diff in the whole run of a229cde (2026-12-25; serwell SIGNOFF PASS, serwell_diff SIGNOFF FAIL on the pair's shorted sweep at ss_hot): worst 1.652 dB (switch) and 1.657 dB (pair), ss_hot. Budget 1.68 dB met
   * - F4
     - P1dB budgets past the devices' rating ask for a figure no user may apply
     - medium
     - The rated power, every device's |Vds|, |Vgs| and |Vgd| within 1.95 V, is a project row and
       the datasheet generator states it beside P1dB, which stays printed
     - rated_power of serwell and serwell_diff at every corner in the whole run of a229cde (2026-12-25; serwell SIGNOFF PASS, serwell_diff SIGNOFF FAIL on the pair's shorted sweep at ss_hot): lowest 20.22 dBm (switch, ss_hot) and 23.56 dBm (pair). Met
