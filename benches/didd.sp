* didd: supply current of the whole pair in each mode
.option num_threads=1
.include cells/serwell_diff.spice
.include benches/wells_diff.inc

* PAIR
Xdut txp txn antp antn rxp rxn mode en vdd 0 serwell_diff

* RF PORTS
Rtxp txp 0 50
Rtxn txn 0 50
Rantp antp 0 50
Rantn antn 0 50
Rrxp rxp 0 50
Rrxn rxn 0 50

.include benches/idd_measure.inc
.end
