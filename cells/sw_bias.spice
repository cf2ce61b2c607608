.subckt sw_bias VRF VDNW VDD VSS
* LADDER
* 7 units over 2 of the body resistors' unit: VRF = 2/9 of the supply, 0.4 V at 1.8 V, 20 uA.
* Units rather than two long resistors, so that the drawn ladder holds its ratio to the unit.
XRT1 VDD t1 VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
XRT2 t1 t2 VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
XRT3 t2 t3 VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
XRT4 t3 t4 VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
XRT5 t4 t5 VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
XRT6 t5 t6 VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
XRT7 t6 VRF VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
XRB1 VRF b1 VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
XRB2 b1 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.06
XRD1 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.06     $ dummy
XRD2 VSS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=9.06     $ dummy
XCD VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30            $ 1.8 pF, 28 ns with the ladder

* DEEP N-WELL FEED
* shared by the six 20 kohm well resistors
XRW VDD VDNW VSS sky130_fd_pr__res_high_po w=0.35 l=1.04    $ 2 kohm
.ends sw_bias
