* compress_curve: TX-mode compression curve and device voltages at 4 GHz
.option num_threads=1
.include benches/compress_net.inc

.control
set num_threads=1

* POWER STEPS AND WINDOWS
* 24.5 dBm from the operating point stops the solver, so the list is climbed in one transient,
* each step starting from the state that the step below left.
set powers = ( 0 2 4 6 8 10 12 14 15 15.5 16 16.5 17 17.5 18 18.5 19 19.5 20 20.5 21 21.5 22 22.5 23 23.5 24 )
set step_len = 110n
set short_window = 5n
set held_from = 14
set window = 0.5u
set drift_limit = 2
set extension_cap = 8

* DEVICES
set devices = ( ts rs1 rs2 th1 th2 rh )
set drains = ( txi anti rxm txi txm rxi )
set sources = ( anti rxm rxi txm txb rxb )
set gates = ( xts_g1 xrs_g1 xrs_g2 xth_g1 xth_g2 xrh_g1 )
set bodies = ( b_ts b_rs1 b_rs2 b_th1 b_th2 b_rh )

* STATE
set phase = 0
set started = 0
set last_pin = none
set tstart = 0

save v(ant_c) v(ant_s) v(lp_txi) v(lp_txb) v(lp_bth1) v(lp_brs1)
save v(xdut.xcore.txi) v(xdut.xcore.anti) v(xdut.xcore.rxi) v(xdut.xcore.txm) v(xdut.xcore.rxm)
save v(xdut.xcore.txb) v(xdut.xcore.rxb)
save v(xdut.xcore.xts_g1) v(xdut.xcore.xrs_g1) v(xdut.xcore.xrs_g2) v(xdut.xcore.xth_g1)
save v(xdut.xcore.xth_g2) v(xdut.xcore.xrh_g1)
save v(xdut.xcore.b_ts) v(xdut.xcore.b_rs1) v(xdut.xcore.b_rs2) v(xdut.xcore.b_th1)
save v(xdut.xcore.b_th2) v(xdut.xcore.b_rh)

* One transient, stopped at the end of each window. tmax only leaves room for every step and
* extension.
let tmax = 8 * $step_len + 20 * (2 + $extension_cap) * $window
set tmax = "$&tmax"

foreach pin $powers
  if $phase eq 0
    let vampv = sqrt(8 * 50 * 1e-3 * 10^($pin / 10))
    alter vamp dc = $&vampv
    set held = 0
    set settled = 0
    set extensions = 0
    if $pin ge $held_from
      set held = 1
      let te = $tstart + $window
    else
      let te = $tstart + $step_len - $short_window
    end
    set te = "$&te"
    set wait = 1
  end

* RUN TO THE END OF EACH WINDOW
* A short step stops once before its gain window. A held step runs two windows, then one more
* for each extension until the bias means agree.
* Sample indices stay vectors, since a string keeps only six digits.
  while $phase eq 0
    if $started eq 0
      stop when time > $te
      tran 12.5p $tmax 0 12.5p
      let nprev = 0
    else
      delete all
      stop when time > $te
      resume
      let nprev = nnow
    end
    set started = 1
    let nnow = length(time)
    let tnow = time[nnow - 1]
    if tnow lt $te
      echo "curve stopped: transient ended at $&tnow s in the step at $pin dBm"
      set phase = 2
    end
    if $phase eq 0
      if $wait eq 1
        set wait = 0
        if $held eq 1
          let te = $te + $window
        else
          let te = $te + $short_window
        end
        set te = "$&te"
      else
        if $held eq 0
          break
        end

* BIAS MEANS
* txi, txb and outer bodies, last two windows
        let ta = $te - 2 * $window
        let tb = $te - $window
        set ta = "$&ta"
        set tb = "$&tb"
        let m1a = 1e30
        let m1b = 1e30
        let m2a = 1e30
        let m2b = 1e30
        let m3a = 1e30
        let m3b = 1e30
        let m4a = 1e30
        let m4b = 1e30
        meas tran m1a AVG v(lp_txi) from=$ta to=$tb
        meas tran m1b AVG v(lp_txi) from=$tb to=$te
        meas tran m2a AVG v(lp_txb) from=$ta to=$tb
        meas tran m2b AVG v(lp_txb) from=$tb to=$te
        meas tran m3a AVG v(lp_bth1) from=$ta to=$tb
        meas tran m3b AVG v(lp_bth1) from=$tb to=$te
        meas tran m4a AVG v(lp_brs1) from=$ta to=$tb
        meas tran m4b AVG v(lp_brs1) from=$tb to=$te
        let unmeasured = max(max(max(m1a, m1b), max(m2a, m2b)), max(max(m3a, m3b), max(m4a, m4b)))
        if unmeasured ge 1e30
          echo "curve stopped: bias means not measured at $pin dBm"
          set phase = 2
        else
          let dmax = 1e3 * max(max(abs(m1b - m1a), abs(m2b - m2a)), max(abs(m3b - m3a), abs(m4b - m4a)))
          if dmax lt $drift_limit
            set settled = 1
            break
          end
          if $extensions ge $extension_cap
            break
          end
          let ext = $extensions + 1
          set extensions = "$&ext"
          let te = $te + $window
          set te = "$&te"
        end
      end
    end
  end

* OUTPUT POWER
* Phasor products, last window
  if $phase eq 0
    if $held eq 1
      let tw = $te - $window
    else
      let tw = $te - $short_window
    end
    set tw = "$&tw"
    let qc = 1e30
    let qs = 1e30
    meas tran qc INTEG v(ant_c) from=$tw to=$te
    meas tran qs INTEG v(ant_s) from=$tw to=$te
    if (qc ge 1e30) or (qs ge 1e30)
      echo "curve stopped: output not measured at $pin dBm"
      set phase = 2
    end
  end
  if $phase eq 0
    let vout = 2 / ($te - $tw) * sqrt(qc^2 + qs^2)
    let pout = 10 * log10(vout^2 / 100 / 1e-3)
    let gain = pout - $pin
    let held_us = 1e6 * ($te - $tstart)
    set line = "curve pin $pin pout $&pout gain $&gain held $held settled $settled"
    set line = "$line extensions $extensions held_us $&held_us"

* DEVICE PEAKS
* Peaks are taken over the samples of the last window. A body's forward bias is the larger of
* body to drain and body to source.
    let last = nnow - 1
    let k = 1
    while k le 6
      set k = "$&k"
      set device = $devices[$k]
      set drain = $drains[$k]
      set source = $sources[$k]
      set gate = $gates[$k]
      set body = $bodies[$k]
      let vd = v(xdut.xcore.$drain)[nprev, last]
      let vs = v(xdut.xcore.$source)[nprev, last]
      let vg = v(xdut.xcore.$gate)[nprev, last]
      let vb = v(xdut.xcore.$body)[nprev, last]
      let vds = vecmax(abs(vd - vs))
      let vgs = vecmax(abs(vg - vs))
      let vgd = vecmax(abs(vg - vd))
      let vjf = max(vecmax(vb - vd), vecmax(vb - vs))
      set line = "$line vds_$device $&vds vgs_$device $&vgs vgd_$device $&vgd vjf_$device $&vjf"
      let k = k + 1
    end
    echo "$line"
    set last_pin = $pin
    set tstart = $te
  end
end

* SUMMARY
let sim_us = 1e6 * $te
echo "curve end: last power $last_pin dBm, $&sim_us us simulated"
rusage time
destroy all
.endc
.end
