.control
set num_threads=1

* LIMITS
* step_len is three times the slowest single node (R_feed * C_DC = 36 ns)
set step_len = 110n
set p_cap = 27
set stair_cap = 30
set hold_step = 0.25
set drift_limit = 2
set extension_cap = 6
set held_cap = 10

* preset: forced points of 100 ns, each read over 10 ns, then 150 ns held hard at the solved bias
set preset_len = 100n
set preset_set = 150n
set preset_read = 10n
set preset_g = 2e-3
set preset_g_set = 0.1
set preset_moves = 3

* STATE
set phase = 0
set p1ok = 0
set p1 = 0
set staircase_ok = 0
set p1_staircase = 0
set pin = -10
set plo = -10
set dlo = 0
set gss = 0
set nsteps = 0
set nheld = 0
set extensions = 0
set direction = 0
set tstart = 0
set te = 0
set preset = 0
set xvrf = 0
set slope = 0

* OPERATING POINT
* a false one leaves VDNW short of the supply
destroy all
delete all
op
let vdnw = v(xdut.vdnw)
if vdnw lt 0.99 * vdd_v
  echo "operating point false, VDNW at $&vdnw V: sweep not run"
  set phase = 2
end

* BIAS TIME CONSTANT
* The slowest bias pole is the common mode of the RF nodes: VRF's ladder against the DC blocks and
* bypasses. The -3 dB point of the impedance at txi gives each corner and sample its own value.
destroy all
delete all
save v(lp_txi)
ac dec 40 10k 100meg
let ztxi = mag(v(lp_txi))
let zcorner = ztxi[0] / sqrt(2)
let f3 = 0
meas ac f3 when ztxi=zcorner fall=1
if f3 gt 0
  let tau = 1 / (2 * pi * f3)
  let halfw = 1n * floor(tau / 2n + 0.5)
  let tau_us = 1e6 * tau
  set halfw = "$&halfw"
  let slope0 = -3 * tau_probes / ztxi[0]
  set slope = "$&slope0"
  echo "$fig_tau = $&tau_us"
else
  echo "no bias time constant measured: sweep not run"
  set phase = 2
end

* SWEEP
* A staircase runs up to the first 1 dB fall, then held steps walk toward it until a settled pair
* straddles it. One transient, stopped at the end of each step or window, carries the whole sweep,
* and its length only bounds the counts.
if $phase eq 0
  let tmax = $stair_cap * $step_len + $held_cap * ((3 + 3 * $extension_cap) * $halfw + $preset_moves * $preset_len + $preset_set)
  set tmax = "$&tmax"
  delete all
  save v(ant_c) v(ant_s) v(lp_txi) v(lp_txb) v(lp_bth1) v(lp_brs1) v(lp_vrf)
end
while $phase lt 2
  let dmax = 1e30

* run to the end of the step or window
  if $phase eq 0
    let vampv = sqrt(8 * 50 * 1e-3 * 10^($pin / 10))
    alter vamp dc = $&vampv
    let te = $tstart + $step_len
    set te = "$&te"
    let nst = $nsteps + 1
    set nsteps = "$&nst"
  end
  if $nsteps eq 1
    stop when time > $te
    tran 12.5p $tmax 0 12.5p
  else
    delete all
    stop when time > $te
    resume
  end
  let tnow = time[length(time) - 1]
  if tnow lt $te
    echo "transient stopped at $&tnow s, before $te s: P1dB not printed"
    set phase = 2
  end

* STAIRCASE STEP
* gain from the last 20 cycles
  if $phase eq 0
    let tm = $te - 5n
    set tm = "$&tm"
    let qc = 1e30
    let qs = 1e30
    meas tran qc INTEG v(ant_c) from=$tm to=$te
    meas tran qs INTEG v(ant_s) from=$tm to=$te
    let xv = 1e30
    meas tran xv AVG v(lp_vrf) from=$tm to=$te
    set xvrf = "$&xv"
    if (qc ge 1e30) or (qs ge 1e30) or (xv ge 1e30)
      echo "staircase gain not measured at $pin dBm: P1dB not printed"
      set phase = 2
    end
  end
  if $phase eq 0
    let vout = 2 / 5n * sqrt(qc^2 + qs^2)
    let g = 10 * log10((vout^2 / 100) / (1e-3 * 10^($pin / 10)))
    if $nsteps eq 1
      set gss = "$&g"
      echo "$fig_gss = $gss"
    end
    let drop = $gss - g
    echo "staircase step $nsteps: $pin dBm, gain $&g dB, drop $&drop dB"

