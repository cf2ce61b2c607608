* sw_rx_series: RX series arm, two stacked switch devices, each in its own deep n-well (Serwell
* specification, blocks). Off in TX mode, it carries the full antenna swing, so it is stacked.
* Ports: A (anti), B (rxi), G, VDNW, VSS, BODY1 BODY2 DNW1 DNW2 (b_rs1, b_rs2, w_rs1, w_rs2 in sw_core).
* Sizing from the device bench at ss_hot (R_on*W = 2.10 kohm*um): W = 250 um each gives 8.4 ohm,
* 16.8 ohm in all, about 1.35 dB of series loss in 100 ohm (budget: RX IL <= 2.0 dB). Off, each
* gives C_off ~0.18 fF/um * 250 um = 45 fF, so the stack adds ~22 fF at anti in TX mode.
.subckt sw_rx_series A B G VDNW VSS BODY1 BODY2 DNW1 DNW2
* M1, the outer device at anti; M2 at rxi. 50 fingers of 5 um each, 0.29 um strips, source outside.
XM1 A g1 m BODY1 sky130_fd_pr__nfet_01v8 w=250 l=0.15 nf=50 ad=36.25 as=37.7 pd=14.5 ps=25.08
+ nrd=0.00116 nrs=0.00116
XM2 m g2 B BODY2 sky130_fd_pr__nfet_01v8 w=250 l=0.15 nf=50 ad=36.25 as=37.7 pd=14.5 ps=25.08
+ nrd=0.00116 nrs=0.00116
* Gate resistors 10 kohm each: C_g ~450 fF, 115 ohm at 3.1 GHz; R_g*C_g ~4.5 ns. One per device so
* that each gate follows the mean of its own drain and source.
XRG1 G g1 VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
XRG2 G g2 VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
* Body resistors 10 kohm, deep n-well resistors 20 kohm (as sw_tx_series).
XRB1 BODY1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
XRB2 BODY2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
XRW1 DNW1 VDNW VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
XRW2 DNW2 VDNW VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
* R_ds 20 kohm across each device sets the mid node m to the RF nodes' DC level.
XRDS1 A m VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
XRDS2 m B VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
* Wells until drawn: p-well 24.3 x 7.0 um, deep n-well 1 um larger on each side.
XDPW1 BODY1 DNW1 sky130_fd_pr__model__parasitic__diode_pw2dn area=170.0 perim=62.58
XDSUB1 VSS DNW1 sky130_fd_pr__model__parasitic__diode_ps2dn area=236.6 perim=70.58
XDPW2 BODY2 DNW2 sky130_fd_pr__model__parasitic__diode_pw2dn area=170.0 perim=62.58
XDSUB2 VSS DNW2 sky130_fd_pr__model__parasitic__diode_ps2dn area=236.6 perim=70.58
.ends sw_rx_series
