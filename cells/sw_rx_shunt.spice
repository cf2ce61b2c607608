.subckt sw_rx_shunt A B G VDNW VSS BODY DNW
* 50 um: ~37 ohm at ss_hot holds rxi against the RX stack's off capacitance with ~10 fF of load
XM1 A g1 B BODY sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=20 ad=7.25 as=7.975 pd=55.8 ps=61.38
+ nrd=0.0058 nrs=0.0058
XRG G g1 VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
XRB BODY VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
XRW DNW VDNW VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
XRDS A B VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
XCB B VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3             $ bypass 5.4 pF
.ends sw_rx_shunt
