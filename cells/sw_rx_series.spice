* sw_rx_series: RX series arm, two stacked switch devices, each in its own deep n-well (Serwell
* specification, blocks). Off in TX mode, it carries the full antenna swing, so it is stacked.
* Ports: A (anti), B (rxi), G, VDNW, VSS, BODY1 BODY2 DNW1 DNW2 (b_rs1, b_rs2, w_rs1, w_rs2 in sw_core).
* Sizing from the device bench at ss_hot (R_on*W = 1.83 kohm*um): 280 + 220 um give 6.5 + 8.3 ohm,
* 14.8 ohm in all, about 1.2 dB of series loss in 100 ohm (budget: RX IL <= 2.0 dB). Off, they give
* C_off ~0.18 fF/um * W = 50 and 40 fF, so the stack adds ~22 fF at anti in TX mode.
* Graded stack (architecture plan, compression): the outer device M1 is wider, so that against the
* mid node's load it takes no more than 0.55 of the antenna swing (p1db bench, s_rs1; equal devices
* of 250 um gave 0.58 at tt).
* The wells until drawn: the kit's pw2dn and ps2dn with rs = 0, made by scripts/well_diodes.py.
.include ../build/models/serwell_wells.spice
.subckt sw_rx_series A B G VDNW VSS BODY1 BODY2 DNW1 DNW2
* M1, the outer device at anti: 56 fingers of 5 um; M2 at rxi: 44 fingers. 0.29 um strips, source
* strips outside; nrd = nrs = 0.29 um / W.
XM1 A g1 m BODY1 sky130_fd_pr__nfet_01v8 w=280 l=0.15 nf=56 ad=40.6 as=42.05 pd=16.24 ps=26.82
+ nrd=0.00104 nrs=0.00104
XM2 m g2 B BODY2 sky130_fd_pr__nfet_01v8 w=220 l=0.15 nf=44 ad=31.9 as=33.35 pd=12.76 ps=23.34
+ nrd=0.00132 nrs=0.00132
* Gate resistors 6.8 kohm each, scaled to the gate (architecture plan, bias): C_g <= 500 fF, >= 100 ohm
* at 3.1 GHz, so R_g is >= 60x its reactance, and R_g*C_g <= 3.4 ns as the TX arms'. 10 kohm gave a
* switching time of 21.6 ns at ss_cold against the 20 ns stretch row. One per device so that each
* gate follows the mean of its own drain and source.
XRG1 G g1 VSS sky130_fd_pr__res_high_po w=0.35 l=5.85
XRG2 G g2 VSS sky130_fd_pr__res_high_po w=0.35 l=5.85
* Body resistors 10 kohm, deep n-well resistors 20 kohm (as sw_tx_series).
XRB1 BODY1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
XRB2 BODY2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
XRW1 DNW1 VDNW VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
XRW2 DNW2 VDNW VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
* R_ds 20 kohm across each device sets the mid node m to the RF nodes' DC level.
XRDS1 A m VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
XRDS2 m B VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
* Wells until drawn (the kit's pw2dn and ps2dn, scripts/well_diodes.py): p-wells 26.9 x 7.0 and 21.6 x 7.0 um, deep n-wells 1 um larger on each side.
XDPW1 BODY1 DNW1 serwell_pw2dn area=188.5 perim=67.86
XDSUB1 VSS DNW1 serwell_ps2dn area=260.4 perim=75.86
XDPW2 BODY2 DNW2 serwell_pw2dn area=151.5 perim=57.3
XDSUB2 VSS DNW2 serwell_ps2dn area=212.8 perim=65.3
.ends sw_rx_series
