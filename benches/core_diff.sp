* core_diff: sw_core_diff alone in TX mode, S-parameters 3.1 to 4.8 GHz
.option num_threads=1
.include cells/sw_core_diff.spice

* Bias through the ladder's own source impedances (70k // 20k, and the well feed's 2k)
Vvrf vrf0 0 {0.4*vdd/1.8}
Rvrf vrf0 vrf 15.6k
Vdnw vdnw0 0 {vdd}
Rdnw vdnw0 vdnw 2k

* Gates at the rails, TX mode
Vtxs g_txs 0 {vdd}
Vrxs g_rxs 0 0
Vtxh g_txh 0 0
Vrxh g_rxh 0 {vdd}

Xdut txp txn antp antn rxp rxn g_txs g_rxs g_txh g_rxh vrf vdnw 0 sw_core_diff
Xwells xdut.b_ts_p xdut.w_ts_p xdut.b_rs1_p xdut.w_rs1_p xdut.b_rs2_p xdut.w_rs2_p
+ xdut.b_th1_p xdut.w_th1_p xdut.b_th2_p xdut.w_th2_p xdut.b_rh_p xdut.w_rh_p
+ xdut.b_ts_n xdut.w_ts_n xdut.b_rs1_n xdut.w_rs1_n xdut.b_rs2_n xdut.w_rs2_n
+ xdut.b_th1_n xdut.w_th1_n xdut.b_th2_n xdut.w_th2_n xdut.b_rh_n xdut.w_rh_n 0 sw_core_diff_wells

* PORTS, numbered so that neighbours pair into differential ports
V1 txp 0 dc 0 ac 1 portnum 1 z0 50
V2 txn 0 dc 0 ac 1 portnum 2 z0 50
V3 antp 0 dc 0 ac 1 portnum 3 z0 50
V4 antn 0 dc 0 ac 1 portnum 4 z0 50
V5 rxp 0 dc 0 ac 1 portnum 5 z0 50
V6 rxn 0 dc 0 ac 1 portnum 6 z0 50

.control
set num_threads=1
sp lin 18 3.1e9 4.8e9
wrdata dsparam_core.dat S_1_1 S_1_2 S_1_3 S_1_4 S_1_5 S_1_6 S_2_1 S_2_2 S_2_3 S_2_4 S_2_5 S_2_6
+ S_3_1 S_3_2 S_3_3 S_3_4 S_3_5 S_3_6 S_4_1 S_4_2 S_4_3 S_4_4 S_4_5 S_4_6
+ S_5_1 S_5_2 S_5_3 S_5_4 S_5_5 S_5_6 S_6_1 S_6_2 S_6_3 S_6_4 S_6_5 S_6_6
.endc
.end
