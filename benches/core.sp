* core: sw_core alone in TX mode, S-parameters 3.1 to 4.8 GHz
.option num_threads=1
.include cells/sw_core.spice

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

Xdut tx ant rx g_txs g_rxs g_txh g_rxh vrf vdnw 0 sw_core
Xwells xdut.b_ts xdut.w_ts xdut.b_rs1 xdut.w_rs1 xdut.b_rs2 xdut.w_rs2
+ xdut.b_th1 xdut.w_th1 xdut.b_th2 xdut.w_th2 xdut.b_rh xdut.w_rh 0 sw_core_wells

V1 tx 0 dc 0 ac 1 portnum 1 z0 50
V2 ant 0 dc 0 ac 1 portnum 2 z0 50
V3 rx 0 dc 0 ac 1 portnum 3 z0 50

.control
set num_threads=1
sp lin 18 3.1e9 4.8e9
wrdata sparam_core.dat S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

* SHARES
* TX driven alone at 4 GHz, for each outer off device's share of its stack's swing and its body's
* share of its drain and source (benches/shares.py)
alter @v2[acmag] = 0
alter @v3[acmag] = 0
ac lin 1 4e9 4e9
wrdata shares.dat v(xdut.txi) v(xdut.txm) v(xdut.txb) v(xdut.b_th1)
+ v(xdut.anti) v(xdut.rxm) v(xdut.rxi) v(xdut.b_rs1)
.endc
.end
