* sw_bias: resistor-ladder bias for the RF nodes and the deep n-wells (Serwell specification, blocks).
* Ports: VRF (RF nodes' DC level), VDNW (deep n-well bias), VDD, VSS.
* VRF = VDD * 20/(70 + 20) = 0.40 V at 1.8 V, ratiometric (architecture plan, bias R3); the ladder
* draws VDD/90 kohm = 20 uA at 1.8 V, 22 uA at 1.98 V (budget: supply current <= 26 uA of 40 uA).
.subckt sw_bias VRF VDNW VDD VSS
* R_top 70 kohm and R_bot 20 kohm, res_high_po 0.35 um wide (325 ohm/sq, head ~0.72 kohm).
XRT VDD VRF VSS sky130_fd_pr__res_high_po w=0.35 l=69.25
XRB VRF VSS VSS sky130_fd_pr__res_high_po w=0.35 l=19.1
* VRF decap 1.8 pF, one 30 x 30 um MIM: (70k // 20k) * 1.8 pF = 28 ns (plan: <= 2 pF, <= 30 ns).
XCD VRF VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
* Deep n-wells to VDD through 2 kohm, shared by the six well resistors of 20 kohm each.
XRW VDD VDNW VSS sky130_fd_pr__res_high_po w=0.35 l=1.04
.ends sw_bias
