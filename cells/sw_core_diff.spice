.include sw_tx_series.spice
.include sw_rx_series.spice
.include sw_tx_shunt.spice
.include sw_rx_shunt.spice

.subckt sw_core_diff TXP TXN ANTP ANTN RXP RXN G_TXS G_RXS G_TXH G_RXH VRF VDNW VSS
* Two halves of sw_core, every net suffixed with its half so that the drawn pair extracts by name.
* Each device is its own instance and draws its own mismatch.

* P HALF
XCTX_P TXP txi_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
XCANT_P ANTP anti_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
XCRX_P RXP rxi_p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
XTS_P txi_p anti_p G_TXS VDNW VSS b_ts_p w_ts_p sw_tx_series
XRS_P anti_p rxi_p rxm_p G_RXS VDNW VSS b_rs1_p b_rs2_p w_rs1_p w_rs2_p sw_rx_series
XTH_P txi_p txb_p txm_p G_TXH VDNW VSS b_th1_p b_th2_p w_th1_p w_th2_p sw_tx_shunt
XRH_P rxi_p rxb_p G_RXH VDNW VSS b_rh_p w_rh_p sw_rx_shunt
XRF1_P VRF txi_p VSS sky130_fd_pr__res_high_po w=0.35 l=4.05
XRF2_P VRF anti_p VSS sky130_fd_pr__res_high_po w=0.35 l=4.05
XRF3_P VRF rxi_p VSS sky130_fd_pr__res_high_po w=0.35 l=4.05
XRF4_P VRF txb_p VSS sky130_fd_pr__res_high_po w=0.35 l=4.05
XRF5_P VRF rxb_p VSS sky130_fd_pr__res_high_po w=0.35 l=4.05

* N HALF
XCTX_N TXN txi_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
XCANT_N ANTN anti_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
XCRX_N RXN rxi_n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=4
XTS_N txi_n anti_n G_TXS VDNW VSS b_ts_n w_ts_n sw_tx_series
XRS_N anti_n rxi_n rxm_n G_RXS VDNW VSS b_rs1_n b_rs2_n w_rs1_n w_rs2_n sw_rx_series
XTH_N txi_n txb_n txm_n G_TXH VDNW VSS b_th1_n b_th2_n w_th1_n w_th2_n sw_tx_shunt
XRH_N rxi_n rxb_n G_RXH VDNW VSS b_rh_n w_rh_n sw_rx_shunt
XRF1_N VRF txi_n VSS sky130_fd_pr__res_high_po w=0.35 l=4.05
XRF2_N VRF anti_n VSS sky130_fd_pr__res_high_po w=0.35 l=4.05
XRF3_N VRF rxi_n VSS sky130_fd_pr__res_high_po w=0.35 l=4.05
XRF4_N VRF txb_n VSS sky130_fd_pr__res_high_po w=0.35 l=4.05
XRF5_N VRF rxb_n VSS sky130_fd_pr__res_high_po w=0.35 l=4.05
.ends sw_core_diff
