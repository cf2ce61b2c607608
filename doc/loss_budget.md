Made by `make loss-budget` on 2026-12-25, the work tree of commit 54a0769 with uncommitted changes: the model bench's parameters at ss_hot (`signoff sim signoff/serwell.toml model --corner ss_hot`), the core bench at ss_hot on the extracted core and on two copies of it with one element made ideal, and `python3 scripts/loss_budget.py`. The strips are M_TS 2.02, M_RS1 1.79, M_RS2 1.79 ohm as drawn; each feed resistor is 5.66 kohm at ss_hot (the kit's, in ngspice), to a VRF held near ground by its 1.8 pF.

**TX path, TX to ANT in TX mode, ss_hot** (dB)

| term | 3.1 GHz: dB | of it reflected | made ideal alone | 4.8 GHz: dB | of it reflected | made ideal alone |
|---|---|---|---|---|---|---|
| M_TS on, channel | 0.896 | 0.013 | 0.865 | 0.917 | 0.005 | 0.877 |
| M_TS on, strips | 0.172 | 0.003 | 0.160 | 0.177 | 0.002 | 0.162 |
| TX shunt stack off (M_TH1, M_TH2, txm, bypass), at txi | 0.031 | 0.016 | 0.040 | 0.043 | 0.028 | 0.059 |
| RX series stack off (M_RS1, M_RS2, rxm), at anti | 0.041 | 0.023 | 0.094 | 0.058 | 0.040 | 0.147 |
| M_RH on, carrying the RX stack's current | 0.002 | 0.000 | 0.004 | 0.004 | -0.001 | 0.009 |
| RX bypass (rxb) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| txi: feed resistor | 0.050 | -0.004 | 0.040 | 0.049 | -0.004 | 0.039 |
| txi: gate, body and well paths; bottom plate, routing | 0.109 | 0.064 | 0.134 | 0.159 | 0.114 | 0.198 |
| anti: feed resistor | 0.031 | -0.003 | 0.040 | 0.030 | -0.003 | 0.039 |
| anti: gate, body and well paths; bottom plate, routing | 0.072 | 0.037 | 0.145 | 0.100 | 0.066 | 0.214 |
| rxi: feed resistor | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| rxi: gate, body and well paths; bottom plate, routing | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | -0.001 |
| pads and top plates at TX, ANT, RX | 0.007 | 0.007 | 0.013 | 0.011 | 0.011 | 0.024 |
| DC block TX | 0.072 | 0.072 | 0.110 | 0.054 | 0.054 | 0.087 |
| DC block ANT | 0.050 | 0.050 | 0.115 | 0.035 | 0.035 | 0.091 |
| DC block RX | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| out of the isolated port (RX) | 0.002 | 0.000 |  | 0.004 | 0.000 |  |
| **sum of the terms** | 1.533 | |  | 1.641 | | |
| of which the reflection at the input (mismatch loss) | 0.278 | |  | 0.347 | | |
| the model's own loss | 1.533 | |  | 1.641 | | |
| transistors' S-parameters, the same netlist (model bench) | 1.528 | |  | 1.652 | | |
| difference, sum less transistors | 0.005 | |  | -0.011 | | |
| core bench, the core alone | 1.513 | |  | 1.643 | | |
| difference, sum less core bench | 0.020 | |  | -0.002 | | |

Reflection at the input -12.1 dB, -11.1 dB and at the output -11.8 dB, -10.8 dB (3.1 and 4.8 GHz); the rows' own reflections, projected on the whole, gather 0.84, 0.83 of it before they are scaled to it.

Worst point of the transistors' loss in 3.1 to 4.8 GHz: 1.652 dB; the core bench's il_tx_db 1.643 dB.

**RX path, ANT to RX in RX mode, ss_hot** (dB)

