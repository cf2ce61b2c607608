* p1db_hold: constant power at the printed P1dB
.option num_threads=1
.include benches/compress_net.inc

* input power, dBm: the printed P1dB of the corner
.param pin=22.48
.csparam pin_dbm={pin}

* reltol 1e-3 is the sweep's; the tight check holds at 1e-4
.param tol=1e-3
.option reltol={tol}

* five bias time constants and more, read over the last microsecond and the one before
.param hold_us=5
.csparam hold_len={hold_us * 1e-6}
.csparam hold_win={hold_us * 0.2 * 1e-6}

.include benches/compress_hold.inc
.end
