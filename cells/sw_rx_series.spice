.subckt sw_rx_series A B M G VDNW VSS BODY1 BODY2 DNW1 DNW2
* Graded stack, 280 over 220 um, which holds the outer device's share of the antenna swing to 0.52
* to 0.54. Equal halves of 250 um took 0.58. R_on 6.5 + 8.3 ohm at ss_hot.
XM1 A g1 M BODY1 sky130_fd_pr__nfet_01v8 w=280 l=0.15 nf=112 ad=40.6 as=41.325 pd=312.48 ps=318.06
+ nrd=0.00104 nrs=0.00104
XM2 M g2 B BODY2 sky130_fd_pr__nfet_01v8 w=220 l=0.15 nf=88 ad=32.625 as=31.9 pd=251.1 ps=245.52
+ nrd=0.00132 nrs=0.00132
* 5.6 kohm, 56x the gate reactance at 3.1 GHz. 10 kohm gave 21.6 ns of switching time at ss_cold,
* and 6.8 kohm 20.3 ns once the core was drawn.
XRG1 G g1 VSS sky130_fd_pr__res_high_po w=0.35 l=4.65
XRG2 G g2 VSS sky130_fd_pr__res_high_po w=0.35 l=4.65
XRB1 BODY1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.06   $ 10 kohm
XRB2 BODY2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
XRW1 DNW1 VDNW VSS sky130_fd_pr__res_high_po w=0.35 l=19.1   $ 20 kohm
XRW2 DNW2 VDNW VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
XRDS1 A M VSS sky130_fd_pr__res_high_po w=0.35 l=19.1        $ 20 kohm, sets M
XRDS2 M B VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
.ends sw_rx_series
