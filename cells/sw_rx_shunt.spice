* sw_rx_shunt: RX shunt arm, one switch device from rxi to a bypass capacitor to VSS (Serwell
* specification, blocks). On in TX mode, it holds rxi low against the RX stack's off capacitance.
* Ports: A (rxi), B (the bypass node rxb), G, VDNW, VSS, BODY and DNW (b_rh, w_rh in sw_core).
* W = 50 um gives R_on ~37 ohm at ss_hot (device bench): 42 // 50 ohm against the RX stack's ~1.5 kohm
* off reactance at 4.8 GHz leaves ~30 dB of isolation (limit 25 dB), at ~10 fF of load on rxi in RX mode.
* The wells until drawn: the kit's pw2dn and ps2dn with rs = 0, made by scripts/well_diodes.py.
.include ../build/models/serwell_wells.spice
.subckt sw_rx_shunt A B G VDNW VSS BODY DNW
XM1 A g1 B BODY sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=10 ad=7.25 as=8.7 pd=2.9 ps=13.48
+ nrd=0.0058 nrs=0.0058
* Gate resistor 10 kohm (C_g ~90 fF), body 10 kohm, deep n-well 20 kohm, R_ds 20 kohm.
XRG G g1 VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
XRB BODY VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
XRW DNW VDNW VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
XRDS A B VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
* Bypass to VSS: 3 units of 30 x 30 um, 5.4 pF; bottom plate on VSS.
XCB B VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3
* Wells until drawn (the kit's pw2dn and ps2dn, scripts/well_diodes.py): p-well 6.7 x 7.0 um, deep n-well 1 um larger on each side.
XDPW BODY DNW serwell_pw2dn area=46.8 perim=27.38
XDSUB VSS DNW serwell_ps2dn area=78.2 perim=35.38
.ends sw_rx_shunt
