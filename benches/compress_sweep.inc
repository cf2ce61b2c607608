* compress_sweep.inc: one P1dB power sweep of the circuit in compress_net.inc (architecture plan,
* benches; design review R3, R4). The including deck first sets, in a .control block:
*   set fig = NAME     the name under which P1dB is printed (p1db_dbm, p1db_float_dbm, ...)
*   set r2 = 1         to print review R2's body share and stack split at 14 dBm (0: not)
*   set fig_unsettled = NAME   where the drift test fails, the crossing is printed under this name
*                      instead, for information; no row reads it
* and after it may read: p1 (P1dB, dBm), p1ok (1 when P1dB was printed), gss, drift.
* Method. One transient, sampled at 12.5 ps (20 points a cycle), in steps of constant power, each
* 110 ns long: three times the slowest bias time constant (R_feed * C_DC = 36 ns; sw_core's comments
* list them all). At each step's end the transient stops, the step is measured, the source's
* amplitude is altered and the transient resumes, so that each step starts from the one before.
* The fundamental at ANT comes from the last 20 cycles of each step.
* Powers (available from the 50 ohm source): -10 dBm for the small-signal gain, then coarse steps
* 0, 4, 8, 10, 12, ... 26, 27 dBm. Once a coarse step has lost 0.2 dB of gain, its bracket is
* halved down to 0.25 dB, and from there the sweep goes on in 0.25 dB steps until the gain has
* fallen 1.5 dB, or 27 dBm (the cap). P1dB is interpolated between the two 0.25 dB steps that
* straddle a 1.0 dB fall, and printed only from such a measured crossing.
* Drift (R3): over the last third of the last step (from 37 to 35 ns before its end against its last
* 2 ns), the mean of txi, txb and the outer bodies b_th1, b_rs1 (low-passed, compress_net.inc) must
* move less than 2 mV; otherwise P1dB is not printed and the row fails. drift_mv is printed either way.
.control
set num_threads=1
save v(ant_c) v(ant_s) v(lp_txi) v(lp_txb) v(lp_bth1) v(lp_brs1)
+ v(d1_c) v(d1_s) v(m1_c) v(m1_s) v(e1_c) v(e1_s) v(b1_c) v(b1_s)
+ v(d2_c) v(d2_s) v(m2_c) v(m2_s) v(e2_c) v(e2_s) v(b2_c) v(b2_s)
* phase 0: small signal; 1: coarse; 2: halving the bracket; 3: 0.25 dB steps; 4: done
set phase = 0
set pnext = -10
set gss = 0
set plo = -10
set dlo = 0
set phi = 0
set dhi = 0
set crossed = 0
set p1 = 0
set nsteps = 0
set plast = 0
set p1ok = 0
set gcur = 0
set drift = 0
while $phase lt 4
  let pin = $pnext
  let vampv = sqrt(8 * 50 * 1e-3 * 10^(pin / 10))
  alter vamp dc = $&vampv
  let nst = $nsteps + 1
  set nsteps = "$&nst"
  set plast = "$&pin"
  let te = nst * 110n
  let tm = te - 5n
  set te = "$&te"
  set tm = "$&tm"
  delete all
  stop when time > $te
  if $nsteps eq 1
    tran 12.5p 12u 0 12.5p
  else
    resume
  end
  meas tran qc INTEG v(ant_c) from=$tm to=$te
  meas tran qs INTEG v(ant_s) from=$tm to=$te
  let vout = 2 / 5n * sqrt(qc^2 + qs^2)
  let g = 10 * log10((vout^2 / 100) / (1e-3 * 10^(pin / 10)))
  set gcur = "$&g"
* drift over the last third of the step, review R3
  let t1 = te - 37n
  let t2 = te - 35n
  let t3 = te - 2n
  set t1 = "$&t1"
  set t2 = "$&t2"
  set t3 = "$&t3"
  meas tran t1a AVG v(lp_txi) from=$t1 to=$t2
  meas tran t1b AVG v(lp_txi) from=$t3 to=$te
  meas tran t2a AVG v(lp_txb) from=$t1 to=$t2
  meas tran t2b AVG v(lp_txb) from=$t3 to=$te
  meas tran t3a AVG v(lp_bth1) from=$t1 to=$t2
  meas tran t3b AVG v(lp_bth1) from=$t3 to=$te
  meas tran t4a AVG v(lp_brs1) from=$t1 to=$t2
  meas tran t4b AVG v(lp_brs1) from=$t3 to=$te
  let dtxi = 1e3 * (t1b - t1a)
  let dtxb = 1e3 * (t2b - t2a)
  let dbth1 = 1e3 * (t3b - t3a)
  let dbrs1 = 1e3 * (t4b - t4a)
  let dr = max(abs(dtxi), abs(dtxb))
  let dr = max(dr, abs(dbth1))
  let dr = max(dr, abs(dbrs1))
  set drift = "$&dr"
  set drifts = "txi $&dtxi, txb $&dtxb, b_th1 $&dbth1, b_rs1 $&dbrs1 mV"
