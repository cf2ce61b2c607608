.subckt sw_tx_series A B G VDNW VSS BODY DNW
* 180 um, R_on 10.2 ohm at ss_hot (R_on*W 1.83 kohm*um), ~0.85 dB in 100 ohm
* 72 fingers of 2.5 um, source strips outside, strips 0.29 um long
* pd and ps include the gate edge, as the kit's permod = 1 expects
* nrd and nrs are squares over the whole width, as the kit counts them
XM1 A g1 B BODY sky130_fd_pr__nfet_01v8 w=180 l=0.15 nf=72 ad=26.1 as=26.825 pd=200.88 ps=206.46
+ nrd=0.00161 nrs=0.00161
XRG G g1 VSS sky130_fd_pr__res_high_po w=0.35 l=9.06       $ 10 kohm, R_g*C_g ~3.3 ns
XRB BODY VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.06   $ 10 kohm
XRW DNW VDNW VSS sky130_fd_pr__res_high_po w=0.35 l=19.1   $ 20 kohm
XRDS A B VSS sky130_fd_pr__res_high_po w=0.35 l=19.1       $ 20 kohm
.ends sw_tx_series
