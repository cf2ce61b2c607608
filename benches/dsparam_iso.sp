* dsparam_iso: whole pair in the isolate mode, S-parameters 3.1 to 4.8 GHz
.option num_threads=1
.param mode=1
.include benches/dsparam_net.inc
.control
set num_threads=1

* EN low: both series arms off, both shunt arms on, whatever MODE is
alter ven dc = 0
sp lin 18 3.1e9 4.8e9
wrdata dsparam_iso.dat S_1_1 S_1_2 S_1_3 S_1_4 S_1_5 S_1_6 S_2_1 S_2_2 S_2_3 S_2_4 S_2_5 S_2_6 S_3_1 S_3_2 S_3_3 S_3_4 S_3_5 S_3_6 S_4_1 S_4_2 S_4_3 S_4_4 S_4_5 S_4_6 S_5_1 S_5_2 S_5_3 S_5_4 S_5_5 S_5_6 S_6_1 S_6_2 S_6_3 S_6_4 S_6_5 S_6_6
.endc
.end
