* SUPPLY AND CONTROL
* States of 300 ns: TX, RX, then isolate with MODE at 0 and at 1. The supply current is the sum of
* the three sources, so that the EN pull-down and any current into MODE count with the ladder.
Vdd vdd 0 {vdd}
Vmode mode 0 pwl(0 {vdd} 300n {vdd} 301n 0 900n 0 901n {vdd})
Ven en 0 pwl(0 {vdd} 600n {vdd} 601n 0)

* UNDRIVEN PINS
* The copy's MODE and EN see only 1 Gohm to half the supply, the worst level for a CMOS input. The
* resistors give the solver a DC path and leak under 1 nA, so the pull-down and the decode set both pins.
Vddo vddo 0 {vdd}
Vhalf half 0 {vdd/2}
Rmodeo half modeo 1G
Reno half eno 1G

.control
set num_threads=1
save i(vdd) i(ven) i(vmode) i(vddo) i(vhalf) v(eno)

* Start each mean at an impossible value, since a failed meas leaves its vector as it was.
let itx = 1
let irx = 1
let iiso0 = 1
let iiso1 = 1
let iopen = 1
let ientx = 1
let ienrx = 1

* Use a transient, not op: a failed operating point silently becomes a transient one and leaves the
* driver's gates undecided. Each mean takes the last 100 ns of a state, 200 ns after its edge and
* over five times the RF nodes' 36 ns. The ladder's own recovery from an edge's gate charge is
* slower (~1 us) and moves a mode's mean by up to 0.25 uA: with 10 us states every mode drew
* 22.68 uA from VDD alone at tt, 1.98 V and -40 C, in the switch and the pair alike.
tran 0.1n 1200n 0 1n
let itotal = i(vdd) + i(ven) + i(vmode)
let iundriven = i(vddo) + i(vhalf)
meas tran itx avg itotal from=200n to=300n
meas tran irx avg itotal from=500n to=600n
meas tran iiso0 avg itotal from=800n to=900n
meas tran iiso1 avg itotal from=1100n to=1200n
meas tran iopen avg iundriven from=1100n to=1200n
meas tran ientx avg i(ven) from=200n to=300n
meas tran ienrx avg i(ven) from=500n to=600n

* A source's current flows into its + terminal, so it is negative while the source supplies the switch.
* EN's own current may read near zero, so its measures need only have run.
if itx < 0 & irx < 0 & iiso0 < 0 & iiso1 < 0 & iopen < 0 & ientx < 0.5 & ienrx < 0.5
  let idd_tx_ua = -itx*1e6
  let idd_rx_ua = -irx*1e6
  let idd_iso_ua = -iiso0*1e6
  if iiso1 < iiso0
    let idd_iso_ua = -iiso1*1e6
  end
  let idd_open_ua = -iopen*1e6
  let idd_ua = idd_tx_ua
  if idd_rx_ua > idd_ua
    let idd_ua = idd_rx_ua
  end
  if idd_iso_ua > idd_ua
    let idd_ua = idd_iso_ua
  end
  if idd_open_ua > idd_ua
    let idd_ua = idd_open_ua
  end
* the pull-down's share, EN high
  let idd_en_ua = -ientx*1e6
  if ienrx < ientx
    let idd_en_ua = -ienrx*1e6
  end
  let en_open_mv = v(eno)[length(v(eno)) - 1]*1e3
  echo "idd_tx_ua = $&idd_tx_ua"
  echo "idd_rx_ua = $&idd_rx_ua"
  echo "idd_iso_ua = $&idd_iso_ua"
  echo "idd_open_ua = $&idd_open_ua"
  echo "idd_ua = $&idd_ua"
  echo "idd_en_ua = $&idd_en_ua"
  echo "en_open_mv = $&en_open_mv"
else
  echo "idd: a supply-current measure failed or read no current drawn; no figure printed"
end
.endc
