* compress_net.inc: the circuit of the compression benches (p1db, body_float). TX mode (MODE = 1,
* EN = 1); a 4 GHz sine from a 50 ohm source at TX, ANT and RX each in 50 ohm to ground.
* The source's open-circuit amplitude is v(vamp), set by the sweep (compress_sweep.inc), so that its
* available power is P = v(vamp)^2 / (8 * 50 ohm); that is the input power of the P1dB row.
.include cells/serwell.spice
.include benches/wells.inc
.param fc=4e9
* Solver: bypass (devices whose terminal voltages have not moved are not evaluated again; the driver
* is static here) and reltol 3e-3 cut the run time by three; at 20 to 23 dBm they move the output
* by 0.014 and 0.002 dB against the defaults (doc/failures/04_drift_noise.md).
.option bypass=1 reltol=3e-3
Vdd vdd 0 {vdd}
Vmode mode 0 {vdd}
Ven en 0 {vdd}
Xdut tx ant rx mode en vdd 0 serwell
Vamp vamp 0 dc 0
Bsrc src 0 V = v(vamp) * sin(2 * pi * fc * time)
Rsrc src tx 50
Rant ant 0 50
Rrx rx 0 50
* In-phase and quadrature products, integrated by meas over whole cycles to give phasors:
* the output at ANT, and for review R2 the nodes around the outer off devices M_TH1 and M_RS1.
.func qc(x) {x * cos(2 * pi * fc * time)}
.func qs(x) {x * sin(2 * pi * fc * time)}
Bant_c ant_c 0 V = qc(v(ant))
Bant_s ant_s 0 V = qs(v(ant))
Bd1_c d1_c 0 V = qc(v(xdut.xcore.txi))
Bd1_s d1_s 0 V = qs(v(xdut.xcore.txi))
Bm1_c m1_c 0 V = qc(v(xdut.xcore.txm))
Bm1_s m1_s 0 V = qs(v(xdut.xcore.txm))
Be1_c e1_c 0 V = qc(v(xdut.xcore.txb))
Be1_s e1_s 0 V = qs(v(xdut.xcore.txb))
Bb1_c b1_c 0 V = qc(v(xdut.xcore.b_th1))
Bb1_s b1_s 0 V = qs(v(xdut.xcore.b_th1))
Bd2_c d2_c 0 V = qc(v(xdut.xcore.anti))
Bd2_s d2_s 0 V = qs(v(xdut.xcore.anti))
Bm2_c m2_c 0 V = qc(v(xdut.xcore.rxm))
Bm2_s m2_s 0 V = qs(v(xdut.xcore.rxm))
Be2_c e2_c 0 V = qc(v(xdut.xcore.rxi))
Be2_s e2_s 0 V = qs(v(xdut.xcore.rxi))
Bb2_c b2_c 0 V = qc(v(xdut.xcore.b_rs1))
Bb2_s b2_s 0 V = qs(v(xdut.xcore.b_rs1))
* Drift probes (review R3): txi, txb and the outer bodies, each copied by a VCVS (nothing loads the
* switch) into a two-pole RC low-pass of 2 ns + 2 ns, which leaves ~0.3 mV of a 0.8 V, 4 GHz swing.
.subckt lp2 in out
E1 a 0 in 0 1
R1 a b 1k
C1 b 0 2p
R2 b out 1k
C2 out 0 2p
.ends lp2
Xlp1 xdut.xcore.txi lp_txi lp2
Xlp2 xdut.xcore.txb lp_txb lp2
Xlp3 xdut.xcore.b_th1 lp_bth1 lp2
Xlp4 xdut.xcore.b_rs1 lp_brs1 lp2
