.subckt sw_tx_series A B G VDNW VSS BODY DNW
* 185 um, R_on 10.6 ohm at ss_hot (R_on*W 1.96 kohm*um), ~0.9 dB in 100 ohm; 180 um left the TX
* loss 0.02 dB worse once the TX shunt and RX stack were widened
* 74 fingers of 2.5 um, source strips outside, strips 0.29 um long
* pd and ps include the gate edge, as the kit's permod = 1 expects
* nrd and nrs are squares over the whole width, as the kit counts them
XM1 A g1 B BODY sky130_fd_pr__nfet_01v8 w=185 l=0.15 nf=74 ad=26.825 as=27.55 pd=206.46 ps=212.04
+ nrd=0.00157 nrs=0.00157
XRG G g1 VSS sky130_fd_pr__res_high_po w=0.35 l=9.06       $ 10 kohm, R_g*C_g ~3.3 ns
XRB BODY VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.06   $ 10 kohm
XRW DNW VDNW VSS sky130_fd_pr__res_high_po w=0.35 l=19.1   $ 20 kohm
XRDS A B VSS sky130_fd_pr__res_high_po w=0.35 l=19.1       $ 20 kohm
.ends sw_tx_series