* the first 1 dB fall: a held step hold_below dB under the crossing. The crossing reads 0.25 to 0.7
* dB high for a half, whose last step may be 2 dB long, and 0.3 to 0.7 dB for the pair, its steps
* being short beside the bias time constant; from there most sweeps straddle in two held steps.
    if drop ge 1
      let pst = $plo + (1 - $dlo) * ($pin - $plo) / (drop - $dlo)
      set p1_staircase = "$&pst"
      set staircase_ok = 1
      echo "$fig_staircase = $p1_staircase"
      set phase = 1
      set extensions = 0
      if $hold_below gt 0
        let pn = pst - $hold_below
        set pin = "$&pn"
        let vampv = sqrt(8 * 50 * 1e-3 * 10^($pin / 10))
        alter vamp dc = $&vampv
      end
      set tstart = $te
      set preset = 1
      set vpre = $xvrf
      alter vvpre dc = $vpre
      alter vgpre dc = $preset_g
      let te = $te + $preset_len
      set te = "$&te"
    else
      if ($pin ge $p_cap) or ($nsteps ge $stair_cap)
        echo "no 1 dB fall up to $pin dBm in $nsteps steps: P1dB not printed"
        set phase = 2
      else
        set pbefore = $plo
        set dbefore = $dlo
        set plo = $pin
        set dlo = "$&drop"
        set tstart = $te

* finer steps as the gain falls; where the deck gives stair_max, once two steps have fallen, the
* next aims stair_over past where the line through them reaches 1 dB, within 0.5 dB and stair_max
        if $pin lt 0
          set pin = $stair_first
        else
          if drop lt 0.1
            let pn = $pin + 2
          else
            if drop lt 0.5
              let pn = $pin + 1
            else
              let pn = $pin + 0.5
            end
            if ($stair_max gt 0) and ($dbefore ge 0.1) and (drop gt $dbefore)
              let pn = $pin + (1 - drop) * ($pin - $pbefore) / (drop - $dbefore) + $stair_over
              let pn = min(max(pn, $pin + 0.5), $pin + $stair_max)
            end
          end
          if pn gt $p_cap
            let pn = $p_cap
          end
          set pin = "$&pn"
        end
      end
    end
  else

* PRESET
* VRF is held through preset_g where it stands, then where the slope puts its settled value, and
* the current that holds it there corrects the slope by the secant. Each forced point is read three
* times 30 ns apart and extrapolated, since the DC blocks follow VRF with about 36 ns. Once the
* holding current is under what 1 mV of VRF would draw, the bias is let go, and the held step is
* judged as ever from then on.
    set presetting = $preset
    if $preset gt 0
      let tr1 = $te - 60n - $preset_read
      let tr2 = $te - 60n
      let tr3 = $te - 30n - $preset_read
      let tr4 = $te - 30n
      let tr5 = $te - $preset_read
      set tr1 = "$&tr1"
      set tr2 = "$&tr2"
      set tr3 = "$&tr3"
      set tr4 = "$&tr4"
      set tr5 = "$&tr5"
      let x1 = 1e30
      let x2 = 1e30
      let x3 = 1e30
      meas tran x1 AVG v(lp_vrf) from=$tr1 to=$tr2
      meas tran x2 AVG v(lp_vrf) from=$tr3 to=$tr4
      meas tran x3 AVG v(lp_vrf) from=$tr5 to=$te
      if max(max(x1, x2), x3) ge 1e30
        echo "VRF not measured in the preset at $pin dBm: P1dB not printed"
        set phase = 2
      end
    end
    if ($phase eq 1) and ($preset gt 0) and ($preset le $preset_moves)

* Aitken's extrapolation where the three reads fall geometrically, else the last read
      let xp = x3
      let d1 = x2 - x1
      let d2 = x3 - x2
* nested, since ngspice evaluates every term and a zero d1 would void the run
      if abs(d1) gt 1u
        if (d2 / d1 gt 0) and (d2 / d1 lt 0.8)
          let xp = x3 - d2 * d2 / (d2 - d1)
        end
      end
      let fp = $preset_g * (xp - $vpre)
      let vn = xp - fp / $slope
      if $preset ge 2
        let dx = xp - $xa
        if abs(dx) gt 2m
          let sn = (fp - $fa) / dx
          if sn lt 0
            set slope = "$&sn"
          end
        end

* each move no longer than the one before, as the secant of two close reads can run wide
        let vn = xp - fp / $slope
        let limit = abs(dx)
        if vn gt xp + limit
          let vn = xp + limit
        end
        if vn lt xp - limit
          let vn = xp - limit
        end
      end
      let f_ua = 1e6 * fp
      echo "preset $preset at $pin dBm: VRF held at $vpre V reads $&xp V, $&f_ua uA; settles near $&vn V, slope $slope S"
      set xa = "$&xp"
      set fa = "$&fp"
      set vpre = "$&vn"
      alter vvpre dc = $vpre
* The solved bias is held through 10 ohm for four time constants of the DC blocks' feeds: held
* through 500 ohm, the blocks were still 10 to 30 mV short of it when it was let go.
      if (abs(fp) lt 1m * abs($slope)) or ($preset eq $preset_moves)
        let te = $te + $preset_set
        let pn = $preset_moves + 1
        set preset = "$&pn"
        alter vgpre dc = $preset_g_set
      else
        let te = $te + $preset_len
        let pn = $preset + 1
        set preset = "$&pn"
      end
      set te = "$&te"
    else
      if ($phase eq 1) and ($preset gt $preset_moves)
        alter vgpre dc = 0
        let te = $te + 3 * $halfw
        set te = "$&te"
        set preset = 0
      end
    end

