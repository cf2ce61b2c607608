* stress: body-junction forward bias at 14 dBm and rated power, TX mode at 4 GHz
.option num_threads=1
.include benches/compress_net.inc

* SOLVER
* reltol 1e-4: the forward bias is a DC level, and at 1e-3 the bias drifts; it read 6 mV (tt) and
* 18 mV (ss_hot) higher there
.param tol=1e-4
.option reltol={tol}

* the extracted core's gate nets
.control
set halves = 1
set sfx1 = ""
set gates = ( xts_g1 xrs_g1 xrs_g2 xth_g1 xth_g2 xrh_g1 )
.endc
.include benches/compress_stress.inc
.end
