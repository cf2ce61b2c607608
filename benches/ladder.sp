* ladder: the bias ladder alone, VRF as a share of the supply
.option num_threads=1
.include cells/sw_bias.spice

* SUPPLY AND LADDER
* VRF and VDNW reach only capacitor plates, junctions and the core's feed resistors, so the ladder
* carries no DC load here.
Vdd vdd 0 {vdd}
Xdut vrf vdnw vdd 0 sw_bias

.control
set num_threads=1
save v(vrf) v(vdd) i(vdd)

op
if v(vdd) > 1 & v(vrf) > 0
  let vrf_ratio = v(vrf)/v(vdd)
  let vrf_v = v(vrf)
  let ladder_ua = -i(vdd)*1e6
  echo "vrf_ratio = $&vrf_ratio"
  echo "vrf_v = $&vrf_v"
  echo "ladder_ua = $&ladder_ua"
else
  echo "ladder: no operating point; no figure printed"
end
.endc
.end
