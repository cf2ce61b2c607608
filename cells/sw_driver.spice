.subckt sw_driver MODE EN G_TXS G_RXS G_TXH G_RXH VDD VSS
* DECODE
* a = !(EN & MODE), b = !(EN & a) = !(EN & !MODE). No stage on MODE alone, so an open MODE draws
* nothing while EN is low.
XMA1 a EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMA2 a MODE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMA3 a EN na VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMA4 na MODE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMB1 b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMB2 b a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMB3 b EN nb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMB4 nb a VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
* EN PULL-DOWN
* Four long devices in series, so that an open EN gives the isolate state: 1.48 uA at 1.98 V and -40 C
* (tt), 1.68 uA at ff. W 0.5, since the kit's model for W 0.42 at L 8 to 20 stops at ss on a negative
* Pclm.
XMPD1 EN VDD pd1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
XMPD2 pd1 VDD pd2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
XMPD3 pd2 VDD pd3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
XMPD4 pd3 VDD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
* ta = EN & MODE, tb = EN & !MODE
XMTP ta a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMTN ta a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XMUP tb b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMUN tb b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* NON-OVERLAP
* A series gate turns on only once the other series arm's gate is low, read from an RC replica of
* that arm's gate (its own R_g into ~1.2x its gate capacitance). Plain inverters let RX see -22 dB
* of the TX input during a MODE edge at ff_hot_hv.
XRRX G_RXS rrx VSS sky130_fd_pr__res_high_po w=0.35 l=4.65
XCRX rrx VSS sky130_fd_pr__cap_mim_m3_1 w=17.5 l=17.5     $ 0.61 pF, 1.6 times M_RS1's gate at ff with cap low
XRTX G_TXS rtx VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
XCTX rtx VSS sky130_fd_pr__cap_mim_m3_1 w=14 l=14         $ 0.40 pF, 1.5 times M_TS's gate at ff with cap low
* Sense inverters trip near 0.8 V, below VRF + V_t (1.13 V at ff_hot_hv). A trip point of 0.65 V
* cost 20.6 ns of switching time at ss_cold.
XMSRP rxlo rrx VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMSRN rxlo rrx VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
XMSTP txlo rtx VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMSTN txlo rtx VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.15 as=0.15 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
* c = !(ta & rxlo), d = !(tb & txlo)
XMC1 c ta VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMC2 c rxlo VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMC3 c ta nc VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMC4 nc rxlo VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMD1 d tb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMD2 d txlo VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMD3 d tb nd VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMD4 nd txlo VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
* Each shunt output switches with its own series output
XMEP ce c VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMEN ce c VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XMFP de d VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMFN de d VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* OUTPUTS
* ~0.5 kohm at ss_cold, against the arms' gate resistors of 5.6 and 10 kohm. Each output drives two
* arms in the pair, whose RX edge took 25.2 ns at ss_cold with 2 um over 1 um and takes 16.1 ns now.
XMO1P G_TXS c VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XMO1N G_TXS c VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMO2P G_TXH ce VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XMO2N G_TXH ce VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMO3P G_RXS d VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XMO3N G_RXS d VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
XMO4P G_RXH de VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
XMO4N G_RXH de VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends sw_driver
