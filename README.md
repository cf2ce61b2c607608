# Serwell

Serwell is a single-pole double-throw transmit/receive switch for the 3.1 to 4.8 GHz band of a
short-range UWB radio, on SKY130. It is a series-shunt switch whose every device is an nfet_01v8 in
its own deep n-well. Body, deep n-well and gate each return through a res_high_po resistor, so body
and gate follow the RF swing and no junction forward-biases on the negative half-cycle. That holds
the TX-mode input P1dB far above the 14 dBm that the specification asks for, where a plain bulk switch
compresses.

## Getting started

On a fresh machine with the SKY130 kit, ngspice, Magic, netgen, KLayout and the `signoff` command,
these commands do all the set-up and the work:

    make               # every bench at the typical corner (installs scikit-rf and gdstk if missing)
    make test-model    # the model's own tests
    make test-scripts  # the record scripts' and the datasheet generator's tests
    make test          # the pending list, then the whole sign-off of both configurations

`make` draws the core, extracts it, and runs each bench once at tt. `make test` runs the benches
that no row reads, prints signoff/pending, and then runs `signoff run` on signoff/sw_core.toml and
signoff/serwell.toml (see Sign-off below).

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
             gate (10k; 5.6k on the RX series arm), with non-overlap: a series gate turns on only
             once the other series gate is low, and each shunt switches with its own series arm
