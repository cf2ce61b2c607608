* dp1db: TX-mode differential input 1 dB compression point of the pair at 4 GHz
.option num_threads=1
.include benches/compress_net_diff.inc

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
set stair_first = 22
set stair_max = 0
set stair_over = 0
set hold_below = 0.6
.endc
.include benches/compress_sweep.inc
.end
