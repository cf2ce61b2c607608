* device: one switch device (nfet_01v8, L 0.15 um, 2 fingers of 5 um) at the corner's bias
* Prints R_on*W, C_off per um with the body floating, the threshold with the source at VRF above a
* grounded body, and the drain-body junction capacitance per um. The arms are sized from its ss_hot run.
.option num_threads=1
.param vrf={0.4*vdd/1.8}
.param wd=10 wf=5
* Finger plan: source outside, one shared drain; diffusion 0.29 um long between gate and contact.
.param adv={wf*0.29} asv={2*wf*0.29} pdv={2*0.29+wd} psv={2*(wf+2*0.29)+wd}

* 1. On-resistance: gate at VDD, source at VRF, drain 1 mV above, body at DC ground.
Vsup sup 0 {vdd}
Vd1 d1 0 {vrf+1m}
Vs1 s1 0 {vrf}
Xm1 d1 sup s1 0 sky130_fd_pr__nfet_01v8 w={wd} l=0.15 nf=2 ad={adv} as={asv} pd={pdv} ps={psv} nrd={0.29/wd} nrs={0.29/wd}

* 2. Threshold: constant current 100 nA*W/L, drain 50 mV above source at VRF, body grounded.
Vd2 d2 0 {vrf+0.05}
Vs2 s2 0 {vrf}
Vg2 g2 0 0
Xm2 d2 g2 s2 0 sky130_fd_pr__nfet_01v8 w={wd} l=0.15 nf=2 ad={adv} as={asv} pd={pdv} ps={psv} nrd={0.29/wd} nrs={0.29/wd}

* 3. Off capacitance with the body floating: gate at 0 V through R_g, body to ground through R_b,
*    p-well in deep n-well (pw2dn), deep n-well to VDD through R_dnw and to substrate (ps2dn).
*    Planned well: device 10 um wide drawn in a p-well of 12 x 3 um inside a deep n-well of 15 x 6 um.
Vd3 d3 0 dc {vrf} ac 1
Vs3 s3 0 dc {vrf}
Rg3 g3 0 10k
Rb3 b3 0 10k
Rw3 w3 sup 20k
Xm3 d3 g3 s3 b3 sky130_fd_pr__nfet_01v8 w={wd} l=0.15 nf=2 ad={adv} as={asv} pd={pdv} ps={psv} nrd={0.29/wd} nrs={0.29/wd}
Xpw3 b3 w3 serwell_pw2dn area=36 perim=30
Xps3 0 w3 serwell_ps2dn area=90 perim=42

* 4. Drain-body junction: drain driven, gate, source and body held; the body current is the junction's.
Vd4 d4 0 dc {vrf} ac 1
Vs4 s4 0 dc {vrf}
Vb4 b4 0 0
Xm4 d4 0 s4 b4 sky130_fd_pr__nfet_01v8 w={wd} l=0.15 nf=2 ad={adv} as={asv} pd={pdv} ps={psv} nrd={0.29/wd} nrs={0.29/wd}

.control
set num_threads=1
op
let ron_w_ohm_um = (1m/abs(i(vd1)))*10
echo "ron_w_ohm_um = $&ron_w_ohm_um"
dc vg2 0 1.5 1m
let ith = 100n*10/0.15
meas dc vt_raw when i(vd2)=-ith
let vt_v = vt_raw - 0.4*v(sup)[0]/1.8
echo "vt_v = $&vt_v"
ac lin 1 4e9 4e9
let coff_ff_um = abs(imag(i(vs3)))/(2*pi*4e9)*1e15/10
echo "coff_ff_um = $&coff_ff_um"
let cj_ff_um = abs(imag(i(vb4)))/(2*pi*4e9)*1e15/10
echo "cj_ff_um = $&cj_ff_um"
.endc
.end
