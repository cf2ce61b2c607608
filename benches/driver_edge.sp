* driver_edge: gate driver alone into the pair's arm gates, both MODE edges
.option num_threads=1
.include cells/sw_driver.spice

* INPUTS
* RX mode, TX at 20 ns, RX again at 120 ns; 1 ns edges through 1 kohm
Vdd vdd 0 {vdd}
Ven en0 0 {vdd}
Ren en0 en 1k
Vmode mode0 0 pwl(0 0 20n 0 21n {vdd} 120n {vdd} 121n 0)
Rmode mode0 mode 1k

Xdrv mode en g_txs g_rxs g_txh g_rxh vdd 0 sw_driver

* GATE LOADS
* Each output drives one arm in each half of the pair. Every device is its arm's own, behind its own
* gate resistor, with drain and source held at the RF nodes' bias.
Vrf vrf 0 {0.4*vdd/1.8}

* G_TXS: TX series
XRTS1 g_txs gts1 0 sky130_fd_pr__res_high_po w=0.35 l=9.06
XMTS1 vrf gts1 vrf 0 sky130_fd_pr__nfet_01v8 w=185 l=0.15 nf=74 ad=26.825 as=27.55 pd=206.46 ps=212.04
+ nrd=0.00157 nrs=0.00157
XRTS2 g_txs gts2 0 sky130_fd_pr__res_high_po w=0.35 l=9.06
XMTS2 vrf gts2 vrf 0 sky130_fd_pr__nfet_01v8 w=185 l=0.15 nf=74 ad=26.825 as=27.55 pd=206.46 ps=212.04
+ nrd=0.00157 nrs=0.00157

* G_RXS: RX series, two stacked devices an arm
XRRS1 g_rxs grs1 0 sky130_fd_pr__res_high_po w=0.35 l=4.65
XMRS1 vrf grs1 vrf 0 sky130_fd_pr__nfet_01v8 w=280 l=0.15 nf=70 ad=40.6 as=41.76 pd=300.3 ps=308.88
+ nrd=0.00104 nrs=0.00104
XRRS2 g_rxs grs2 0 sky130_fd_pr__res_high_po w=0.35 l=4.65
XMRS2 vrf grs2 vrf 0 sky130_fd_pr__nfet_01v8 w=280 l=0.15 nf=70 ad=41.76 as=40.6 pd=308.88 ps=300.3
+ nrd=0.00104 nrs=0.00104
XRRS3 g_rxs grs3 0 sky130_fd_pr__res_high_po w=0.35 l=4.65
XMRS3 vrf grs3 vrf 0 sky130_fd_pr__nfet_01v8 w=280 l=0.15 nf=70 ad=40.6 as=41.76 pd=300.3 ps=308.88
+ nrd=0.00104 nrs=0.00104
XRRS4 g_rxs grs4 0 sky130_fd_pr__res_high_po w=0.35 l=4.65
XMRS4 vrf grs4 vrf 0 sky130_fd_pr__nfet_01v8 w=280 l=0.15 nf=70 ad=41.76 as=40.6 pd=308.88 ps=300.3
+ nrd=0.00104 nrs=0.00104

* G_TXH: TX shunt, two stacked devices an arm
XRTH1 g_txh gth1 0 sky130_fd_pr__res_high_po w=0.35 l=9.06
XMTH1 vrf gth1 vrf 0 sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
+ nrd=0.00207 nrs=0.00207
XRTH2 g_txh gth2 0 sky130_fd_pr__res_high_po w=0.35 l=9.06
XMTH2 vrf gth2 vrf 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=24 ad=9.425 as=8.7 pd=72.54 ps=66.96
+ nrd=0.00483 nrs=0.00483
XRTH3 g_txh gth3 0 sky130_fd_pr__res_high_po w=0.35 l=9.06
XMTH3 vrf gth3 vrf 0 sky130_fd_pr__nfet_01v8 w=140 l=0.15 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
+ nrd=0.00207 nrs=0.00207
XRTH4 g_txh gth4 0 sky130_fd_pr__res_high_po w=0.35 l=9.06
XMTH4 vrf gth4 vrf 0 sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=24 ad=9.425 as=8.7 pd=72.54 ps=66.96
+ nrd=0.00483 nrs=0.00483

* G_RXH: RX shunt
XRRH1 g_rxh grh1 0 sky130_fd_pr__res_high_po w=0.35 l=9.06
XMRH1 vrf grh1 vrf 0 sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=20 ad=7.25 as=7.975 pd=55.8 ps=61.38
+ nrd=0.0058 nrs=0.0058
XRRH2 g_rxh grh2 0 sky130_fd_pr__res_high_po w=0.35 l=9.06
XMRH2 vrf grh2 vrf 0 sky130_fd_pr__nfet_01v8 w=50 l=0.15 nf=20 ad=7.25 as=7.975 pd=55.8 ps=61.38
+ nrd=0.0058 nrs=0.0058

.control
set num_threads=1
save v(mode) v(vdd) v(gts1) v(grs1) v(gth1) v(grh1)
tran 0.02n 220n 0 0.05n
let vd = v(vdd)[0]
let lo = 0.1 * vd
let hi = 0.9 * vd
let half = 0.5 * vd

* Each gate's 10-90 % edge, and its settling from the MODE edge to within 10 % of the rail
let tm1 = -1
let tm2 = -1
meas tran tm1 WHEN v(mode)=half RISE=1
meas tran tm2 WHEN v(mode)=half FALL=1
let edge = 0
let settle = 0
let found = 0
foreach k 1 2
  if $k eq 1
    set mode = tx
    let tm = tm1
    set td = 20n
    set rising = ( gts1 grh1 )
    set falling = ( grs1 gth1 )
  else
    set mode = rx
    let tm = tm2
    set td = 120n
    set rising = ( grs1 gth1 )
    set falling = ( gts1 grh1 )
  end
  foreach node $rising
    let t10 = -1
    let t90 = -1
    meas tran t10 WHEN v($node)=lo TD=$td RISE=1
    meas tran t90 WHEN v($node)=hi TD=$td RISE=1
    let e = t90 - t10
    let s = t90 - tm
    if (t10 gt 0) and (t90 gt 0) and (tm gt 0)
      let found = found + 1
    end
    let e_ns = e * 1e9
    let s_ns = s * 1e9
    echo "{$mode}_edge_$node = $&e_ns"
    echo "{$mode}_settle_$node = $&s_ns"
    if e gt edge
      let edge = e
    end
    if s gt settle
      let settle = s
    end
  end
  foreach node $falling
    let t10 = -1
    let t90 = -1
    meas tran t10 WHEN v($node)=lo TD=$td FALL=1
    meas tran t90 WHEN v($node)=hi TD=$td FALL=1
    let e = t10 - t90
    let s = t10 - tm
    if (t10 gt 0) and (t90 gt 0) and (tm gt 0)
      let found = found + 1
    end
    let e_ns = e * 1e9
    let s_ns = s * 1e9
    echo "{$mode}_edge_$node = $&e_ns"
    echo "{$mode}_settle_$node = $&s_ns"
    if e gt edge
      let edge = e
    end
    if s gt settle
      let settle = s
    end
  end
end
let edge_ns = edge * 1e9
let settle_ns = settle * 1e9
echo "edges_found = $&found"
if found eq 8
  echo "edge_ns = $&edge_ns"
  echo "settle_ns = $&settle_ns"
end
.endc
.end
