* dswitching: switching time and edge leakage of the whole pair, antiphase carriers
.option num_threads=1
.include cells/serwell_diff.spice
.include benches/wells_diff.inc

* CARRIERS
* 0 dBm available in all from two 50 ohm sources in antiphase: atx / sqrt(2) = 0.447 V open circuit each
.param atx=0.632456 aant=0

Vdd vdd 0 {vdd}
Ven en 0 {vdd}

* PORTS AND PAIR
Vtxp txps 0 sin(0 {atx/sqrt(2)} 4e9)
Rtxp txps txp 50
Vtxn txns 0 sin(0 {-atx/sqrt(2)} 4e9)
Rtxn txns txn 50
Vantp antps 0 sin(0 {aant/sqrt(2)} 4e9)
Rantp antps antp 50
Vantn antns 0 sin(0 {-aant/sqrt(2)} 4e9)
Rantn antns antn 50
Rrxp rxp 0 50
Rrxn rxn 0 50
Xdut txp txn antp antn rxp rxn mode en vdd 0 serwell_diff

* DIFFERENTIAL PROBES
* ideal and unloading: ant and rx carry the pair's differential voltages for the shared measure
Eant ant 0 antp antn 1
Erx rx 0 rxp rxn 1

.include benches/switching_measure.inc
.end
