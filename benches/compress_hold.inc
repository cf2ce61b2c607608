.control
set num_threads=1
set measured = 1

* OPERATING POINT
* a false one leaves VDNW short of the supply
op
let vdnw = v(xdut.vdnw)
if vdnw lt 0.99 * vdd_v
  echo "operating point false, VDNW at $&vdnw V"
  set measured = 0
end
destroy all

save v(ant_c) v(ant_s) v(lp_txi) v(lp_txb) v(lp_bth1) v(lp_brs1)

* SMALL SIGNAL
* -10 dBm, the last 20 cycles of 110 ns, as in the sweep
let vampv = sqrt(8 * 50 * 1e-3 * 10^(-10 / 10))
alter vamp dc = $&vampv
tran 12.5p 110n 0 12.5p
let qc = 1e30
let qs = 1e30
meas tran qc INTEG v(ant_c) from=105n to=110n
meas tran qs INTEG v(ant_s) from=105n to=110n
if (qc ge 1e30) or (qs ge 1e30)
  set measured = 0
end
let vout = 2 / 5n * sqrt(qc^2 + qs^2)
let g = 10 * log10((vout^2 / 100) / (1e-3 * 10^(-10 / 10)))
set gss = "$&g"

* CONSTANT POWER
* from the operating point, the amplitude ramped over tramp; gain and bias means over the last
* window and the one before
let vampv = sqrt(8 * 50 * 1e-3 * 10^(pin_dbm / 10))
set pin = "$&pin_dbm"
alter vamp dc = $&vampv
let t3 = hold_len
let t2 = t3 - hold_win
let t1 = t2 - hold_win
set t3 = "$&t3"
set t2 = "$&t2"
set t1 = "$&t1"
tran 12.5p $t3 0 12.5p
let tnow = time[length(time) - 1]
if tnow lt $t3
  set measured = 0
end
let qc1 = 1e30
let qs1 = 1e30
let qc2 = 1e30
let qs2 = 1e30
meas tran qc1 INTEG v(ant_c) from=$t1 to=$t2
meas tran qs1 INTEG v(ant_s) from=$t1 to=$t2
meas tran qc2 INTEG v(ant_c) from=$t2 to=$t3
meas tran qs2 INTEG v(ant_s) from=$t2 to=$t3
let m1a = 1e30
let m1b = 1e30
let m2a = 1e30
let m2b = 1e30
let m3a = 1e30
let m3b = 1e30
let m4a = 1e30
let m4b = 1e30
meas tran m1a AVG v(lp_txi) from=$t1 to=$t2
meas tran m1b AVG v(lp_txi) from=$t2 to=$t3
meas tran m2a AVG v(lp_txb) from=$t1 to=$t2
meas tran m2b AVG v(lp_txb) from=$t2 to=$t3
meas tran m3a AVG v(lp_bth1) from=$t1 to=$t2
meas tran m3b AVG v(lp_bth1) from=$t2 to=$t3
meas tran m4a AVG v(lp_brs1) from=$t1 to=$t2
meas tran m4b AVG v(lp_brs1) from=$t2 to=$t3
let unmeasured = max(max(max(qc1, qs1), max(qc2, qs2)), max(max(m1a, m1b), max(m2a, m2b)))
let unmeasured = max(unmeasured, max(max(m3a, m3b), max(m4a, m4b)))
if unmeasured ge 1e30
  set measured = 0
end

if $measured eq 1
  let pw = 1e-3 * 10^(pin_dbm / 10)
  let g1 = 10 * log10(((2 / hold_win * sqrt(qc1^2 + qs1^2))^2 / 100) / pw)
  let g2 = 10 * log10(((2 / hold_win * sqrt(qc2^2 + qs2^2))^2 / 100) / pw)
  let drop = $gss - g2
  let change = g2 - g1
  echo "pin_dbm = $pin"
  echo "gain_ss_db = $gss"
  echo "gain_db = $&g2"
  echo "drop_db = $&drop"
  echo "gain_change_db = $&change"
  let dtxi = 1e3 * (m1b - m1a)
  let dtxb = 1e3 * (m2b - m2a)
  let dbth1 = 1e3 * (m3b - m3a)
  let dbrs1 = 1e3 * (m4b - m4a)
  echo "bias over the last window: txi $&m1b, txb $&m2b, b_th1 $&m3b, b_rs1 $&m4b V"
  echo "bias change from the window before: txi $&dtxi, txb $&dtxb, b_th1 $&dbth1, b_rs1 $&dbrs1 mV"
else
  echo "constant-power run not measured: no figures printed"
end
rusage time
.endc
