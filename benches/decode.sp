* decode: gate drivers against their truth table
.option num_threads=1
.include cells/serwell.spice

* INPUTS
* (EN, MODE) = 11, 10, 00, 01 for 100 ns each, ample for the series outputs' ~10 ns replica wait
Vdd vdd 0 {vdd}
Vmode mode 0 pwl(0 {vdd} 99.9n {vdd} 100n 0 299.9n 0 300n {vdd})
Ven en 0 pwl(0 {vdd} 199.9n {vdd} 200n 0)

Xdrv mode en g_txs g_rxs g_txh g_rxh vdd 0 sw_driver

* GATE LOADS
* each arm's gate capacitance behind 10 kohm
Rl1 g_txs l1 10k
Cl1 l1 0 330f
Rl2 g_rxs l2 10k
Cl2 l2 0 500f
Rl3 g_txh l3 10k
Cl3 l3 0 290f
Rl4 g_rxh l4 10k
Cl4 l4 0 90f

.control
set num_threads=1
save v(g_txs) v(g_rxs) v(g_txh) v(g_rxh) v(vdd)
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
.endc
.end
