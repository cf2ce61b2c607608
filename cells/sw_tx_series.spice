* sw_tx_series: TX series arm, one switch device in its own deep n-well (Serwell specification, blocks).
* Ports: A (txi), B (anti), G (gate drive, 0 V or VDD), VDNW (deep n-well bias, VDD), VSS,
*        BODY and DNW (brought out so that sw_core names them b_ts and w_ts).
* Sizing from the device bench at ss_hot (R_on*W = 1.83 kohm*um, the largest of the five corners):
* W = 180 um gives R_on = 10.2 ohm, about 0.85 dB of series loss in 100 ohm (budget: TX IL <= 1.6 dB).
* The wells until drawn: the kit's pw2dn and ps2dn with rs = 0, made by scripts/well_diodes.py.
.include ../build/models/serwell_wells.spice
.subckt sw_tx_series A B G VDNW VSS BODY DNW
* Switch device: 36 fingers of 5 um, L 0.15 um, source strips outside. Each strip 0.29 um long:
* ad = 18 strips * 1.45 um^2, as = 19 strips; pd, ps exclude the gate edge (the model's permod = 1).
* nrd = nrs = 0.29 um / W, squares over the whole width (the kit's convention).
XM1 A g1 B BODY sky130_fd_pr__nfet_01v8 w=180 l=0.15 nf=36 ad=26.1 as=27.55 pd=10.44 ps=21.02
+ nrd=0.00161 nrs=0.00161
* Gate resistor 10 kohm: C_g ~330 fF gives 160 ohm at 3.1 GHz (R_g >= 60x), R_g*C_g ~3.3 ns.
XRG G g1 VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
* Body resistor 10 kohm to DC ground: >= 10x the body junction reactance at 3.1 GHz.
XRB BODY VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
* Deep n-well resistor 20 kohm to VDD: the well floats at RF so the body follows the swing.
XRW DNW VDNW VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
* R_ds 20 kohm keeps drain and source at one DC level while the device is off.
XRDS A B VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
* Wells until drawn (the kit's pw2dn and ps2dn, scripts/well_diodes.py): p-well 18.1 x 7.0 um inside the ring, deep n-well 1 um larger on each side.
XDPW BODY DNW serwell_pw2dn area=126.9 perim=50.26
XDSUB VSS DNW serwell_ps2dn area=181.2 perim=58.26
.ends sw_tx_series
