* SUPPLY AND CONTROL
* MODE and EN have their own sources, so VDD carries only the ladder, the well feed and the driver's
* leakage. States of 300 ns: TX, RX, then isolate with MODE at 0 and at 1.
Vdd vdd 0 {vdd}
Vmode mode 0 pwl(0 {vdd} 300n {vdd} 301n 0 900n 0 901n {vdd})
Ven en 0 pwl(0 {vdd} 600n {vdd} 601n 0)

.control
set num_threads=1
save i(vdd)

* Start each mean at an impossible value, since a failed meas leaves its vector as it was.
let ivdd_tx = 1
let ivdd_rx = 1
let ivdd_iso0 = 1
let ivdd_iso1 = 1

* Use a transient, not op: a failed operating point silently becomes a transient one and leaves the
* driver's gates undecided. Each mean takes the last 100 ns of a state, 200 ns after its edge and
* over five times the RF nodes' 36 ns. The ladder's own recovery from an edge's gate charge is
* slower (~1 us) and moves a mode's mean by up to 0.25 uA: with 10 us states every mode reads
* 22.68 uA at tt, 1.98 V and -40 C, in the switch and the pair alike.
tran 0.1n 1200n 0 1n
meas tran ivdd_tx avg i(vdd) from=200n to=300n
meas tran ivdd_rx avg i(vdd) from=500n to=600n
meas tran ivdd_iso0 avg i(vdd) from=800n to=900n
meas tran ivdd_iso1 avg i(vdd) from=1100n to=1200n

* i(vdd) flows into the source's + terminal, so it is negative while VDD supplies the switch.
if ivdd_tx < 0 & ivdd_rx < 0 & ivdd_iso0 < 0 & ivdd_iso1 < 0
  let idd_tx_ua = -ivdd_tx*1e6
  let idd_rx_ua = -ivdd_rx*1e6
  let idd_iso_ua = -ivdd_iso0*1e6
  if ivdd_iso1 < ivdd_iso0
    let idd_iso_ua = -ivdd_iso1*1e6
  end
  let idd_ua = idd_tx_ua
  if idd_rx_ua > idd_ua
    let idd_ua = idd_rx_ua
  end
  if idd_iso_ua > idd_ua
    let idd_ua = idd_iso_ua
  end
  echo "idd_tx_ua = $&idd_tx_ua"
  echo "idd_rx_ua = $&idd_rx_ua"
  echo "idd_iso_ua = $&idd_iso_ua"
  echo "idd_ua = $&idd_ua"
else
  echo "idd: a supply-current measure failed or read no current drawn; no figure printed"
end
.endc
