.include cells/serwell.spice
.include benches/wells.inc
.param vrf={0.4*vdd/1.8}

* SWITCH
.include benches/sparam_supply.inc
Xdut tx ant rx mode en vdd 0 serwell

* PORTS
V1 tx 0 dc 0 ac 1 portnum 1 z0 50
V2 ant 0 dc 0 ac 1 portnum 2 z0 50
V3 rx 0 dc 0 ac 1 portnum 3 z0 50

* NODE CAPACITANCE COPY
* The copy's ports and its nodes txi, anti and rxi all move by the same 1 V AC, so the current into
* each node is its admittance to ground alone, bottom plates, junctions and wells included.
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
