* Inner ports
* Each inner node is ported through 1 uF, which leaves its bias to the circuit and is a short at
* 4 GHz. ngspice 45's .sp analysis does not finish with 11 or more ports, so the bodies are read
* in a run of their own.
V4 p4 0 dc 0 ac 1 portnum 4 z0 50
C4 p4 xdut.xcore.txi 1u
V5 p5 0 dc 0 ac 1 portnum 5 z0 50
C5 p5 xdut.xcore.anti 1u
V6 p6 0 dc 0 ac 1 portnum 6 z0 50
C6 p6 xdut.xcore.rxi 1u
V7 p7 0 dc 0 ac 1 portnum 7 z0 50
C7 p7 xdut.xcore.txm 1u
V8 p8 0 dc 0 ac 1 portnum 8 z0 50
C8 p8 xdut.xcore.rxm 1u
V9 p9 0 dc 0 ac 1 portnum 9 z0 50
C9 p9 xdut.xcore.txb 1u
V10 p10 0 dc 0 ac 1 portnum 10 z0 50
C10 p10 xdut.xcore.rxb 1u

.control
set num_threads=1

* BIAS
op
echo "bias = $&v(xdut.xcore.txi) $&v(xdut.xcore.anti) $&v(xdut.xcore.rxi) $&v(xdut.xcore.txm) $&v(xdut.xcore.rxm) $&v(xdut.xcore.txb) $&v(xdut.xcore.rxb)"

* S-PARAMETER ROWS AT 4 GHZ
sp lin 3 3.9e9 4.1e9
wrdata s_row1.dat S_1_1 S_1_2 S_1_3 S_1_4 S_1_5 S_1_6 S_1_7 S_1_8 S_1_9 S_1_10
wrdata s_row2.dat S_2_1 S_2_2 S_2_3 S_2_4 S_2_5 S_2_6 S_2_7 S_2_8 S_2_9 S_2_10
wrdata s_row3.dat S_3_1 S_3_2 S_3_3 S_3_4 S_3_5 S_3_6 S_3_7 S_3_8 S_3_9 S_3_10
wrdata s_row4.dat S_4_1 S_4_2 S_4_3 S_4_4 S_4_5 S_4_6 S_4_7 S_4_8 S_4_9 S_4_10
wrdata s_row5.dat S_5_1 S_5_2 S_5_3 S_5_4 S_5_5 S_5_6 S_5_7 S_5_8 S_5_9 S_5_10
wrdata s_row6.dat S_6_1 S_6_2 S_6_3 S_6_4 S_6_5 S_6_6 S_6_7 S_6_8 S_6_9 S_6_10
wrdata s_row7.dat S_7_1 S_7_2 S_7_3 S_7_4 S_7_5 S_7_6 S_7_7 S_7_8 S_7_9 S_7_10
wrdata s_row8.dat S_8_1 S_8_2 S_8_3 S_8_4 S_8_5 S_8_6 S_8_7 S_8_8 S_8_9 S_8_10
wrdata s_row9.dat S_9_1 S_9_2 S_9_3 S_9_4 S_9_5 S_9_6 S_9_7 S_9_8 S_9_9 S_9_10
wrdata s_row10.dat S_10_1 S_10_2 S_10_3 S_10_4 S_10_5 S_10_6 S_10_7 S_10_8 S_10_9 S_10_10
.endc
