* sparam_iso: whole switch in the isolate mode, S-parameters 3.1 to 4.8 GHz
.option num_threads=1
.param mode=1
.include benches/sparam_net.inc
.control
set num_threads=1

* EN low: both series arms off, both shunt arms on, whatever MODE is
alter ven dc = 0
sp lin 18 3.1e9 4.8e9
wrdata sparam_iso.dat S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
.end
