Made by `make loss-budget` on 2026-12-25, the work tree of commit 9163c3f with uncommitted changes: the model bench's parameters at ss_hot (`signoff sim signoff/serwell.toml model --corner ss_hot`), the core bench at ss_hot on the extracted core and on two copies of it with one element made ideal, and `python3 scripts/loss_budget.py`. The strips are M_TS 2.07, M_RS1 1.34, M_RS2 1.70 ohm as drawn; each feed resistor is 5.66 kohm at ss_hot (the kit's, in ngspice), to a VRF held near ground by its 1.8 pF.

**TX path, TX to ANT in TX mode, ss_hot** (dB)

| term | 3.1 GHz: dB | of it reflected | made ideal alone | 4.8 GHz: dB | of it reflected | made ideal alone |
|---|---|---|---|---|---|---|
| M_TS on, channel | 0.920 | 0.015 | 0.887 | 0.943 | 0.006 | 0.899 |
| M_TS on, strips | 0.177 | 0.003 | 0.164 | 0.181 | 0.002 | 0.166 |
| TX shunt stack off (M_TH1, M_TH2, txm, bypass), at txi | 0.025 | 0.014 | 0.032 | 0.035 | 0.024 | 0.049 |
| RX series stack off (M_RS1, M_RS2, rxm), at anti | 0.039 | 0.022 | 0.090 | 0.055 | 0.039 | 0.141 |
| M_RH on, carrying the RX stack's current | 0.001 | 0.000 | 0.003 | 0.002 | -0.001 | 0.007 |
| RX bypass (rxb) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| txi: feed resistor | 0.050 | -0.004 | 0.040 | 0.049 | -0.004 | 0.039 |
| txi: gate, body and well paths; bottom plate, routing | 0.108 | 0.064 | 0.132 | 0.158 | 0.114 | 0.196 |
| anti: feed resistor | 0.031 | -0.003 | 0.040 | 0.030 | -0.003 | 0.039 |
| anti: gate, body and well paths; bottom plate, routing | 0.074 | 0.039 | 0.151 | 0.104 | 0.069 | 0.224 |
| rxi: feed resistor | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| rxi: gate, body and well paths; bottom plate, routing | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| pads and top plates at TX, ANT, RX | 0.006 | 0.006 | 0.012 | 0.011 | 0.011 | 0.022 |
| DC block TX | 0.072 | 0.072 | 0.110 | 0.054 | 0.054 | 0.086 |
| DC block ANT | 0.050 | 0.050 | 0.115 | 0.034 | 0.034 | 0.091 |
| DC block RX | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| out of the isolated port (RX) | 0.001 | 0.000 |  | 0.003 | 0.000 |  |
| **sum of the terms** | 1.553 | |  | 1.661 | | |
| of which the reflection at the input (mismatch loss) | 0.278 | |  | 0.346 | | |
| the model's own loss | 1.553 | |  | 1.661 | | |
| transistors' S-parameters, the same netlist (model bench) | 1.549 | |  | 1.671 | | |
| difference, sum less transistors | 0.004 | |  | -0.011 | | |
| core bench, the core alone | 1.532 | |  | 1.660 | | |
| difference, sum less core bench | 0.021 | |  | 0.001 | | |

Reflection at the input -12.1 dB, -11.2 dB and at the output -11.8 dB, -10.7 dB (3.1 and 4.8 GHz); the rows' own reflections, projected on the whole, gather 0.84, 0.83 of it before they are scaled to it.

Worst point of the transistors' loss in 3.1 to 4.8 GHz: 1.671 dB; the core bench's il_tx_db 1.660 dB.

**RX path, ANT to RX in RX mode, ss_hot** (dB)