* review R2 at 14 dBm: body share a = |body| / |(drain + source)/2|, split s = |drain - mid| / |drain - end|
  if ($r2 eq 1) and (abs(pin - 14) lt 1e-6)
    meas tran d1c INTEG v(d1_c) from=$tm to=$te
    meas tran d1s INTEG v(d1_s) from=$tm to=$te
    meas tran m1c INTEG v(m1_c) from=$tm to=$te
    meas tran m1s INTEG v(m1_s) from=$tm to=$te
    meas tran e1c INTEG v(e1_c) from=$tm to=$te
    meas tran e1s INTEG v(e1_s) from=$tm to=$te
    meas tran b1c INTEG v(b1_c) from=$tm to=$te
    meas tran b1s INTEG v(b1_s) from=$tm to=$te
    meas tran d2c INTEG v(d2_c) from=$tm to=$te
    meas tran d2s INTEG v(d2_s) from=$tm to=$te
    meas tran m2c INTEG v(m2_c) from=$tm to=$te
    meas tran m2s INTEG v(m2_s) from=$tm to=$te
    meas tran e2c INTEG v(e2_c) from=$tm to=$te
    meas tran e2s INTEG v(e2_s) from=$tm to=$te
    meas tran b2c INTEG v(b2_c) from=$tm to=$te
    meas tran b2s INTEG v(b2_s) from=$tm to=$te
    let a_th1 = sqrt(b1c^2 + b1s^2) / (0.5 * sqrt((d1c + m1c)^2 + (d1s + m1s)^2))
    let s_th1 = sqrt((d1c - m1c)^2 + (d1s - m1s)^2) / sqrt((d1c - e1c)^2 + (d1s - e1s)^2)
    let a_rs1 = sqrt(b2c^2 + b2s^2) / (0.5 * sqrt((d2c + m2c)^2 + (d2s + m2s)^2))
    let s_rs1 = sqrt((d2c - m2c)^2 + (d2s - m2s)^2) / sqrt((d2c - e2c)^2 + (d2s - e2s)^2)
    echo "a_th1 = $&a_th1"
    echo "s_th1 = $&s_th1"
    echo "a_rs1 = $&a_rs1"
    echo "s_rs1 = $&s_rs1"
  end
  let drop = $gss - $gcur
  echo "step $nsteps: $plast dBm, gain $gcur dB, drift $drifts"
* the state machine that picks the next power
  if $phase eq 0
    set gss = $gcur
    set phase = 1
    set plo = $plast
    set dlo = 0
    set pnext = 0
  else
    if $phase eq 1
      if drop lt 0.2
        set plo = $plast
        set dlo = "$&drop"
        if $plast lt 8
          let pn = $plast + 4
          set pnext = "$&pn"
        else
          let pn = $plast + 2
          set pnext = "$&pn"
        end
        if $plast ge 26
          set pnext = 27
        end
        if $plast ge 27
          set phase = 4
        end
      else
        set phi = $plast
        set dhi = "$&drop"
        set phase = 2
      end
    else
      if $phase eq 2
        if drop lt 0.2
          set plo = $plast
          set dlo = "$&drop"
        else
          set phi = $plast
          set dhi = "$&drop"
        end
      else
* phase 3: a 0.25 dB step above the last one
        set plo = $phi
        set dlo = $dhi
        set phi = $plast
        set dhi = "$&drop"
      end
    end
* a bracket of 0.25 dB between plo and phi, both measured
    if ($phase ge 2) and ($phase lt 4)
      let width = $phi - $plo
      if width lt 0.2501
        set phase = 3
        if ($crossed eq 0) and ($dlo lt 1) and ($dhi ge 1)
          let p1v = $plo + (1 - $dlo) * ($phi - $plo) / ($dhi - $dlo)
          set p1 = "$&p1v"
          set crossed = 1
        end
        if ($dhi ge 1.5) or ($phi ge 27)
          set phase = 4
        else
          let pn = $phi + 0.25
          set pnext = "$&pn"
        end
      else
        let pn = $plo + 0.25 * floor(width / 0.5)
        set pnext = "$&pn"
      end
    end
  end
end
echo "gain_ss_db = $gss"
echo "drift_mv = $drift"
echo "last step drift: $drifts"
echo "p_last_dbm = $plast"
echo "steps = $nsteps"
if $crossed eq 1
  if $drift lt 2
    echo "$fig = $p1"
    set p1ok = 1
  else
    echo "P1dB not printed: bias drift $drift mV over the last third of the last step (review R3)"
    echo "$fig_unsettled = $p1"
  end
else
  echo "no 1 dB crossing measured up to $plast dBm: P1dB not printed"
end
.endc
