.subckt sw_tx_shunt A B M G VDNW VSS BODY1 BODY2 DNW1 DNW2
* Graded stack, 140 um in 5 um fingers over 60 um, which gives the outer device 0.49 of the TX
* swing, and its body 0.20 V forward of the drain at 14 dBm. 100 over 60 um in 2.5 um fingers gave
* 0.57 and 0.30 V: the longer fingers' smaller p-well lets the body follow 0.86 of the drain, not
* 0.82. On, 46 ohm at ss_hot is enough to short txi for RX-mode isolation.
XM1 A g1 M BODY1 sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
+ nrd=0.00207 nrs=0.00207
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
