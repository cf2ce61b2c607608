* switching: switching time and edge leakage of the whole switch
.option num_threads=1
.include cells/serwell.spice
.include benches/wells.inc

* CARRIERS
* 0 dBm available from 50 ohm is 2 * sqrt(2 * 50 ohm * 1 mW) = 0.632 V open circuit
.param atx=0.632456 aant=0

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* PORTS AND SWITCH
Vtx txs 0 sin(0 {atx} 4e9)
Rtx txs tx 50
Vant ants 0 sin(0 {aant} 4e9)
Rant ants ant 50
Rrx rx 0 50
Xdut tx ant rx mode en vdd 0 serwell

.include benches/switching_measure.inc
.end
