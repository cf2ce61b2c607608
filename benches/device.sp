* device: one switch device at the corner's bias, at each finger that the core draws
.option num_threads=1
.param vrf={0.4*vdd/1.8}
.param wf=2.5 wd={4*wf}
* four fingers, sources outside, drains between, strips 0.29 um long
* pd and ps include the gate edge, as the kit's permod = 1 expects
.param adv={2*wf*0.29} asv={3*wf*0.29} pdv={4*(wf+0.29)} psv={6*(wf+0.29)}

* ON-RESISTANCE
* The arms are sized from R_on*W at ss_hot. Drain 1 mV above the source at VRF, body at DC ground.
Vsup sup 0 {vdd}
Vd1 d1 0 {vrf+1m}
Vs1 s1 0 {vrf}
Xm1 d1 sup s1 0 sky130_fd_pr__nfet_01v8 w={wd} l=0.15 nf=4 ad={adv} as={asv} pd={pdv} ps={psv} nrd={0.29/wd} nrs={0.29/wd}

* THRESHOLD
* constant current 100 nA*W/L, drain 50 mV above the source at VRF, body grounded
Vd2 d2 0 {vrf+0.05}
Vs2 s2 0 {vrf}
Vg2 g2 0 0
Xm2 d2 g2 s2 0 sky130_fd_pr__nfet_01v8 w={wd} l=0.15 nf=4 ad={adv} as={asv} pd={pdv} ps={psv} nrd={0.29/wd} nrs={0.29/wd}

* OFF CAPACITANCE, BODY FLOATING
* Gate and body through their resistors, a 12 x (wf + 0.5) um p-well in a 15 x (wf + 3.5) um deep
* n-well fed from VDD
Vd3 d3 0 dc {vrf} ac 1
Vs3 s3 0 dc {vrf}
Rg3 g3 0 10k
Rb3 b3 0 10k
Rw3 w3 sup 20k
Xm3 d3 g3 s3 b3 sky130_fd_pr__nfet_01v8 w={wd} l=0.15 nf=4 ad={adv} as={asv} pd={pdv} ps={psv} nrd={0.29/wd} nrs={0.29/wd}
Xpw3 b3 w3 serwell_pw2dn area={12*(wf+0.5)} perim={2*(12.5+wf)}
Xps3 0 w3 serwell_ps2dn area={15*(wf+3.5)} perim={2*(18.5+wf)}

* DRAIN-BODY JUNCTION
* gate, source and body held, so the body current is the junction's
Vd4 d4 0 dc {vrf} ac 1
Vs4 s4 0 dc {vrf}
Vb4 b4 0 0
Xm4 d4 0 s4 b4 sky130_fd_pr__nfet_01v8 w={wd} l=0.15 nf=4 ad={adv} as={asv} pd={pdv} ps={psv} nrd={0.29/wd} nrs={0.29/wd}

.control
set num_threads=1
* the 2.5 um finger's figures unsuffixed, the longer fingers' with their length
foreach f 2.5 4 5
  if $f eq 2.5
    set tag = ""
  else
    set tag = "_f$f"
  end
  alterparam wf = $f
  reset
  let wdv = 4 * $f
  op
  let ron_w = (1m/abs(i(vd1)))*wdv
  echo "ron_w_ohm_um$tag = $&ron_w"
  dc vg2 0 1.5 1m
  let ith = 100n*wdv/0.15
  let vt_raw = -1
  meas dc vt_raw when i(vd2)=-ith
  if vt_raw gt 0
    let vt = vt_raw - 0.4*v(sup)[0]/1.8
    echo "vt_v$tag = $&vt"
  end
  ac lin 1 4e9 4e9
  let coff = abs(imag(i(vs3)))/(2*pi*4e9)*1e15/wdv
  echo "coff_ff_um$tag = $&coff"
  let cj = abs(imag(i(vb4)))/(2*pi*4e9)*1e15/wdv
  echo "cj_ff_um$tag = $&cj"
  destroy all
end
.endc
.end
