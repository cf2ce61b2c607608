Design review
=============

The architecture plan was reviewed before the design (R1 to R8), and the first cut was reviewed in
the same way (R9 to R16). P1 and P2 are the project's own cases from a second review of the plan.
D1 to D4 come from the third round, on the differential variant.
Each row gives the failing case, its severity, what was done, and the bench, figure or run that
shows where it stands. The figures quoted come from the runs named in the README's results.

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
     - Smallest wells and graded stacks (100/60 um and 280/220 um) give a >= 0.8 and s <= 0.55
       with the kit's well diodes
     - p1db at 14 dBm prints a_th1, s_th1, a_rs1, s_rs1 at every corner. Met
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
     - The pair's P1dB rows run at the corners, with mismatch judged on the balance rows. All four
       compression decks start their held steps 0.4 dB under the staircase's crossing, which reads
       0.15 to 0.6 dB high (doc/failures/10_held_step_start.md). serwell and serwell_diff run side
       by side in make test
     - dp1db took 203 to 571 s and dbody_float 645 and 882 s at ss_hot and ss_cold on a machine not
       fully loaded. The whole CI time is in the README. Met
   * - D4
     - Tying the switching bench's states to the pair's bias constant would make each run 27 to 40
       times longer
     - medium
     - The states stay 150 ns. A run with 3 us states on the pair at ss_cold was to move the final
       level by less than 0.05 dB. It moved the RX level by 0.083 dB and the TX level by 0.032 dB:
       the 0 dBm carrier moves VRF for microseconds (doc/failures/09_carrier_bias_drift.md)
     - doc/switching_states.md. The 150 ns states read the larger loss at tt, ss_cold and ss_hot,
       so the route rows judge the pair on the safe side. Unmet as stated, on signoff/pending
