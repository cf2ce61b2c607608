* sw_core: the switch core, four arms, three DC blocks and the RF nodes' feed (Serwell specification,
* blocks; architecture plan, block diagram). Ports: TX ANT RX (50 ohm, 0 V DC outside),
* G_TXS G_RXS G_TXH G_RXH (from sw_driver), VRF (from sw_bias), VDNW, VSS.
* Named nets: RF nodes txi anti rxi, bypass nodes txb rxb; bodies b_ts b_rs1 b_rs2 b_th1 b_th2 b_rh;
* deep n-wells w_ts w_rs1 w_rs2 w_th1 w_th2 w_rh. The drawn core labels the same names.
*
* Bias time constants (architecture plan, bias R3; every one <= 100 ns):
*   txi, anti, rxi: R_feed 5 kohm * DC block 7.2 pF           = 36 ns
*   txb, rxb:       R_feed 5 kohm * bypass 5.4 pF              = 27 ns
*   VRF:            (70k // 20k) * 1.8 pF, in sw_bias          = 28 ns
*   bodies:         R_b 10 kohm * (junctions + p-well) <~0.3 pF =  3 ns
*   deep n-wells:   R_dnw 20 kohm * (p-well + substrate) <~0.1 pF = 2 ns
*   gates:          R_g 10 kohm * C_g <= 0.33 pF (TX arms), 6.8 kohm * 0.5 pF (RX series) <= 3.4 ns
.subckt sw_core TX ANT RX G_TXS G_RXS G_TXH G_RXH VRF VDNW VSS
* DC blocks: 4 units of 30 x 30 um, 7.2 pF, 7.1 ohm at 3.1 GHz (review R1: 7 to 10 pF). Top plate
* (first terminal) on the port, bottom plate on the inner node.
XCTX TX txi sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
XCANT ANT anti sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
XCRX RX rxi sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
* The four arms.
XTS txi anti G_TXS VDNW VSS b_ts w_ts sw_tx_series
XRS anti rxi G_RXS VDNW VSS b_rs1 b_rs2 w_rs1 w_rs2 sw_rx_series
XTH txi txb G_TXH VDNW VSS b_th1 b_th2 w_th1 w_th2 sw_tx_shunt
XRH rxi rxb G_RXH VDNW VSS b_rh w_rh sw_rx_shunt
* R_feed 5 kohm from VRF to each RF and bypass node: 100x the port impedance.
XRF1 VRF txi VSS sky130_fd_pr__res_high_po w=0.35 l=4.05
XRF2 VRF anti VSS sky130_fd_pr__res_high_po w=0.35 l=4.05
XRF3 VRF rxi VSS sky130_fd_pr__res_high_po w=0.35 l=4.05
XRF4 VRF txb VSS sky130_fd_pr__res_high_po w=0.35 l=4.05
XRF5 VRF rxb VSS sky130_fd_pr__res_high_po w=0.35 l=4.05
* WIRE LOADS until the core is drawn (they leave with the drawn core's extraction):
* MIM bottom plates, met3 to substrate ~0.9 % of each DC block (review R1): 65 fF at each inner node.
CBP_TX txi VSS 65f
CBP_ANT anti VSS 65f
CBP_RX rxi VSS 65f
* Routing of each RF node, ~150 um of met3/met4 at ~0.1 fF/um: 15 fF.
CW_TX txi VSS 15f
CW_ANT anti VSS 15f
CW_RX rxi VSS 15f
.ends sw_core