* HELD STEP
* Two adjacent windows of half the time constant each; the means of txi, txb and the outer bodies
* must agree within drift_limit. Long windows average out the sampling noise of the floating
* bodies at 12.5 ps steps. Both windows lie in the last two thirds of the stretch since the last
* stop: with ngspice's bypass on, a floating body or deep n-well read 2 to 4 mV off for about half
* the time constant after every resume. With bypass off that was not seen; the margin stays.
    if ($phase eq 1) and ($presetting eq 0)
      let ta = $te - 2 * $halfw
      let tb = $te - $halfw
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
      let m5b = 1e30
      meas tran m5b AVG v(lp_vrf) from=$tb to=$te
      set xvrf = "$&m5b"
      let unmeasured = max(max(max(m1a, m1b), max(m2a, m2b)), max(max(m3a, m3b), max(m4a, m4b)))
      let unmeasured = max(unmeasured, m5b)
      if unmeasured ge 1e30
        echo "bias means not measured at $pin dBm: P1dB not printed"
        set phase = 2
      end
    end
    if ($phase eq 1) and ($presetting eq 0)
      let dtxi = 1e3 * (m1b - m1a)
      let dtxb = 1e3 * (m2b - m2a)
      let dbth1 = 1e3 * (m3b - m3a)
      let dbrs1 = 1e3 * (m4b - m4a)
      let dmax = max(max(abs(dtxi), abs(dtxb)), max(abs(dbth1), abs(dbrs1)))
      set drifts = "txi $&dtxi, txb $&dtxb, b_th1 $&dbth1, b_rs1 $&dbrs1 mV"
      let held_us = 1e6 * ($te - $tstart)
      if dmax lt $drift_limit

* gain over the last window
        let qc = 1e30
        let qs = 1e30
        meas tran qc INTEG v(ant_c) from=$tb to=$te
        meas tran qs INTEG v(ant_s) from=$tb to=$te
        if (qc ge 1e30) or (qs ge 1e30)
          echo "held gain not measured at $pin dBm: P1dB not printed"
          set phase = 2
        end
      else
        if $extensions ge $extension_cap
          echo "held step at $pin dBm not settled after $extensions extensions, $&held_us us: drift $drifts"
          echo "P1dB not printed"
          set phase = 2
        else
          echo "held step at $pin dBm extended: drift $drifts"
          let ext = $extensions + 1
          set extensions = "$&ext"
          let te = $te + 3 * $halfw
          set te = "$&te"
        end
      end
    end
    if ($phase eq 1) and ($presetting eq 0) and (dmax lt $drift_limit)
      let vout = 2 / $halfw * sqrt(qc^2 + qs^2)
      let g = 10 * log10((vout^2 / 100) / (1e-3 * 10^($pin / 10)))
      let drop = $gss - g
      let nh = $nheld + 1
      set nheld = "$&nh"
      echo "held step $nheld: $pin dBm, gain $&g dB, drop $&drop dB, $extensions extensions, $&held_us us, drift $drifts"
      echo "held step $nheld bias: txi $&m1b, txb $&m2b, b_th1 $&m3b, b_rs1 $&m4b V"

* walk 0.25 dB toward the fall until a settled pair straddles it
      if $nheld eq 1
        if drop ge 1
          set direction = -1
        else
          set direction = 1
        end
      else
        if ((drop ge 1) and ($dprev lt 1)) or ((drop lt 1) and ($dprev ge 1))
          if $direction gt 0
            let p1v = $pprev + (1 - $dprev) * ($pin - $pprev) / (drop - $dprev)
          else
            let p1v = $pin + (1 - drop) * ($pprev - $pin) / ($dprev - drop)
          end
          set p1 = "$&p1v"
          set p1ok = 1
          set phase = 2
          echo "$fig = $p1"
        end
      end
      if $phase eq 1
        let pn = $pin + $direction * $hold_step
        if ($nheld ge $held_cap) or (pn gt $p_cap)
          echo "no settled pair straddles the 1 dB fall after $nheld held steps: P1dB not printed"
          set phase = 2
        else
          set pprev = $pin
          set dprev = "$&drop"
          set pin = "$&pn"
          let vampv = sqrt(8 * 50 * 1e-3 * 10^($pin / 10))
          alter vamp dc = $&vampv
          set tstart = $te
          set extensions = 0
          set preset = 1
          set vpre = $xvrf
          alter vvpre dc = $vpre
          alter vgpre dc = $preset_g
          let te = $te + $preset_len
          set te = "$&te"
        end
      end
    end
  end
end

* SUMMARY
let sim_us = 1e6 * $te
echo "sweep: $nsteps staircase steps, $nheld held steps, $&sim_us us simulated"
rusage time
destroy all
.endc
