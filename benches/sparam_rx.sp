* sparam_rx: whole switch in RX mode, S-parameters 3.1 to 4.8 GHz
.option num_threads=1
.param mode=0
.include benches/sparam_net.inc
.control
set num_threads=1
sp lin 18 3.1e9 4.8e9
wrdata sparam_rx.dat S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3

* through-path nodes to ground at 4 GHz, budget 150 fF each
ac lin 1 4e9 4e9
let c_anti_ff = abs(imag(i(vcn_anti)))/(2*pi*4e9)*1e15
let c_rxi_ff = abs(imag(i(vcn_rxi)))/(2*pi*4e9)*1e15
echo "c_anti_ff = $&c_anti_ff"
echo "c_rxi_ff = $&c_rxi_ff"
.endc
.end
