.subckt sw_rx_series A B M G VDNW VSS BODY1 BODY2 DNW1 DNW2
* Equal halves of 280 um in 4 um fingers, R_on 6.6 + 6.6 ohm at ss_hot, against 7.0 + 8.9 ohm for
* 280 over 220 um in 2.5 um fingers, whose RX loss was 2.32 dB; their smaller p-wells keep rxi
* under 150 fF. The outer device takes 0.59 of the antenna swing, and its body stands at most
* 0.14 V forward of its drain at 14 dBm.
XM1 A g1 M BODY1 sky130_fd_pr__nfet_01v8 w=280 l=0.15 nf=70 ad=40.6 as=41.76 pd=300.3 ps=308.88
+ nrd=0.00104 nrs=0.00104
XM2 M g2 B BODY2 sky130_fd_pr__nfet_01v8 w=280 l=0.15 nf=70 ad=41.76 as=40.6 pd=308.88 ps=300.3
+ nrd=0.00104 nrs=0.00104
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
