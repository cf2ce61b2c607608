* switching: switching time and edge leakage of the whole switch (architecture plan, benches; design
* review R6; stretch row: switching time to 90 % at most 20 ns). EN = 1 throughout; each RF port is
* a 50 ohm source, carrier 4 GHz, 0 dBm available where it drives (0.632 V peak open circuit).
* MODE edges take 100 ps; each state holds 150 ns, > 4x the RF nodes' 36 ns bias time constant.
*   Run 1, carrier at TX:  MODE 1 (0 - 150 ns), 0 (150 - 300 ns), 1 (300 - 450 ns).
*   Run 2, carrier at ANT: MODE 1 (0 - 150 ns), 0 (150 - 300 ns).
* The carrier must come from the port whose path turns on, so the two directions take two runs:
* the TX edge (0 -> 1) is read at ANT in run 1, the RX edge (1 -> 0) at RX in run 2.
* The deck writes v(ant), v(rx) of run 1 to switching_tx.dat and v(rx) of run 2 to switching_rx.dat;
* benches/switching.py demodulates them at the carrier (I and Q over a centred window of four carrier
* periods, 1 ns), giving each node's RF envelope, and prints:
*   t90_tx_ns   run 1, MODE 0 -> 1 at 300 ns: time from the edge (its 50 % point) after which the ANT
*               envelope stays at or above 90 % of its final value (the mean of its last 10 ns)
*   t90_rx_ns   run 2, MODE 1 -> 0 at 150 ns: the same for the RX envelope
*   t90_ns      the larger of the two (the stretch row)
*   leak_to_rx_db, leak_to_tx_db   run 1: peak RX level from each edge (1 -> 0 at 150 ns, 0 -> 1 at
*               300 ns) to 40 ns after it, relative to the 0 dBm available at TX; negative = below it
*   leak_db     the higher of the two; against leak_static_db
*   leak_static_db   run 1: the RX level in TX mode before the first edge (10 ns mean), the static
*               TX-to-RX leakage (-iso_db of sparam_tx, here at 4 GHz and 0 dBm)
*   leak_rxmode_db   run 1: the RX level in RX mode before the second edge, the floor of the 1 -> 0
*               edge's window (TX-to-RX in RX mode, -iso_db of sparam_rx at 4 GHz)
*   kick_rx_mv  run 1: peak baseband (1 ns mean) voltage at RX in the edge windows, the gates' charge
*               kick; the detector rejects it (carrier off, it reads below -50 dB at tt)
*   gain_tx_db, gain_rx_db   the final ANT and RX levels of the two runs (-IL at 4 GHz at 0 dBm)
*   drift_tx_pct, drift_rx_pct   change of the final envelope between the last two 10 ns: settling
* Max step 5 ps, 50 points a period: at tt every figure is within 0.03 dB and 0.1 ns of a 2.5 ps run,
* and the static levels within 0.25 dB of the small-signal S-parameters at 4 GHz.
.option num_threads=1
.include cells/serwell.spice
.include benches/wells.inc
* Open-circuit carrier amplitudes: 2 * sqrt(2 * 50 ohm * 1 mW) = 0.632 V for 0 dBm available.
.param atx=0.632456 aant=0

Vdd vdd 0 {vdd}
Ven en 0 {vdd}
* MODE through 100 ohm, a pin driver's output; an ideal source's corner straight into the driver's
* gates can stop ngspice on a timestep too small (seen at tt with the carrier off).
Vmode mode0 0 pwl(0 {vdd} 149.95n {vdd} 150.05n 0 299.95n 0 300.05n {vdd})
Rmode mode0 mode 100
Vtx txs 0 sin(0 {atx} 4e9)
Rtx txs tx 50
Vant ants 0 sin(0 {aant} 4e9)
Rant ants ant 50
Rrx rx 0 50
Xdut tx ant rx mode en vdd 0 serwell

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ant) v(rx)
tran 5p 450n 0 5p
wrdata switching_tx.dat v(ant) v(rx)
alterparam atx=0
alterparam aant=0.632456
reset
save v(rx)
tran 5p 300n 0 5p
wrdata switching_rx.dat v(rx)
.endc
.end
