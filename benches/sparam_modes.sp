* sparam_modes: whole switch in TX, RX and isolate modes, S-parameters 1 to 10 GHz
.option num_threads=1
.param mode=1
.csparam vdd_level={vdd}
.include benches/sparam_net.inc

.control
set svec = ( S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3 )
set file_tx = sparam_modes_tx.dat
set file_iso = sparam_modes_iso.dat
set file_rx = sparam_modes_rx.dat
.endc
.include benches/sparam_modes.inc
.end
