* idd: supply current of the whole switch in each mode
.option num_threads=1
.include cells/serwell.spice
.include benches/wells.inc

* SWITCH
Xdut tx ant rx mode en vdd 0 serwell

* RF PORTS
Rtx tx 0 50
Rant ant 0 50
Rrx rx 0 50

.include benches/idd_measure.inc
.end
