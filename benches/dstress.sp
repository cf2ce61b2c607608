* dstress: body-junction forward bias at 14 dBm and rated power of the pair, TX mode at 4 GHz
.option num_threads=1
.include benches/compress_net_diff.inc

* SOLVER
* reltol 1e-4: the forward bias is a DC level, and at 1e-3 the bias drifts; it read 36 mV higher
* there at tt
.param tol=1e-4
.option reltol={tol}

* forward bias in both halves, peaks in the P half; the extracted pair's gate nets
.control
set halves = 2
set sfx1 = "_p"
set sfx2 = "_n"
set gates = ( xts_p_g1 xrs_p_g1 xrs_p_g2 xth_p_g1 xth_p_g2 xrh_p_g1 )
.endc
.include benches/compress_stress.inc
.end