```

| pin | meaning |
|---|---|
| TX, ANT, RX | RF, 50 ohm, DC-blocked inside (7.2 pF MIM) |
| MODE | 1 connects TX to ANT, 0 connects ANT to RX |
| EN | 1 enables the mode above, 0 isolates (both series arms off, both shunt arms on) |
| VDD, VSS | 1.62 to 1.98 V, with VSS as the substrate and RF ground |

The core, sw_core, holds the six switch devices, their resistors, the DC blocks and the bypasses.
It is drawn by layout/sw_core.py and signed off as extracted, while the driver and the ladder stay
schematic.

![sw_core](doc/sw_core_layout.png)

## Results

The whole sign-off was run by `.ci/run` on a clean clone of commit b460225 on 2026-12-24, and took
29 min 54 s on 8 cores. sw_core and serwell both ended SIGNOFF PASS, and all three faults were
caught. Every figure but the model's equals the run of commit 84e7816, since the circuit has not
changed. Every figure below is on the extracted core, with the driver and the ladder as schematics.
signoff marks each row "met on the schematic" because those two blocks are not drawn. Band figures
are the worst point of 3.1 to 4.8 GHz.

| row (limit) | tt | worst | where |
|---|---|---|---|
| TX-to-ANT insertion loss (<= 2.0 dB) | 1.17 dB | 1.43 dB | ss_hot |
| ANT-to-RX insertion loss (<= 2.5 dB) | 1.58 dB | 1.98 dB | ss_hot |
| TX-to-RX isolation, TX mode (>= 25 dB) | 32.3 dB | 30.3 dB | ss_hot |
| ANT reflection, TX mode (<= -9 dB) | -11.1 dB | -11.0 dB | ss_hot |
| TX-mode input P1dB at 4 GHz (>= 14 dBm) | 22.49 dBm, 22.44 to 22.54 in 30 samples | 20.96 dBm | ss_hot |
| P1dB over the shorted netlist (>= 3 dB) | 8.34 dB | 7.59 dB | ss_cold |
| supply current, tt at 1.62/1.98 V and -40/85 C (<= 40 uA) | 17.5 to 22.8 uA | 22.8 uA | 1.98 V, -40 C |
| route TX, level at ANT after a MODE edge (>= -2.0 dB) | -1.13 dB | -1.38 dB | ss_hot |
| route RX, level at RX after a MODE edge (>= -2.5 dB) | -1.54 dB | -1.93 dB | ss_hot |
| drawn core alone, TX loss (<= 2.0 dB, sw_core.toml) | 1.16 dB | 1.43 dB | ss_hot |
| model against transistors, 4 GHz (<= 0.3 dB) | 0.0031 dB | 0.0045 dB | ff_hot |
| stretch: P1dB (>= 16 dBm) | 22.49 dBm | 20.96 dBm | ss_hot |
| stretch: switching time to 90 % (<= 20 ns) | 12.0 ns | 19.9 ns | ss_cold |

P1dB is printed only from a settled pair of 0.25 dB steps that straddle the 1 dB fall. The staircase
runs up to its first 1 dB fall, then each step near the fall is held until the means of txi, txb and
the outer bodies move less than 2 mV between two windows of half the corner's bias time constant
(0.50 us at ff to 0.78 us at ss_hot, measured in the deck). The staircase's own crossing reads 0.2 to
0.4 dB higher (p1db_staircase_dbm). A 5 us constant-power run at the printed P1dB drops 1.00 to 1.02 dB
from small signal at tt and ss_hot (doc/p1db_hold.md). At 14 dBm the outer off devices' body shares
are 0.85 to 0.90 and their stack splits 0.49 to 0.52.

The compression curves (doc/records.md) show where the kit's models stop being valid. Their range for
nfet_01v8 is 1.95 V across any two terminals and 0.3 V of forward body bias. The outer TX shunt
device's drain-source peak passes 1.95 V at 20.4 dBm at tt and 19.8 dBm at ss_hot, and the bodies pass
0.3 V of forward bias from 16 and 15 dBm. The P1dB figures above therefore lie outside that range,
while at the specification's 14 dBm every device stays inside it (0.81 to 0.85 V across the outer
shunt device, 0.17 to 0.24 V of forward bias).

Each RF node carries 100 to 136 fF to ground on the extracted core (c_txi_ff, c_anti_ff, c_rxi_ff),
under the 150 fF budget. The capacitance-only extraction leaves out the RF paths' wiring resistance.
From the drawn squares (doc/layout.md), metal and vias add 0.19 ohm from txi to anti and 0.28 ohm
from anti to rxi, worth about 0.02 dB on each loss row. The diffusion contacts, at the tech file's
185 ohm a licon, add 1.4 and 2.1 ohm that the device model does not carry either. That is about 0.12
and 0.17 dB, which still leaves both loss rows met. Most of the run's CPU time goes to compression,
in 35 p1db sweeps of 3.5 to 5 minutes each and five body_float runs of 5 to 7.5 minutes. The
S-parameter, supply, decode and switching benches take under 5 minutes together.

## Sign-off

The project's sign-off is the machine's `signoff` command, a tool this project needs and does not
contain. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
everything that failed stands on signoff/pending, the list of every figure not met and every part not
built yet, which `make test` prints. `.ci/run` installs what the project uses (scikit-rf, gdstk and
matplotlib from PyPI) and calls `make test-model`, `make test-scripts` and `make test`.

There are two configurations. signoff/serwell.toml (kind models) holds every row of the specification
on the whole switch, with sw_core extracted and the driver and ladder as schematics.
signoff/sw_core.toml (kind analog) holds the drawn core: DRC in the kit's KLayout deck and Magic's
full rules, LVS against cells/sw_core.spice, and one row on the core alone. Both include their locked
limits files.

The extraction signed off is the project's own. layout/extract.py takes Magic's netlist of the GDS,
merges each device's fingers into one nf instance and removes the well capacitors, since every deck
places the kit's well diodes at the drawn wells (benches/wells.inc and the include that the layout
script writes). Extraction is capacitance only. The RF paths are wide stacked metal, and the layout
script prints their resistance from the drawn squares (see Results).

Three planted faults, each a patch that signoff applies to a copy, show that the checks catch a
designer's slip:

| fault | slip | caught by |
|---|---|---|
| tests/faults/ladder_top_copied.patch | the ladder's top resistor copied from the bottom one | supply current (idd) |
| tests/faults/ladder_upside_down.patch | the ladder drawn upside down, which puts VRF at 1.4 V and takes the model's R_on of the TX series device from 6.8 ohm to 29 kohm at tt | TX loss (il_tx) |
| tests/faults/layout_slip.patch | the resistors' rpm implant left out | LVS (sw_core.toml), while both DRC decks pass |

Serwell has no synthesised logic, so it has no logic fault and no OpenROAD flow. The driver's decode
is a few NAND2 gates and inverters at transistor level, and the decode bench checks it against
cells/sw_driver.v at every corner. Serwell has no feedback amplifier and no self-biased block, so it
has no stability or start-up row.

## Model

model/serwell_model.py is the switch as a small network of the on devices' R_on, the off devices'
C_off, each node's capacitance to ground, the DC blocks and the bypasses, in TX and RX mode. It gives
loss, isolation and return loss over frequency, and a P1dB estimate from the gate and junction limits
of the outer off devices. The model bench fits it at each corner to the circuit that the S-parameter
rows judge and compares its losses at 4 GHz with the transistors' (doc/model.md). `make test-model`
runs its tests on the cases in tests/cases/.

| command | what it does |
|---|---|
| `make` | the layout, its extraction and every bench once at tt (no mismatch samples) |
| `make test` | the benches that no row reads, the pending list, then `signoff run` on both configurations |
| `make layout` | build/layout: the GDS, the wells include and the extracted netlist |
| `make test-model` | the model's tests (also run by `.ci/run`) |
| `make test-scripts` | the tests of the record scripts and the datasheet generator (also run by `.ci/run`) |
| `make hold` | the constant-power check of P1dB at tt and ss_hot (doc/p1db_hold.md), outside CI |
| `make sparams` | Touchstone files of the TX, RX and isolate modes at every corner, build/sparams/ |
| `make records` | the model's sweeps (records/model_sweep.csv) and the transistors' compression curves at tt and ss_hot (records/compression_*.csv), outside CI (doc/records.md) |
| `make datasheet` | doc/datasheet.md and its curves, from the last whole run and the records |
| `make plot` | doc/sw_core_layout.png, with KLayout's Python module ($PYTHON_EXE) |

## Repository

- `cells/` holds one block a file in hand-written SPICE: the arms sw_tx_series, sw_rx_series,
  sw_tx_shunt, sw_rx_shunt, their parent sw_core, sw_driver (with sw_driver.v), sw_bias and the top
  level serwell.
- `layout/` holds sw_core.py (gdstk), extract.py (the extraction signed off) and plot.py.
- `model/` holds serwell_model.py, the switch model.
- `benches/` holds plain ngspice decks: sparam_tx, sparam_rx, core (with sparam.py), p1db and
  body_float (compress_net.inc, compress_sweep.inc), p1db_hold, idd, switching (switching.py),
  decode, device, the model bench (model.py and its model_*.inc), and the record benches
  sparam_modes (touchstone.py) and compress_curve (compress_curve.py).
- `signoff/` holds the two configurations, their locked limits files and the pending list.
- `records/` holds results and configurations of runs outside CI (corner crossings, model sweeps,
  compression curves).
- `tests/` holds the tests of the model (test_model.py), of the record scripts (test_records.py) and
  of the datasheet generator (test_datasheet.py), their inputs in cases/, and the planted faults in
  faults/.
- `doc/` holds datasheet.md and its curves (written by scripts/datasheet.py from datasheet.md.in),
  design_review.rst (the review table), model.md, records.md, layout.md, crossings.md, p1db_hold.md
  and failures/ (one short note for each design failure).
- `scripts/` holds datasheet.py and well_diodes.py, which writes the kit's well diodes with rs = 0
  at build time (doc/failures/05_well_diode_rs.md).

## Not built yet

The differential variant is not built, since the specification defers it. It stands on
signoff/pending.
