* kit's well diodes at the drawn wells, which the extracted pair leaves out
Xwells xdut.xcore.b_ts_p xdut.xcore.w_ts_p xdut.xcore.b_rs1_p xdut.xcore.w_rs1_p xdut.xcore.b_rs2_p
+ xdut.xcore.w_rs2_p xdut.xcore.b_th1_p xdut.xcore.w_th1_p xdut.xcore.b_th2_p xdut.xcore.w_th2_p
+ xdut.xcore.b_rh_p xdut.xcore.w_rh_p
+ xdut.xcore.b_ts_n xdut.xcore.w_ts_n xdut.xcore.b_rs1_n xdut.xcore.w_rs1_n xdut.xcore.b_rs2_n
+ xdut.xcore.w_rs2_n xdut.xcore.b_th1_n xdut.xcore.w_th1_n xdut.xcore.b_th2_n xdut.xcore.w_th2_n
+ xdut.xcore.b_rh_n xdut.xcore.w_rh_n 0
+ sw_core_diff_wells
