* body_float: P1dB of the switch as it is, against the same netlist with its body and well resistors
* shorted (Serwell specification, binding rows: at least 3 dB above). One deck runs both sweeps
* (architecture plan, benches): the first as is, the second with every body net b_... shorted to VSS
* and every deep n-well net w_... to VDD at deck level, by resistors that are 1 Tohm in the first
* sweep and 1 mohm in the second. The sweep is compress_sweep.inc, as in the p1db bench.
* Prints p1db_float_dbm, p1db_shorted_dbm and gain_db = their difference, each only from measured
* crossings with the bias settled.
.option num_threads=1
.include benches/compress_net.inc
Rsb1 xdut.xcore.b_ts 0 1e12
Rsb2 xdut.xcore.b_rs1 0 1e12
Rsb3 xdut.xcore.b_rs2 0 1e12
Rsb4 xdut.xcore.b_th1 0 1e12
Rsb5 xdut.xcore.b_th2 0 1e12
Rsb6 xdut.xcore.b_rh 0 1e12
Rsw1 xdut.xcore.w_ts vdd 1e12
Rsw2 xdut.xcore.w_rs1 vdd 1e12
Rsw3 xdut.xcore.w_rs2 vdd 1e12
Rsw4 xdut.xcore.w_th1 vdd 1e12
Rsw5 xdut.xcore.w_th2 vdd 1e12
Rsw6 xdut.xcore.w_rh vdd 1e12
.control
set fig = p1db_float_dbm
set fig_unsettled = p1db_float_unsettled_dbm
set r2 = 0
.endc
.include benches/compress_sweep.inc
.control
set p1float = $p1
set crfloat = $crossed
set okfloat = $p1ok
alter rsb1 = 1m
alter rsb2 = 1m
alter rsb3 = 1m
alter rsb4 = 1m
alter rsb5 = 1m
alter rsb6 = 1m
alter rsw1 = 1m
alter rsw2 = 1m
alter rsw3 = 1m
alter rsw4 = 1m
alter rsw5 = 1m
alter rsw6 = 1m
set fig = p1db_shorted_dbm
set fig_unsettled = p1db_shorted_unsettled_dbm
.endc
.include benches/compress_sweep.inc
.control
if ($okfloat eq 1) and ($p1ok eq 1)
  let gain_db = $p1float - $p1
  echo "gain_db = $&gain_db"
else
  echo "gain_db not printed: a sweep gave no settled 1 dB crossing"
  if ($crfloat eq 1) and ($crossed eq 1)
    let gain_unsettled_db = $p1float - $p1
    echo "gain_unsettled_db = $&gain_unsettled_db"
  end
end
.endc
.end
