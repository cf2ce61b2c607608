.control
set num_threads=1
sp lin 18 3.1e9 4.8e9
wrdata s_ref.dat S_1_1 S_1_2 S_1_3 S_2_1 S_2_2 S_2_3 S_3_1 S_3_2 S_3_3
.endc
