* SOLVER
* the default reltol signs off; the long-state check runs at 1e-4 (doc/switching_states.md)
.param tol=1e-3
.option reltol={tol}

* MODE
* States of tstate, 150 ns, with 100 ps edges: over four times the RF nodes' 36 ns bias time constant.
* States of 3 us at reltol 1e-4 read the final levels within 0.02 dB of these (doc/switching_states.md).
* Drive MODE through 100 ohm, as a pin driver would. An ideal source's corner straight into the
* driver's gates can stop ngspice on a timestep too small (seen at tt with the carrier off).
.param tstate=150n
.csparam t_state={tstate}

Vmode mode0 0 pwl(0 {vdd} {tstate-50p} {vdd} {tstate+50p} 0 {2*tstate-50p} 0 {2*tstate+50p} {vdd})
Rmode mode0 mode 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let t_run1 = 3*t_state
let t_run2 = 2*t_state

* The carrier must come from the port whose path turns on. The first run, carrier at TX, gives the
* TX edge (MODE 0 to 1 at 2 tstate) at ANT and the RX level through both edges. The second, carrier
* at ANT, gives the RX edge (MODE 1 to 0 at tstate) at RX. With steps of 5 ps, 50 a period, every
* figure at tt is within 0.03 dB and 0.1 ns of a 2.5 ps run, and the static levels within 0.25 dB
* of the S-parameters at 4 GHz. MODE's source goes with each file, for its edges.
save v(ant) v(rx) v(mode0)
tran 5p $&t_run1 0 5p
wrdata switching_tx.dat v(ant) v(rx) v(mode0)

alterparam atx=0
alterparam aant=0.632456
reset
save v(rx) v(mode0)
tran 5p $&t_run2 0 5p
wrdata switching_rx.dat v(rx) v(mode0)
.endc
