* idd: supply current of the whole switch in each mode, and with MODE and EN undriven
.option num_threads=1
.include cells/serwell.spice
.include benches/wells.inc

* SWITCH
Xdut tx ant rx mode en vdd 0 serwell

* RF PORTS
Rtx tx 0 50
Rant ant 0 50
Rrx rx 0 50

* COPY WITH UNDRIVEN PINS
Xopen txo anto rxo modeo eno vddo 0 serwell
Rtxo txo 0 50
Ranto anto 0 50
Rrxo rxo 0 50
Xwellso xopen.xcore.b_ts xopen.xcore.w_ts xopen.xcore.b_rs1 xopen.xcore.w_rs1 xopen.xcore.b_rs2
+ xopen.xcore.w_rs2 xopen.xcore.b_th1 xopen.xcore.w_th1 xopen.xcore.b_th2 xopen.xcore.w_th2
+ xopen.xcore.b_rh xopen.xcore.w_rh 0
+ sw_core_wells

.include benches/idd_measure.inc
.end
