* dsparam_modes: whole pair in TX, RX and isolate modes, S-parameters 1 to 10 GHz
.option num_threads=1
.param mode=1
.csparam vdd_level={vdd}
.include benches/dsparam_net.inc

.control
set svec = ( S_1_1 S_1_2 S_1_3 S_1_4 S_1_5 S_1_6 S_2_1 S_2_2 S_2_3 S_2_4 S_2_5 S_2_6 S_3_1 S_3_2 S_3_3 S_3_4 S_3_5 S_3_6 S_4_1 S_4_2 S_4_3 S_4_4 S_4_5 S_4_6 S_5_1 S_5_2 S_5_3 S_5_4 S_5_5 S_5_6 S_6_1 S_6_2 S_6_3 S_6_4 S_6_5 S_6_6 )
set file_tx = dsparam_modes_tx.dat
set file_iso = dsparam_modes_iso.dat
set file_rx = dsparam_modes_rx.dat
.endc
.include benches/sparam_modes.inc
.end
