* dbody_float: the pair's P1dB as is and with bodies and wells shorted
.option num_threads=1
.include benches/compress_net_diff.inc

* SOLVER
* reltol 1e-3 prints the signed-off figure
.param tol=1e-3
.option reltol={tol}

* SHORTS
* bodies to VSS, deep n-wells to VDD: open in the first sweep, shorted in the second
Rsb1 xdut.xcore.b_ts_p 0 1e12
Rsb2 xdut.xcore.b_rs1_p 0 1e12
Rsb3 xdut.xcore.b_rs2_p 0 1e12
Rsb4 xdut.xcore.b_th1_p 0 1e12
Rsb5 xdut.xcore.b_th2_p 0 1e12
Rsb6 xdut.xcore.b_rh_p 0 1e12
Rsb7 xdut.xcore.b_ts_n 0 1e12
Rsb8 xdut.xcore.b_rs1_n 0 1e12
Rsb9 xdut.xcore.b_rs2_n 0 1e12
Rsb10 xdut.xcore.b_th1_n 0 1e12
Rsb11 xdut.xcore.b_th2_n 0 1e12
Rsb12 xdut.xcore.b_rh_n 0 1e12
Rsw1 xdut.xcore.w_ts_p vdd 1e12
Rsw2 xdut.xcore.w_rs1_p vdd 1e12
Rsw3 xdut.xcore.w_rs2_p vdd 1e12
Rsw4 xdut.xcore.w_th1_p vdd 1e12
Rsw5 xdut.xcore.w_th2_p vdd 1e12
Rsw6 xdut.xcore.w_rh_p vdd 1e12
Rsw7 xdut.xcore.w_ts_n vdd 1e12
Rsw8 xdut.xcore.w_rs1_n vdd 1e12
Rsw9 xdut.xcore.w_rs2_n vdd 1e12
Rsw10 xdut.xcore.w_th1_n vdd 1e12
Rsw11 xdut.xcore.w_th2_n vdd 1e12
Rsw12 xdut.xcore.w_rh_n vdd 1e12

* AS IS
.control
set fig = p1db_float_dbm
set fig_staircase = p1db_float_staircase_dbm
set fig_gss = gain_ss_float_db
set fig_tau = tau_bias_float_us
set stair_first = 22
set stair_max = 0
set stair_over = 0
set hold_below = 0.6
.endc
.include benches/compress_sweep.inc

* SHORTED
* Nothing floats here, and bypass, off for the floating sweep, is on: off, the pair's shorted sweep
* at ss_hot drifted 3.25 mV every half time constant in txi and never settled; on, it settled.
* with shorted bodies the gain falls from about 15 dBm, so this staircase starts at 12 dBm
.control
option bypass=1
set p1float = $p1
set okfloat = $p1ok
set stfloat = $p1_staircase
set stokfloat = $staircase_ok
alter rsb1 = 1m
alter rsb2 = 1m
alter rsb3 = 1m
alter rsb4 = 1m
alter rsb5 = 1m
alter rsb6 = 1m
alter rsb7 = 1m
alter rsb8 = 1m
alter rsb9 = 1m
alter rsb10 = 1m
alter rsb11 = 1m
alter rsb12 = 1m
alter rsw1 = 1m
alter rsw2 = 1m
alter rsw3 = 1m
alter rsw4 = 1m
alter rsw5 = 1m
alter rsw6 = 1m
alter rsw7 = 1m
alter rsw8 = 1m
alter rsw9 = 1m
alter rsw10 = 1m
alter rsw11 = 1m
alter rsw12 = 1m
set fig = p1db_shorted_dbm
set fig_staircase = p1db_shorted_staircase_dbm
set fig_gss = gain_ss_shorted_db
set fig_tau = tau_bias_shorted_us
set stair_first = 12
set stair_max = 0
set stair_over = 0
set hold_below = 0.2
.endc
.include benches/compress_sweep.inc

* DIFFERENCE
.control
if ($okfloat eq 1) and ($p1ok eq 1)
  let gain_db = $p1float - $p1
  echo "gain_db = $&gain_db"
else
  echo "gain_db not printed: a sweep gave no settled pair across the 1 dB fall"
end
if ($stokfloat eq 1) and ($staircase_ok eq 1)
  let gain_staircase_db = $stfloat - $p1_staircase
  echo "gain_staircase_db = $&gain_staircase_db"
end
.endc
.end
