.subckt sw_bias VRF VDNW VDD VSS
* Ladder 70k over 20k: VRF = 0.4 V at 1.8 V and follows the supply, 20 uA at 1.8 V
XRT VDD VRF VSS sky130_fd_pr__res_high_po w=0.35 l=69.25
XRB VRF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
XCD VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30            $ 1.8 pF, 28 ns with the ladder

* Deep n-well feed, shared by the six 20 kohm well resistors
XRW VDD VDNW VSS sky130_fd_pr__res_high_po w=0.35 l=1.04    $ 2 kohm
.ends sw_bias
