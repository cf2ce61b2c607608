* sparam_tx: S-parameters of the whole switch in TX mode, 3.1 to 4.8 GHz in 0.1 GHz steps (4.0 GHz on
* the grid), from ngspice's .sp analysis. benches/sparam.py reads the S-matrix with scikit-rf and
* prints il_db (TX to ANT), iso_db (TX to RX), s_ant_db and s_tx_db, each the worst in the band.
* Review R1: prints the capacitance to ground at 4 GHz of the through path's nodes, txi and anti
* (budget 150 fF each); rxi is printed by sparam_rx, where it is on the through path.
.option num_threads=1
.param mode=1
.include benches/sparam_net.inc
.control
set num_threads=1
sp lin 18 3.1e9 4.8e9
wrdata sparam_tx.dat S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
ac lin 1 4e9 4e9
let c_txi_ff = abs(imag(i(vcn_txi)))/(2*pi*4e9)*1e15
let c_anti_ff = abs(imag(i(vcn_anti)))/(2*pi*4e9)*1e15
echo "c_txi_ff = $&c_txi_ff"
echo "c_anti_ff = $&c_anti_ff"
.endc
.end
