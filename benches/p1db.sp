* p1db: TX-mode input 1 dB compression point at 4 GHz
.option num_threads=1
.include benches/compress_net.inc

* SOLVER
* reltol 1e-3 prints the signed-off figure
.param tol=1e-3
.option reltol={tol}

* body share and stack split of the outer off devices at 14 dBm, targets a >= 0.8 and s <= 0.55
.control
set fig = p1db_dbm
set fig_staircase = p1db_staircase_dbm
set fig_gss = gain_ss_db
set fig_tau = tau_bias_us
set stack_split = 1
set stair_first = 20
set hold_below = 0.4
.endc
.include benches/compress_sweep.inc
.end