| term | 3.1 GHz: dB | of it reflected | made ideal alone | 4.8 GHz: dB | of it reflected | made ideal alone |
|---|---|---|---|---|---|---|
| M_RS1 on, channel | 0.579 | 0.018 | 0.536 | 0.592 | 0.011 | 0.544 |
| M_RS1 on, strips | 0.111 | 0.004 | 0.101 | 0.114 | 0.003 | 0.102 |
| M_RS2 on, channel | 0.709 | 0.034 | 0.690 | 0.718 | 0.034 | 0.702 |
| M_RS2 on, strips | 0.136 | 0.007 | 0.129 | 0.138 | 0.007 | 0.131 |
| rxm, the RX stack's mid node: gate, body and well paths, wiring | 0.083 | 0.027 | 0.121 | 0.107 | 0.052 | 0.173 |
| M_TS off, at anti | 0.069 | 0.050 | 0.110 | 0.108 | 0.089 | 0.187 |
| TX shunt stack on (M_TH1, M_TH2, txm), carrying M_TS's current | 0.007 | -0.002 | 0.012 | 0.015 | -0.005 | 0.027 |
| TX bypass (txb) | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | -0.001 |
| M_RH off (and its bypass), at rxi | 0.009 | 0.006 | 0.026 | 0.014 | 0.011 | 0.043 |
| txi: feed resistor | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 |
| txi: gate, body and well paths; bottom plate, routing | 0.000 | 0.000 | -0.001 | 0.000 | 0.000 | -0.002 |
| anti: feed resistor | 0.055 | -0.005 | 0.041 | 0.054 | -0.006 | 0.039 |
| anti: gate, body and well paths; bottom plate, routing | 0.140 | 0.077 | 0.166 | 0.206 | 0.144 | 0.254 |
| rxi: feed resistor | 0.028 | -0.003 | 0.041 | 0.028 | -0.004 | 0.040 |
| rxi: gate, body and well paths; bottom plate, routing | 0.061 | 0.032 | 0.145 | 0.088 | 0.059 | 0.217 |
| pads and top plates at TX, ANT, RX | 0.006 | 0.006 | 0.013 | 0.011 | 0.011 | 0.024 |
| DC block TX | 0.000 | 0.000 | 0.000 | 0.000 | 0.000 | -0.001 |
| DC block ANT | 0.081 | 0.081 | 0.128 | 0.064 | 0.064 | 0.104 |
| DC block RX | 0.047 | 0.047 | 0.118 | 0.033 | 0.033 | 0.095 |
| out of the isolated port (TX) | 0.010 | 0.000 |  | 0.024 | 0.000 |  |
| **sum of the terms** | 2.134 | |  | 2.313 | | |
| of which the reflection at the input (mismatch loss) | 0.379 | |  | 0.501 | | |
| the model's own loss | 2.134 | |  | 2.313 | | |
| transistors' S-parameters, the same netlist (model bench) | 2.125 | |  | 2.321 | | |
| difference, sum less transistors | 0.008 | |  | -0.008 | | |

Reflection at the input -10.8 dB, -9.6 dB and at the output -11.3 dB, -10.3 dB (3.1 and 4.8 GHz); the rows' own reflections, projected on the whole, gather 0.84, 0.84 of it before they are scaled to it.

Worst point of the transistors' loss in 3.1 to 4.8 GHz: 2.321 dB.

**One element made ideal on the core bench (TX mode, ss_hot)**: the loss it takes away (dB)

| made ideal | 3.1 GHz: model | core bench | 4.8 GHz: model | core bench |
|---|---|---|---|---|
| M_TS's strips | 0.164 | 0.162 | 0.166 | 0.165 |
| the three DC blocks | 0.202 | 0.204 | 0.169 | 0.170 |

**Each device 10 % wider, its R_on and C_off alone scaled**: change of each path's loss (dB)

| wider | TX path 3.1 GHz | RX path 3.1 GHz | TX path 4.8 GHz | RX path 4.8 GHz |
|---|---|---|---|---|
| M_TS | -0.092 | +0.013 | -0.093 | +0.022 |
| M_RS1 | +0.006 | -0.057 | +0.009 | -0.057 |
| M_RS2 | +0.002 | -0.072 | +0.004 | -0.074 |
| M_RS1 and M_RS2 | +0.008 | -0.129 | +0.013 | -0.131 |
| M_TH1 and M_TH2 | +0.002 | +0.000 | +0.004 | -0.001 |
| M_RH | +0.000 | +0.003 | +0.000 | +0.004 |
