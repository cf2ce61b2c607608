* TX, isolate and RX modes, 1 to 10 GHz, each to its own wrdata file; the including deck sets
* svec (the S vectors) and file_tx, file_iso and file_rx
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
wrdata $file_tx $svec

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
wrdata $file_iso $svec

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
wrdata $file_rx $svec
.endc
