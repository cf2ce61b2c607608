* Compression bench circuit, TX mode
.include cells/serwell.spice
.include benches/wells.inc
.param fc=4e9

* SOLVER
* bypass is off, although it saved a quarter of the time: the devices it skipped left a floating
* body or deep n-well drifting 2 to 3 mV every half time constant at some held steps, which never
* settled. reltol stays at its default: at 3e-3 the held gain near the 1 dB fall came out 0.1 dB
* off a constant-power run. noopiter starts the operating point in gmin stepping: from a plain
* Newton start the pair at ss_cold ended true gmin stepping on a false point, VDNW at 0.75 V, once
* two probes were added.
.option bypass=0 noopiter
.csparam vdd_v={vdd}

* SUPPLY AND MODE
Vdd vdd 0 {vdd}
Vmode mode 0 {vdd}
Ven en 0 {vdd}
Xdut tx ant rx mode en vdd 0 serwell

* SOURCE AND LOADS
* Available power v(vamp)^2 / (8 * 50 ohm). The amplitude follows vamp through 1 ns and rises over
* the first tramp of a run. Started from the operating point, even ramped, 24.5 dBm stops the solver
* at b_ts; the sweep reaches such powers from below.
.param tramp=5n
Vamp vamp 0 dc 0
Ramp vamp amp 1k
Camp amp 0 1p
Bsrc src 0 V = v(amp) * min(time / {tramp}, 1) * sin(2 * pi * fc * time)
Rsrc src tx 50
Rant ant 0 50
Rrx rx 0 50

* bias time constant probe, zero outside ac
Itau 0 xdut.xcore.txi dc 0 ac 1
.csparam tau_probes=1

* PHASORS
* in-phase and quadrature products, integrated over whole cycles by meas
.func qc(x) {x * cos(2 * pi * fc * time)}
.func qs(x) {x * sin(2 * pi * fc * time)}
Bant_c ant_c 0 V = qc(v(ant))
Bant_s ant_s 0 V = qs(v(ant))

* BIAS PRESET
* held through vgpre siemens towards vvpre before each held step, zero outside
Vgpre vgpre 0 dc 0
Vvpre vvpre 0 dc 0
Bpre 0 xdut.vrf I = v(vgpre) * (v(vvpre) - v(xdut.vrf))

* BIAS PROBES
.include benches/lowpass.inc
Xlp1 xdut.xcore.txi lp_txi lowpass
Xlp2 xdut.xcore.txb lp_txb lowpass
Xlp3 xdut.xcore.b_th1 lp_bth1 lowpass
Xlp4 xdut.xcore.b_rs1 lp_brs1 lowpass
Xlp5 xdut.vrf lp_vrf lowpass
