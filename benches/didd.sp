* didd: supply current of the whole pair in each mode, and with MODE and EN undriven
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

* COPY WITH UNDRIVEN PINS
Xopen txpo txno antpo antno rxpo rxno modeo eno vddo 0 serwell_diff
Rtxpo txpo 0 50
Rtxno txno 0 50
Rantpo antpo 0 50
Rantno antno 0 50
Rrxpo rxpo 0 50
Rrxno rxno 0 50
Xwellso xopen.xcore.b_ts_p xopen.xcore.w_ts_p xopen.xcore.b_rs1_p xopen.xcore.w_rs1_p xopen.xcore.b_rs2_p
+ xopen.xcore.w_rs2_p xopen.xcore.b_th1_p xopen.xcore.w_th1_p xopen.xcore.b_th2_p xopen.xcore.w_th2_p
+ xopen.xcore.b_rh_p xopen.xcore.w_rh_p
+ xopen.xcore.b_ts_n xopen.xcore.w_ts_n xopen.xcore.b_rs1_n xopen.xcore.w_rs1_n xopen.xcore.b_rs2_n
+ xopen.xcore.w_rs2_n xopen.xcore.b_th1_n xopen.xcore.w_th1_n xopen.xcore.b_th2_n xopen.xcore.w_th2_n
+ xopen.xcore.b_rh_n xopen.xcore.w_rh_n 0
+ sw_core_diff_wells

.include benches/idd_measure.inc
.end
