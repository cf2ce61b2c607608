* kit's well diodes at the drawn wells, which the extracted core leaves out
Xwells xdut.xcore.b_ts xdut.xcore.w_ts xdut.xcore.b_rs1 xdut.xcore.w_rs1 xdut.xcore.b_rs2 xdut.xcore.w_rs2
+ xdut.xcore.b_th1 xdut.xcore.w_th1 xdut.xcore.b_th2 xdut.xcore.w_th2 xdut.xcore.b_rh xdut.xcore.w_rh 0
+ sw_core_wells