| term | 3.1 GHz: dB | of it reflected | made ideal alone | 4.8 GHz: dB | of it reflected | made ideal alone |
|---|---|---|---|---|---|---|
| M_RS1 on, channel | 0.553 | 0.015 | 0.517 | 0.565 | 0.010 | 0.525 |
| M_RS1 on, strips | 0.150 | 0.004 | 0.138 | 0.154 | 0.003 | 0.140 |
| M_RS2 on, channel | 0.534 | 0.022 | 0.518 | 0.541 | 0.021 | 0.527 |
| M_RS2 on, strips | 0.145 | 0.006 | 0.138 | 0.147 | 0.006 | 0.140 |
| rxm, the RX stack's mid node: gate, body and well paths, wiring | 0.075 | 0.021 | 0.108 | 0.093 | 0.040 | 0.148 |
| M_TS off, at anti | 0.069 | 0.049 | 0.109 | 0.107 | 0.088 | 0.185 |
| TX shunt stack on (M_TH1, M_TH2, txm), carrying M_TS's current | 0.007 | -0.001 | 0.012 | 0.015 | -0.004 | 0.027 |
| TX bypass (txb) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | -0.001 |
| M_RH off (and its bypass), at rxi | 0.010 | 0.006 | 0.026 | 0.014 | 0.011 | 0.042 |
| txi: feed resistor | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| txi: gate, body and well paths; bottom plate, routing | 0.000 | 0.000 | -0.001 | 0.000 | 0.000 | -0.002 |
| anti: feed resistor | 0.053 | -0.005 | 0.040 | 0.053 | -0.005 | 0.039 |
| anti: gate, body and well paths; bottom plate, routing | 0.130 | 0.070 | 0.155 | 0.188 | 0.128 | 0.234 |
| rxi: feed resistor | 0.029 | -0.003 | 0.041 | 0.028 | -0.003 | 0.039 |
| rxi: gate, body and well paths; bottom plate, routing | 0.063 | 0.033 | 0.141 | 0.090 | 0.060 | 0.209 |
| pads and top plates at TX, ANT, RX | 0.007 | 0.007 | 0.014 | 0.012 | 0.012 | 0.026 |
| DC block TX | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | -0.001 |
| DC block ANT | 0.079 | 0.079 | 0.124 | 0.061 | 0.061 | 0.100 |
| DC block RX | 0.049 | 0.049 | 0.116 | 0.034 | 0.034 | 0.093 |
| out of the isolated port (TX) | 0.009 | 0.000 |  | 0.022 | 0.000 |  |
| **sum of the terms** | 1.962 | |  | 2.123 | | |
| of which the reflection at the input (mismatch loss) | 0.351 | |  | 0.461 | | |
| the model's own loss | 1.962 | |  | 2.123 | | |
| transistors' S-parameters, the same netlist (model bench) | 1.954 | |  | 2.131 | | |
| difference, sum less transistors | 0.008 | |  | -0.008 | | |

Reflection at the input -11.1 dB, -10.0 dB and at the output -11.5 dB, -10.5 dB (3.1 and 4.8 GHz); the rows' own reflections, projected on the whole, gather 0.85, 0.84 of it before they are scaled to it.

Worst point of the transistors' loss in 3.1 to 4.8 GHz: 2.131 dB.

**One element made ideal on the core bench (TX mode, ss_hot)**: the loss it takes away (dB)

| made ideal | 3.1 GHz: model | core bench | 4.8 GHz: model | core bench |
|---|---|---|---|---|
| M_TS's strips | 0.160 | 0.159 | 0.162 | 0.161 |
| the three DC blocks | 0.202 | 0.204 | 0.169 | 0.169 |

**Each device 10 % wider, its R_on and C_off alone scaled**: change of each path's loss (dB)

| wider | TX path 3.1 GHz | RX path 3.1 GHz | TX path 4.8 GHz | RX path 4.8 GHz |
|---|---|---|---|---|
| M_TS | -0.090 | +0.013 | -0.091 | +0.022 |
| M_RS1 | +0.006 | -0.058 | +0.010 | -0.059 |
| M_RS2 | +0.002 | -0.058 | +0.004 | -0.059 |
| M_RS1 and M_RS2 | +0.009 | -0.117 | +0.015 | -0.119 |
| M_TH1 and M_TH2 | +0.003 | -0.001 | +0.004 | -0.001 |
| M_RH | +0.000 | +0.003 | +0.000 | +0.004 |
