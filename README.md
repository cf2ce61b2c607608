# Serwell

Serwell is a single-pole double-throw transmit/receive switch for the 3.1 to 4.8 GHz band of a
short-range UWB radio, on SKY130 (transistor-level IP on the open kit). It is a series-shunt switch
whose every device is an nfet_01v8 in its own deep n-well: body, deep n-well and gate each return
through a res_high_po resistor, so body and gate follow the RF swing and no junction forward-biases
on the negative half-cycle. The specification asks for at least 14 dBm of TX-mode input P1dB.

## Block diagram

```
            CB_TX                 TX series (1 dev)                 CB_ANT
  TX o--||--+ txi -----------------[ M_TS ]------------------ anti +--||--o ANT
            |                                                      |
       TX shunt (2 stacked)                                RX series (2 stacked)
       [ M_TH1 ] txm [ M_TH2 ]                             [ M_RS1 ] rxm [ M_RS2 ]
            | txb                                                  |       CB_RX
          = Cbyp_TX                                            rxi +--||--o RX
            |                                                      |
           VSS                                              RX shunt (1 dev)
                                                            [ M_RH ] rxb
                                                                   = Cbyp_RX
                                                                   |
                                                                  VSS
  sw_bias:   VDD -- 70k -- VRF (0.4 V at 1.8 V, 1.8 pF) -- 20k -- VSS ;  VDNW = VDD through 2k
  sw_core:   VRF -- 5k --> txi, anti, rxi, txb, rxb ;  20k across every switch device
  sw_driver: MODE, EN --> G_TXS, G_RXS, G_TXH, G_RXH (0 V or VDD), each through its arm's R_g to each
             gate (10k; 6.8k on the RX series arm), with non-overlap: a series gate turns on only
             once the other series gate is low, and each shunt switches with its own series arm
```

| pin | meaning |
|---|---|
| TX, ANT, RX | RF, 50 ohm, DC-blocked inside (7.2 pF MIM) |
| MODE | 1: TX to ANT; 0: ANT to RX |
| EN | 1: the mode above; 0: isolate (both series arms off, both shunt arms on) |
| VDD, VSS | 1.62 to 1.98 V; VSS is the substrate and RF ground |

## Results at the typical corner

Figures from the whole sign-off (`make test` on a clean clone of commit 00da770, 2026-12-23; 14 min 56 s on 8 cores), schematic netlist (no core is drawn yet). Worst of the band 3.1 to 4.8 GHz.

| row (limit) | tt | worst corner | status |
|---|---|---|---|
| TX-to-ANT insertion loss (<= 2.0 dB) | 1.10 dB | 1.37 dB, ss_hot | met |
| ANT-to-RX insertion loss (<= 2.5 dB) | 1.45 dB | 1.84 dB, ss_hot | met |
| TX-to-RX isolation, TX mode (>= 25 dB) | 38.3 dB | 35.9 dB, ss_hot | met |
| ANT reflection, TX mode (<= -9 dB) | -11.7 dB | -11.6 dB, ss_hot | met |
| TX-mode input P1dB at 4 GHz (>= 14 dBm) | not printed (24.5 dBm, unsettled) | 23.4 dBm settled at ff_hot; 23.3 dBm unsettled at ss_cold | open: review R3, bias drift at the last step |
| P1dB over the shorted netlist (>= 3 dB) | not printed (4.2 dB, unsettled) | 4.0 to 5.1 dB, unsettled | open: review R3 |
| supply current, tt, 1.62/1.98 V, -40/85 C (<= 40 uA) | 17.5 to 22.8 uA | 22.8 uA at 1.98 V, -40 C | met |
| model against transistors (<= 0.3 dB) | - | - | not built (pending) |
| stretch: P1dB (>= 16 dBm) | as P1dB | as P1dB | open: review R3 |
| stretch: switching time to 90 % (<= 20 ns) | 11.9 ns | 19.7 ns, ss_cold | met |

"Unsettled": the sweep measured a 1 dB crossing, but the bias at its last step still moved more than
2 mV over the step's last third (design review R3), so the bench does not print P1dB and the row
stands on signoff/pending; the crossing is printed under another name for information only. In the
30 mismatch samples at tt the unsettled crossings read 24.46 to 24.57 dBm. doc/review.md has the
review's findings. The project's own rows decode and decode_checked (the driver's truth table at
every corner, standing in for signoff's logic check, which a configuration of kind models without
Liberty does not run) were added after that run; they are met at all five corners, no output wrong of 16 (make test on
a clean clone of commit 195508e, 2026-12-23, 14 min 26 s).

## Sign-off

The project's sign-off is the machine's `signoff` command, a tool this project needs (it is not part
of the repository). `make test` runs `signoff run signoff/serwell.toml` and prints signoff/pending;
only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands
on signoff/pending, the list of every figure not met and every part not built yet. `.ci/run`
installs what the benches use (scikit-rf from PyPI) and calls `make test`.

| command | what it does |
|---|---|
| `make` | every bench at tt (no mismatch samples), then each bench's table |
| `make test` | the whole sign-off: five corners, 30 mismatch samples for P1dB, then the pending list |
| `make models` | writes build/models/serwell_wells.spice, the kit's well diodes with rs = 0 (scripts/well_diodes.py) |

## Layout of the repository

- `cells/`: one block a file, hand-written SPICE with the reason for each size beside its device:
  sw_tx_series, sw_rx_series, sw_tx_shunt, sw_rx_shunt, sw_driver (+ sw_driver.v, the decode),
  sw_bias, and the parents sw_core and serwell.
- `benches/`: plain ngspice decks, one for each row: sparam_tx, sparam_rx (+ sparam.py, scikit-rf),
  p1db and body_float (compress_net.inc, compress_sweep.inc), idd, switching (+ switching.py),
  device (R_on, C_off, threshold and junction figures for sizing), decode (the driver's truth table),
  figures.py (the post scripts' printing).
- `signoff/`: serwell.toml (kind models), the locked serwell.limits.toml, pending.
- `doc/`: review.md (the design review's findings R1 to R8 and where each stands),
  design_review.rst (cases of the second plan review), failures/ (one short note per design failure).
- `scripts/well_diodes.py`: the generated well-diode models (see doc/failures/05_well_diode_rs.md).

## Not built yet

The drawn core (gdstk layout, Magic DRC and extraction, netgen LVS, and every row on the extracted
core), the Python model (model_il row), the datasheet, and the differential variant. Each stands on
signoff/pending. Rules the drawn core must follow (doc/design_review.rst): extract wire resistance as
well as capacitance on the RF and ground nets and judge the RF rows on that netlist; run p1db and
body_float with both well models (Magic's and the kit's diodes) and judge on the worse, with no 20 %
switch between them.
