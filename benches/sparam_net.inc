* sparam_net.inc: the circuit shared by the sparam_tx and sparam_rx benches, which set .param mode
* (1: TX, 0: RX) before including it. Ports TX = 1, ANT = 2, RX = 3 at 50 ohm, EN = 1.
* Review R1: a second copy, xcp, has its ports and its RF nodes txi, anti and rxi each moved by one AC
* source of the same 1 V, so that the current into an RF node is that node's admittance to ground
* alone (the row sum of the nodal admittance), bottom plates, junctions and wells included.
.include cells/serwell.spice
.include benches/wells.inc
.param vrf={0.4*vdd/1.8}
Vdd vdd 0 {vdd}
Vmode mode 0 {mode*vdd}
Ven en 0 {vdd}
Xdut tx ant rx mode en vdd 0 serwell
V1 tx 0 dc 0 ac 1 portnum 1 z0 50
V2 ant 0 dc 0 ac 1 portnum 2 z0 50
V3 rx 0 dc 0 ac 1 portnum 3 z0 50
Xcp ctx cant crx mode en vdd 0 serwell
Vcp1 ctx 0 dc 0 ac 1
Vcp2 cant 0 dc 0 ac 1
Vcp3 crx 0 dc 0 ac 1
Vcn_txi xcp.xcore.txi 0 dc {vrf} ac 1
Vcn_anti xcp.xcore.anti 0 dc {vrf} ac 1
Vcn_rxi xcp.xcore.rxi 0 dc {vrf} ac 1
Xwellscp xcp.xcore.b_ts xcp.xcore.w_ts xcp.xcore.b_rs1 xcp.xcore.w_rs1 xcp.xcore.b_rs2 xcp.xcore.w_rs2
+ xcp.xcore.b_th1 xcp.xcore.w_th1 xcp.xcore.b_th2 xcp.xcore.w_th2 xcp.xcore.b_rh xcp.xcore.w_rh 0
+ sw_core_wells
