* Compression bench circuit of the pair, TX mode
.include cells/serwell_diff.spice
.include benches/wells_diff.inc
.param fc=4e9

* SOLVER
* as in compress_net.inc
.option bypass=0 noopiter
.csparam vdd_v={vdd}

* SUPPLY AND MODE
Vdd vdd 0 {vdd}
Vmode mode 0 {vdd}
Ven en 0 {vdd}
Xdut txp txn antp antn rxp rxn mode en vdd 0 serwell_diff

* SOURCE AND LOADS
* Antiphase sources of 50 ohm, each of amplitude v(vamp) / sqrt(2): their available power together is
* v(vamp)^2 / (8 * 50 ohm), as in compress_net.inc, so the sweep's power steps are the total input.
.param tramp=5n
Vamp vamp 0 dc 0
Ramp vamp amp 1k
Camp amp 0 1p
Bsrc_p srcp 0 V = v(amp) / sqrt(2) * min(time / {tramp}, 1) * sin(2 * pi * fc * time)
Bsrc_n srcn 0 V = -v(amp) / sqrt(2) * min(time / {tramp}, 1) * sin(2 * pi * fc * time)
Rsrc_p srcp txp 50
Rsrc_n srcn txn 50
Rant_p antp 0 50
Rant_n antn 0 50
Rrx_p rxp 0 50
Rrx_n rxn 0 50

* bias time constant probe, zero outside ac: in phase at both halves, the common mode on VRF
Itau_p 0 xdut.xcore.txi_p dc 0 ac 1
Itau_n 0 xdut.xcore.txi_n dc 0 ac 1
.csparam tau_probes=2

* PHASORS
* in-phase and quadrature products, integrated over whole cycles by meas
.func qc(x) {x * cos(2 * pi * fc * time)}
.func qs(x) {x * sin(2 * pi * fc * time)}
* differential output over sqrt(2): its amplitude squared over 100 ohm is the power into 2 x 50 ohm
Bant_c ant_c 0 V = qc((v(antp) - v(antn)) / sqrt(2))
Bant_s ant_s 0 V = qs((v(antp) - v(antn)) / sqrt(2))

* BIAS PRESET
* held through vgpre siemens towards vvpre before each held step, zero outside
Vgpre vgpre 0 dc 0
Vvpre vvpre 0 dc 0
Bpre 0 xdut.vrf I = v(vgpre) * (v(vvpre) - v(xdut.vrf))

* BIAS PROBES
* P half; the halves carry the same bias, the rectified currents adding on the shared VRF
.include benches/lowpass.inc
Xlp1 xdut.xcore.txi_p lp_txi lowpass
Xlp2 xdut.xcore.txb_p lp_txb lowpass
Xlp3 xdut.xcore.b_th1_p lp_bth1 lowpass
Xlp4 xdut.xcore.b_rs1_p lp_brs1 lowpass
Xlp5 xdut.vrf lp_vrf lowpass
