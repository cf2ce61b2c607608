* sw_tx_shunt: TX shunt arm, two stacked switch devices from txi to a bypass capacitor to VSS
* (Serwell specification, blocks). Off in TX mode, it carries the full transmit swing, so it is stacked.
* Ports: A (txi), B (the bypass node txb, fed its DC level by sw_core), G, VDNW, VSS,
*        BODY1 BODY2 DNW1 DNW2 (b_th1, b_th2, w_th1, w_th2 in sw_core).
* Graded stack (architecture plan, compression): the outer device M1 is wider than M2 so that its
* C_off is larger and it takes less than its half of the swing against the mid node's load to ground.
* 100 + 60 um: 80 + 60 um gave s_th1 = 0.57 at tt (p1db bench), against the target 0.55.
* On in RX mode, it only has to short txi for RX-mode isolation: 100 + 60 um give ~49 ohm at ss_hot.
* The wells until drawn: the kit's pw2dn and ps2dn with rs = 0, made by scripts/well_diodes.py.
.include ../build/models/serwell_wells.spice
.subckt sw_tx_shunt A B G VDNW VSS BODY1 BODY2 DNW1 DNW2
* M1, outer, at txi: 20 fingers of 5 um. M2, inner, at txb: 12 fingers of 5 um.
XM1 A g1 m BODY1 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=20 ad=14.5 as=15.95 pd=5.8 ps=16.38
+ nrd=0.0029 nrs=0.0029
XM2 m g2 B BODY2 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=12 ad=8.7 as=10.15 pd=3.48 ps=14.06
+ nrd=0.00483 nrs=0.00483
* Gate resistors 10 kohm: C_g ~180 and ~110 fF, R_g*C_g <= 2 ns.
XRG1 G g1 VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
XRG2 G g2 VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
* Body resistors 10 kohm, deep n-well resistors 20 kohm.
XRB1 BODY1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
XRB2 BODY2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
XRW1 DNW1 VDNW VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
XRW2 DNW2 VDNW VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
* R_ds 20 kohm across each device.
XRDS1 A m VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
XRDS2 m B VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
* Bypass to VSS: 3 units of 30 x 30 um, 5.4 pF, 7.4 ohm at 4 GHz; bottom plate on VSS.
XCB B VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
* Wells until drawn (the kit's pw2dn and ps2dn, scripts/well_diodes.py): p-wells 11.1 x 7.0 and 7.6 x 7.0 um, deep n-wells 1 um larger on each side.
XDPW1 BODY1 DNW1 serwell_pw2dn area=77.6 perim=36.18
XDSUB1 VSS DNW1 serwell_ps2dn area=117.8 perim=44.18
XDPW2 BODY2 DNW2 serwell_pw2dn area=53.0 perim=29.14
XDSUB2 VSS DNW2 serwell_ps2dn area=86.1 perim=37.14
.ends sw_tx_shunt
