* idd: supply current of the whole switch in each mode (Serwell specification, supply current row;
* architecture plan, benches). The RF ports sit in 50 ohm to ground; MODE and EN are driven from their
* own sources, so the VDD source carries the ladder, the well feed and the driver's leakage alone.
* Method: one transient (not .op: a failed operating point silently becomes a transient one and leaves
* the driver's gates undecided, kit notes, ngspice). MODE and EN step through four states of 300 ns,
* edges 1 ns; the slowest bias node settles with ~36 ns (sw_core header), so the last 100 ns of each
* state, 200 ns (> 5 time constants) after its edge, are averaged with meas avg.
*   0 - 300 ns    TX       MODE = 1, EN = 1
*   300 - 600 ns  RX       MODE = 0, EN = 1
*   600 - 900 ns  isolate  MODE = 0, EN = 0
*   900 - 1200 ns isolate  MODE = 1, EN = 0
* Prints (uA, current drawn from VDD):
*   idd_tx_ua, idd_rx_ua   the TX and RX modes
*   idd_iso_ua             isolate, the larger of its two MODE states
*   idd_ua                 the largest of the three modes (the specification's row, max 40 uA)
* A figure is printed only if its measures ran in this run; otherwise the deck says so and prints none.
.option num_threads=1
.include cells/serwell.spice
.include benches/wells.inc

Vdd vdd 0 {vdd}
Vmode mode 0 pwl(0 {vdd} 300n {vdd} 301n 0 900n 0 901n {vdd})
Ven en 0 pwl(0 {vdd} 600n {vdd} 601n 0)
Xdut tx ant rx mode en vdd 0 serwell
Rtx tx 0 50
Rant ant 0 50
Rrx rx 0 50

.control
set num_threads=1
save i(vdd)
* Sentinels: a failed meas leaves its vector as it was, so each one starts at an impossible value.
let ivdd_tx = 1
let ivdd_rx = 1
let ivdd_iso0 = 1
let ivdd_iso1 = 1
tran 0.1n 1200n 0 1n
meas tran ivdd_tx avg i(vdd) from=200n to=300n
meas tran ivdd_rx avg i(vdd) from=500n to=600n
meas tran ivdd_iso0 avg i(vdd) from=800n to=900n
meas tran ivdd_iso1 avg i(vdd) from=1100n to=1200n
* i(vdd) flows into the source's + terminal: negative while it supplies the switch.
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
.end
