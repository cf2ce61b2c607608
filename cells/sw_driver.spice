* sw_driver: mode decode and gate drivers, CMOS at transistor level (Serwell specification, blocks).
* Ports: MODE, EN (CMOS inputs, VDD domain), G_TXS G_RXS G_TXH G_RXH (0 V or VDD), VDD, VSS.
* G_TXS = EN & MODE, G_RXS = EN & !MODE, G_TXH = !G_TXS, G_RXH = !G_RXS (architecture plan, pins and
* modes). The outputs drive only the arms' 10 kohm gate resistors, so ~1 kohm out is enough.
.subckt sw_driver MODE EN G_TXS G_RXS G_TXH G_RXH VDD VSS
* Input inverter for !MODE: minimum-size logic, 0.42 / 0.84 um.
XMIP mb MODE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMIN mb MODE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* NAND2 a = !(EN & MODE): the TX series request, active low. Series nfets 0.84 um.
XMA1 a EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMA2 a MODE VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMA3 a EN na VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMA4 na MODE VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
* NAND2 b = !(EN & !MODE): the RX series request, active low.
XMB1 b EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMB2 b mb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMB3 b EN nb VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMB4 nb mb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
* Inverters giving the true requests ta = EN & MODE and tb = EN & !MODE, so that every output
* inverter sees one gate load and the four outputs switch with one stage of delay each.
XMTP ta a VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMTN ta a VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
XMUP tb b VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 nrd=0.35 nrs=0.35
XMUN tb b VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69
* Output inverters, 1 / 2 um: ~1 kohm out at ss_cold, against 10 kohm of gate resistor at each arm.
XMO1P G_TXS a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
XMO1N G_TXS a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMO2P G_TXH ta VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
XMO2N G_TXH ta VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMO3P G_RXS b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
XMO3N G_RXS b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
XMO4P G_RXH tb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.15 nrs=0.15
XMO4N G_RXH tb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends sw_driver
