* switching: switching time and edge leakage of the whole switch
.option num_threads=1
.include cells/serwell.spice
.include benches/wells.inc

* CARRIERS
* 0 dBm available from 50 ohm is 2 * sqrt(2 * 50 ohm * 1 mW) = 0.632 V open circuit
.param atx=0.632456 aant=0

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* MODE
* States of 150 ns with 100 ps edges, over four times the RF nodes' 36 ns bias time constant.
* Drive MODE through 100 ohm, as a pin driver would. An ideal source's corner straight into the
* driver's gates can stop ngspice on a timestep too small (seen at tt with the carrier off).
Vmode mode0 0 pwl(0 {vdd} 149.95n {vdd} 150.05n 0 299.95n 0 300.05n {vdd})
Rmode mode0 mode 100

* PORTS AND SWITCH
Vtx txs 0 sin(0 {atx} 4e9)
Rtx txs tx 50
Vant ants 0 sin(0 {aant} 4e9)
Rant ants ant 50
Rrx rx 0 50
Xdut tx ant rx mode en vdd 0 serwell

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* The carrier must come from the port whose path turns on. The first run, carrier at TX, gives the
* TX edge (MODE 0 to 1 at 300 ns) at ANT and the RX level through both edges. The second, carrier at
* ANT, gives the RX edge (MODE 1 to 0 at 150 ns) at RX. With steps of 5 ps, 50 a period, every
* figure at tt is within 0.03 dB and 0.1 ns of a 2.5 ps run, and the static levels within 0.25 dB
* of the S-parameters at 4 GHz.
save v(ant) v(rx)
tran 5p 450n 0 5p
wrdata switching_tx.dat v(ant) v(rx)

alterparam atx=0
alterparam aant=0.632456
reset
save v(rx)
tran 5p 300n 0 5p
wrdata switching_rx.dat v(rx)
.endc
.end
