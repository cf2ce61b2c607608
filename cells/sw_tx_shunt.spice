.subckt sw_tx_shunt A B M G VDNW VSS BODY1 BODY2 DNW1 DNW2
* Graded stack, 100 over 60 um, which gives the outer device 0.51 to 0.53 of the TX swing. 80 over
* 60 um gave 0.57. On, 49 ohm at ss_hot is enough to short txi for RX-mode isolation.
XM1 A g1 M BODY1 sky130_fd_pr__nfet_01v8 w=100 l=0.15 nf=40 ad=14.5 as=15.225 pd=111.6 ps=117.18
+ nrd=0.0029 nrs=0.0029
XM2 M g2 B BODY2 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=24 ad=9.425 as=8.7 pd=72.54 ps=66.96
+ nrd=0.00483 nrs=0.00483
XRG1 G g1 VSS sky130_fd_pr__res_high_po w=0.35 l=9.06        $ 10 kohm
XRG2 G g2 VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
XRB1 BODY1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
XRB2 BODY2 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
XRW1 DNW1 VDNW VSS sky130_fd_pr__res_high_po w=0.35 l=19.1   $ 20 kohm
XRW2 DNW2 VDNW VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
XRDS1 A M VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
XRDS2 M B VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
XCB B VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=3            $ bypass 5.4 pF, bottom plate on VSS
.ends sw_tx_shunt
