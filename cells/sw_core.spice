.include sw_tx_series.spice
.include sw_rx_series.spice
.include sw_tx_shunt.spice
.include sw_rx_shunt.spice

.subckt sw_core TX ANT RX G_TXS G_RXS G_TXH G_RXH VRF VDNW VSS
* DC BLOCKS
* 4 units of 30 x 30 um, 7.2 pF, 7.1 ohm at 3.1 GHz, top plate on the port
XCTX TX txi sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
XCANT ANT anti sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
XCRX RX rxi sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4

* ARMS
XTS txi anti G_TXS VDNW VSS b_ts w_ts sw_tx_series
XRS anti rxi rxm G_RXS VDNW VSS b_rs1 b_rs2 w_rs1 w_rs2 sw_rx_series
XTH txi txb txm G_TXH VDNW VSS b_th1 b_th2 w_th1 w_th2 sw_tx_shunt
XRH rxi rxb G_RXH VDNW VSS b_rh w_rh sw_rx_shunt

* FEED
* 5 kohm, 100x the port; R_feed*C_DC 36 ns, R_feed*C_byp 27 ns
XRF1 VRF txi VSS sky130_fd_pr__res_high_po w=0.35 l=4.05
XRF2 VRF anti VSS sky130_fd_pr__res_high_po w=0.35 l=4.05
XRF3 VRF rxi VSS sky130_fd_pr__res_high_po w=0.35 l=4.05
XRF4 VRF txb VSS sky130_fd_pr__res_high_po w=0.35 l=4.05
XRF5 VRF rxb VSS sky130_fd_pr__res_high_po w=0.35 l=4.05
.ends sw_core
