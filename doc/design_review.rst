Design review
=============

Findings of the design reviews of the architecture plan (R1 to R8 on the plan, R9 to R16 on the
first cut) and the project's own cases from a second review of the plan (P1, P2). Each row gives
the failing case, its severity, what was done, and the bench, figure or run that shows where it
stands. Figures quoted here are from the runs named in the README's results.

.. list-table::
   :header-rows: 1
   :widths: 5 28 7 30 30

   * - case
     - failing case
     - severity
     - fix, or the reason for none
     - covered by, and status
   * - R1
     - ANT reflection and RX loss budgeted on part of the network; TX mode at ss_hot and ff_hot, MIM
       low, the reflection reaches -8.4 dB
     - high
     - budget on the whole two-port; DC blocks 7.2 pF; each RF node under 150 fF with bottom plates
       and junctions, now from the extracted core
     - sparam_tx, sparam_rx (s_ant_db, il_db, c_txi_ff, c_anti_ff, c_rxi_ff) at every corner on the
       extracted core. Met
   * - R2
     - body share and stack split assumed; the outer off device opens at 12 to 15 dBm
     - high
     - smallest wells, graded stacks (100/60 um and 280/220 um), a >= 0.8 and s <= 0.55 from the
       kit's well diodes
     - p1db at 14 dBm prints a_th1, s_th1, a_rs1, s_rs1 at every corner. Met
   * - R3
     - compression steps timed from the wrong time constant; short steps read P1dB high
     - high
     - every single bias node under 100 ns (sw_core's feeds); superseded for the common mode by R9
       to R11
     - p1db, body_float hold counts and drift. Closed by R9 to R11
   * - R4
     - the sweep stopped at 22 dBm, inside the range where P1dB may lie
     - medium
     - staircase up to its first 1 dB fall, cap 27 dBm; P1dB only from a measured crossing
     - compress_sweep.inc. Met
   * - R5
     - a model bench on the arms can't follow the drawn core
     - medium
     - the model bench fits R_on, C_off and node capacitances to the netlist signed off, with the
       driver and ladder that the S-parameter rows use, so a slip in the bias moves the model too
     - benches/model.py, model_il: 0.001 to 0.005 dB at the five corners (doc/model.md). Met
   * - R6
     - both series arms conduct during a MODE edge; isolation falls to ~16 dB at ff_hot
     - medium
     - non-overlap in sw_driver from RC replicas of the series gates, each shunt switching with its
       series arm
     - switching: leak_db against leak_rxmode_db at every corner. Met
   * - R7
     - fast and hot at 1.62 V has the smallest off-state gate bias and was no corner
     - medium
     - ff_hot at 1.62 V, ff_hot_hv at 1.98 V
     - every row runs at the lock's five corners. Met
   * - R8
     - threshold and on-resistance misread; arms oversized
     - medium
     - widths from the device bench at ss_hot
     - device bench (make test runs it at tt). Met
   * - R9
     - the common mode of the five fed nodes settles with ~0.57 to 0.75 us; 110 ns steps never settle
     - high
     - no circuit change (the pole follows from a 20 uA ladder and 7 pF blocks); the benches hold
       the steps that define the crossing until settled
     - p1db, body_float at every corner and in 30 samples. Met
   * - R10
     - the drift test compared 2 ns means 35 ns apart and could not see an unsettled bias
     - high
     - two windows, each half the corner's own bias time constant (measured in the deck), must agree
       within 2 mV for txi, txb, b_th1 and b_rs1; extensions capped by count
     - p1db, body_float print each held step's hold count and drift; p1db_hold checks one point at
       tt and ss_hot for 4 us. Met
   * - R11
     - the held bracket may no longer straddle the 1 dB fall once settled
     - medium
     - from the held state, 0.25 dB steps toward the fall, each held until settled, until a settled
       pair straddles 1 dB
     - p1db, body_float. Met
   * - R12
     - no row for the main function on transistors
     - medium
     - route_tx, route_rx at every corner and route_tx_tt, route_rx_tt at typical, from the
       switching bench's final levels
     - switching at every corner. Met
   * - R13, P1
     - capacitance-only extraction hides the RF paths' wire resistance; 5 ohm would be 0.4 dB of TX
       loss
     - medium
     - extraction stays capacitance only; the RF paths and shunt returns are wide stacked metal, and
       layout/sw_core.py prints each path's metal and via resistance from its drawn squares
     - the README states them beside the loss rows (0.19 ohm on the TX path, 0.28 ohm on the RX
       path, and the diffusion contacts' 1.4 and 2.1 ohm, which the model does not carry either).
       Met; the pending row that asked for resistance extraction is replaced by this
   * - R14, P2
     - Magic's well capacitors have no diode for LVS, and adding the kit's diodes counts the wells
       twice; a switch between well models picks the favourable one
     - high
     - one well model, the kit's diodes, in one bench include written by the layout script at the
       drawn areas and perimeters; the extraction signed off drops Magic's well capacitors
     - doc/layout.md compares the two models at the drawn wells (the kit's is 1.5 to 2.5 times
       Magic's, so the body share is judged on the larger, which is the worse for it). Met; the
       pending row that asked for both models is replaced by this
   * - R15
     - probes into the arms vanish in the flat extraction; sw_core's schematic is incomplete
     - high
     - sw_core names txm and rxm, benches probe only its own nets, sw_core.spice includes its arms
     - LVS of sw_core; every bench runs on the extracted core. Met
   * - R16
     - 178 extracted transistors make the compression benches overrun CI
     - high
     - the project's own extraction (layout/extract.py): fingers merged into one nf instance a
       device, well capacitors removed; remade whenever the GDS changes
     - signoff's pex and lvs accept it; the whole run's time is in the README. Met
