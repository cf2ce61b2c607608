* dp1db_hold: constant total input power at the pair's printed P1dB
.option num_threads=1
.include benches/compress_net_diff.inc

* input power, dBm: the printed P1dB of the corner
.param pin=25.73
.csparam pin_dbm={pin}

* reltol 1e-3 is the sweep's; the tight check holds at 1e-4
.param tol=1e-3
.option reltol={tol}

* the pair's bias time constant is about twice a half's, 1.2 to 1.5 us: 8 us, read over the last
* 1.5 us and the 1.5 before
.param hold_us=8
.csparam hold_len={hold_us * 1e-6}
.csparam hold_win={hold_us * 0.1875 * 1e-6}

.include benches/compress_hold.inc
.end
