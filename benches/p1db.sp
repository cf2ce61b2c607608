* p1db: TX-mode input 1 dB compression point at 4 GHz
.option num_threads=1
.include benches/compress_net.inc

* SOLVER
* reltol 1e-3 prints the signed-off figure
.param tol=1e-3
.option reltol={tol}

* STAIRCASE AND HELD STEPS
.control
set fig = p1db_dbm
set fig_staircase = p1db_staircase_dbm
set fig_gss = gain_ss_db
set fig_tau = tau_bias_us
set stair_first = 20
set stair_max = 2
set stair_over = 0.25
set hold_below = 0.48
.endc
.include benches/compress_sweep.inc
.end
