* sparam_modes: whole switch in TX, RX and isolate modes, S-parameters 1 to 10 GHz
.option num_threads=1
.param mode=1
.csparam vdd_level={vdd}
.include benches/sparam_net.inc

.control
set num_threads=1

* TX MODE
op
let gates = vector(4)
let gates[0] = v(xdut.g_txs)
let gates[1] = v(xdut.g_rxs)
let gates[2] = v(xdut.g_txh)
let gates[3] = v(xdut.g_rxh)
echo tx mode gates G_TXS G_RXS G_TXH G_RXH: $&gates V
sp lin 91 1e9 10e9
wrdata sparam_modes_tx.dat S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

* ISOLATE
alter ven dc = 0
op
let gates = vector(4)
let gates[0] = v(xdut.g_txs)
let gates[1] = v(xdut.g_rxs)
let gates[2] = v(xdut.g_txh)
let gates[3] = v(xdut.g_rxh)
echo isolate gates G_TXS G_RXS G_TXH G_RXH: $&gates V
sp lin 91 1e9 10e9
wrdata sparam_modes_iso.dat S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

* RX MODE
alter ven dc = $&vdd_level
alter vmode dc = 0
op
let gates = vector(4)
let gates[0] = v(xdut.g_txs)
let gates[1] = v(xdut.g_rxs)
let gates[2] = v(xdut.g_txh)
let gates[3] = v(xdut.g_rxh)
echo rx mode gates G_TXS G_RXS G_TXH G_RXH: $&gates V
sp lin 91 1e9 10e9
wrdata sparam_modes_rx.dat S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
.end
