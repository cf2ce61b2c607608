* Unloading copy into 2 ns + 2 ns low-passes, which leave ~0.3 mV of a 0.8 V swing at 4 GHz
.subckt lowpass in out
E1 a 0 in 0 1
R1 a b 1k
C1 b 0 2p
R2 b out 1k
C2 out 0 2p
.ends lowpass
