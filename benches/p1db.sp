* p1db: TX-mode input 1 dB compression point at 4 GHz from a 50 ohm source (Serwell specification,
* binding rows; architecture plan, benches; design review R2 to R4). The circuit is compress_net.inc
* and the sweep compress_sweep.inc, whose header gives the method. Prints p1db_dbm (only from a
* measured crossing, with the bias settled), gain_ss_db, drift_mv, and at 14 dBm review R2's body
* share and stack split of the outer off devices: a_th1, s_th1 (M_TH1, TX shunt at txi) and a_rs1,
* s_rs1 (M_RS1, RX series at anti); targets a >= 0.8, s <= 0.55.
.option num_threads=1
.include benches/compress_net.inc
.control
set fig = p1db_dbm
set fig_unsettled = p1db_unsettled_dbm
set r2 = 1
.endc
.include benches/compress_sweep.inc
.end
