.include cells/serwell_diff.spice
.include benches/wells_diff.inc

* PAIR
.include benches/sparam_supply.inc
Xdut txp txn antp antn rxp rxn mode en vdd 0 serwell_diff

* PORTS
* Neighbouring ports form a pair, as scikit-rf's se2gmm reads them
V1 txp 0 dc 0 ac 1 portnum 1 z0 50
V2 txn 0 dc 0 ac 1 portnum 2 z0 50
V3 antp 0 dc 0 ac 1 portnum 3 z0 50
V4 antn 0 dc 0 ac 1 portnum 4 z0 50
V5 rxp 0 dc 0 ac 1 portnum 5 z0 50
V6 rxn 0 dc 0 ac 1 portnum 6 z0 50
