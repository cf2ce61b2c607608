* decode: gate drivers against their truth table, and with EN left open
.option num_threads=1
.include cells/serwell.spice

* GATE LOADS
* each arm's gate capacitance behind 10 kohm
.subckt gate_loads g_txs g_rxs g_txh g_rxh
Rl1 g_txs l1 10k
Cl1 l1 0 330f
Rl2 g_rxs l2 10k
Cl2 l2 0 500f
Rl3 g_txh l3 10k
Cl3 l3 0 290f
Rl4 g_rxh l4 10k
Cl4 l4 0 90f
.ends gate_loads

* INPUTS
* (EN, MODE) = 11, 10, 00, 01 for 100 ns each, ample for the series outputs' ~10 ns replica wait
Vdd vdd 0 {vdd}
Vmode mode 0 pwl(0 {vdd} 99.9n {vdd} 100n 0 299.9n 0 300n {vdd})
Ven en 0 pwl(0 {vdd} 199.9n {vdd} 200n 0)

Xdrv mode en g_txs g_rxs g_txh g_rxh vdd 0 sw_driver
Xload g_txs g_rxs g_txh g_rxh gate_loads

* EN OPEN
* Three copies whose EN sees only 1 Gohm to half the supply, with MODE high, low and open. The
* resistors give the solver a DC path and leak under 1 nA, so the pull-down sets EN.
Vhalf half 0 {vdd/2}
Ren1 half en1 1G
Ren2 half en2 1G
Ren3 half en3 1G
Rmode3 half mode3 1G
Xdrv1 vdd en1 g_txs1 g_rxs1 g_txh1 g_rxh1 vdd 0 sw_driver
Xload1 g_txs1 g_rxs1 g_txh1 g_rxh1 gate_loads
Xdrv2 0 en2 g_txs2 g_rxs2 g_txh2 g_rxh2 vdd 0 sw_driver
Xload2 g_txs2 g_rxs2 g_txh2 g_rxh2 gate_loads
Xdrv3 mode3 en3 g_txs3 g_rxs3 g_txh3 g_rxh3 vdd 0 sw_driver
Xload3 g_txs3 g_rxs3 g_txh3 g_rxh3 gate_loads

.control
set num_threads=1
save v(g_txs) v(g_rxs) v(g_txh) v(g_rxh) v(vdd)
save v(g_txs1) v(g_rxs1) v(g_txh1) v(g_rxh1) v(g_txs2) v(g_rxs2) v(g_txh2) v(g_rxh2)
save v(g_txs3) v(g_rxs3) v(g_txh3) v(g_rxh3) v(en1) v(en2) v(en3) v(mode3)
tran 0.1n 400n 0 0.5n
let vd = v(vdd)[0]

* expected levels (1 = VDD) of G_TXS G_RXS G_TXH G_RXH in the four states, as in sw_driver.v
let exp = vector(16)
let exp[0] = 1
let exp[1] = 0
let exp[2] = 0
let exp[3] = 1
let exp[4] = 0
let exp[5] = 1
let exp[6] = 1
let exp[7] = 0
let exp[8] = 0
let exp[9] = 0
let exp[10] = 1
let exp[11] = 1
let exp[12] = 0
let exp[13] = 0
let exp[14] = 1
let exp[15] = 1

* Each output must lie within 10 % of its rail at the end of each state. decode_checked counts the
* outputs measured, 16 when every measure ran.
let errs = 0
let checked = 0
foreach k 0 1 2 3
  let t = ($k + 1) * 100n - 1n
  set tm = "$&t"
* start each from an impossible level, since a failed meas keeps the value before
  let o0 = -1
  let o1 = -1
  let o2 = -1
  let o3 = -1
  meas tran o0 FIND v(g_txs) AT=$tm
  meas tran o1 FIND v(g_rxs) AT=$tm
  meas tran o2 FIND v(g_txh) AT=$tm
  meas tran o3 FIND v(g_rxh) AT=$tm
  let got = vector(4)
  let got[0] = o0
  let got[1] = o1
  let got[2] = o2
  let got[3] = o3
  foreach j 0 1 2 3
    let e = exp[4 * $k + $j]
    let v = got[$j]
    if v gt -0.5
      let checked = checked + 1
    end
    if (e gt 0.5) and (v lt 0.9 * vd)
      let errs = errs + 1
    end
    if (e lt 0.5) and (v gt 0.1 * vd)
      let errs = errs + 1
    end
  end
end
echo "decode_errors = $&errs"
echo "decode_checked = $&checked"

* EN OPEN: the isolate state, series gates low and shunt gates high, whatever MODE does.
* open_checked counts the outputs measured, 12 when every measure ran.
let iso = vector(4)
let iso[0] = 0
let iso[1] = 0
let iso[2] = 1
let iso[3] = 1
let open_errs = 0
let open_checked = 0
let en_max = -1
foreach k 1 2 3
  let o0 = -1
  let o1 = -1
  let o2 = -1
  let o3 = -1
  let oe = -1
  meas tran o0 FIND v(g_txs$k) AT=399n
  meas tran o1 FIND v(g_rxs$k) AT=399n
  meas tran o2 FIND v(g_txh$k) AT=399n
  meas tran o3 FIND v(g_rxh$k) AT=399n
  meas tran oe FIND v(en$k) AT=399n
  let got = vector(4)
  let got[0] = o0
  let got[1] = o1
  let got[2] = o2
  let got[3] = o3
  foreach j 0 1 2 3
    let e = iso[$j]
    let v = got[$j]
    if v gt -0.5
      let open_checked = open_checked + 1
    end
    if (e gt 0.5) and (v lt 0.9 * vd)
      let open_errs = open_errs + 1
    end
    if (e lt 0.5) and (v gt 0.1 * vd)
      let open_errs = open_errs + 1
    end
  end
  if oe gt en_max
    let en_max = oe
  end
end
let en_open_mv = en_max * 1e3
echo "open_errors = $&open_errs"
echo "open_checked = $&open_checked"
echo "en_open_mv = $&en_open_mv"
.endc
.end
