* Outer off devices alone, sized as M_TH1 and M_RS1
XMTH d1 g1 s1 0 sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
+ nrd=0.00207 nrs=0.00207
XMRS d2 g2 s2 0 sky130_fd_pr__nfet_01v8 w=280 l=0.15 nf=70 ad=40.6 as=41.76 pd=300.3 ps=308.88
+ nrd=0.00104 nrs=0.00104
Vd1 d1 0 {vrf + 0.05}
Vg1 g1 0 0
Vs1 s1 0 {vrf}
Vd2 d2 0 {vrf + 0.05}
Vg2 g2 0 0
Vs2 s2 0 {vrf}

.control
set num_threads=1

* Threshold, source at vrf above the body
dc vg1 0 3.3 2m
wrdata vt_th1.dat i(vd1)
dc vg2 0 3.3 2m
wrdata vt_rs1.dat i(vd2)

* Drain junction, gate and source at the body
alter vs1 dc=0
alter vs2 dc=0
dc vd1 0 -0.9 -2m
wrdata jn_th1.dat i(vd1)
dc vd2 0 -0.9 -2m
wrdata jn_rs1.dat i(vd2)
.endc
