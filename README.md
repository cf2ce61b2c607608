# Serwell

Serwell is a single-pole double-throw transmit/receive switch for the 3.1 to 4.8 GHz band of a
short-range UWB radio, on SKY130. It is a series-shunt switch whose every device is an nfet_01v8 in
its own deep n-well. Body, deep n-well and gate each return through a res_high_po resistor, so body
and gate follow the RF swing and no junction forward-biases on the negative half-cycle. That holds
the TX-mode input P1dB far above the 14 dBm that the specification asks for, where a plain bulk switch
compresses.

## Getting started

On a fresh machine with the SKY130 kit, ngspice, Magic, netgen, KLayout and the `signoff` command,
two commands do all the set-up and the work:

    make          # every bench at the typical corner (installs scikit-rf and gdstk if missing)
    make test     # the whole sign-off of both configurations, then the pending list

`make` draws the core, extracts it, and runs each bench once at tt. `make test` runs
`signoff run` on signoff/sw_core.toml and signoff/serwell.toml, and before them the benches that no
row reads. Only a last line of SIGNOFF PASS from `signoff run` is signed off (see Sign-off below).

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

The core (sw_core: the six switch devices, their resistors, the DC blocks and bypasses) is drawn by
layout/sw_core.py and signed off extracted; the driver and the ladder stay schematic.

![sw_core](doc/sw_core_layout.png)

## Results

Figures from single benches on the extracted core (`signoff sim`, 2026-12-24, before the whole
sign-off run): TX loss 1.16 dB at tt and 1.43 dB at ss_hot, ANT reflection -11.1 dB, P1dB 21.0 to
23.1 dBm at the five corners, 7.6 to 8.8 dB above the shorted netlist.

## Sign-off

The project's sign-off is the machine's `signoff` command, a tool this project needs and does not
contain. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that
everything that failed stands on signoff/pending, the list of every figure not met and every part not
built yet, which `make test` prints. `.ci/run` installs what the project uses (scikit-rf and gdstk from
PyPI) and calls `make test`.

There are two configurations. signoff/serwell.toml (kind models) holds every row of the specification
on the whole switch, with sw_core extracted and the driver and ladder as schematics.
signoff/sw_core.toml (kind analog) holds the drawn core: DRC in the kit's KLayout deck and Magic's
full rules, LVS against cells/sw_core.spice, and one row on the core alone. Both include their locked
limits files.

The extraction signed off is the project's own. layout/extract.py takes Magic's netlist of the GDS,
merges each device's fingers into one nf instance and removes the well capacitors, since every deck
places the kit's well diodes at the drawn wells (benches/wells.inc and the include that the layout
script writes). Extraction is capacitance only. The RF paths are wide stacked metal, and the layout
script prints their resistance from the drawn squares (doc/layout.md): 0.19 ohm from txi to anti
through M_TS and 0.28 ohm from anti to rxi, against 10 and 15 ohm of on-resistance, so about 0.02 dB
of TX loss and 0.02 dB of RX loss that the loss rows do not see.

Serwell has no synthesised logic (the driver's decode is two NAND2 and three inverters at transistor
level), so it has no logic fault and no OpenROAD flow; the decode bench checks the driver against
cells/sw_driver.v at every corner. It has no feedback amplifier and no self-biased block, so there is
no stability or start-up row.

| command | what it does |
|---|---|
| `make` | the layout, its extraction and every bench once at tt (no mismatch samples) |
| `make test` | the benches that no row reads, then `signoff run` on both configurations and the pending list |
| `make layout` | build/layout: the GDS, the wells include and the extracted netlist |
| `make hold` | the constant-power check of P1dB at tt and ss_hot (doc/p1db_hold.md), outside CI |
| `make plot` | doc/sw_core_layout.png, with KLayout's Python module ($PYTHON_EXE) |

## Repository

- `cells/`: one block a file, hand-written SPICE: the arms sw_tx_series, sw_rx_series, sw_tx_shunt,
  sw_rx_shunt, their parent sw_core, sw_driver (with sw_driver.v), sw_bias and the top level serwell.
- `layout/`: sw_core.py (gdstk), extract.py (the extraction signed off), plot.py.
- `benches/`: plain ngspice decks: sparam_tx, sparam_rx, core (with sparam.py), p1db and body_float
  (compress_net.inc, compress_sweep.inc), p1db_hold, idd, switching (switching.py), decode, device.
- `signoff/`: the two configurations, their locked limits files and the pending list.
- `records/`: configurations for runs outside CI (the corner crossings).
- `tests/faults/`: the planted faults, each a patch that signoff applies to a copy.
- `doc/`: design_review.rst (the review table), layout.md, crossings.md, p1db_hold.md, failures/
  (one short note for each design failure).
- `scripts/well_diodes.py`: the kit's well diodes with rs = 0, written at build time
  (doc/failures/05_well_diode_rs.md).

## Not built yet

The Python model (the model_il row), the datasheet and the differential variant. Each stands on
signoff/pending.
