.control
set num_threads=1

* LIMITS
* held steps judged as in the sweep: two windows of half the bias time constant, means within 2 mV
set powers = ( 14 19.5 )
set drift_limit = 2
set extension_cap = 6
set rating = 1.95

* preset as in the sweep: forced points of 100 ns, each read over 10 ns, then 150 ns held hard at the
* solved bias
set preset_len = 100n
set preset_set = 150n
set preset_read = 10n
set preset_g = 2e-3
set preset_g_set = 0.1
set preset_moves = 3

* DEVICES
* sw_core's nets; each half adds its suffix, and the deck names the gates as the extraction does
set devices = ( ts rs1 rs2 th1 th2 rh )
set drains = ( txi anti rxm txi txm rxi )
set sources = ( anti rxm rxi txm txb rxb )
set bodies = ( b_ts b_rs1 b_rs2 b_th1 b_th2 b_rh )
set wells = ( w_ts w_rs1 w_rs2 w_th1 w_th2 w_rh )
set rf_nets = ( txi anti rxm rxi txm txb rxb )

* STATE
set phase = 0
set started = 0
set level = 0
set te = 0
set xvrf = 0
set ok_14 = 0
set ok_19p5 = 0

* OPERATING POINT
* a false one leaves VDNW short of the supply
destroy all
delete all
op
let vdnw = v(xdut.vdnw)
let vrf0 = v(xdut.vrf)
set xvrf = "$&vrf0"
if vdnw lt 0.99 * vdd_v
  echo "operating point false, VDNW at $&vdnw V: no figures printed"
  set phase = 2
end

* BIAS TIME CONSTANT
* from the -3 dB point of the impedance at txi, as in the sweep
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
  set slope_ac = "$&slope0"
  echo "tau_bias_us = $&tau_us"
else
  echo "no bias time constant measured: no figures printed"
  set phase = 2
end

* TRANSIENT
* One transient, stopped at every preset point and window end; tmax only bounds the counts.
if $phase eq 0
  let tmax = 2 * ((3 + 3 * $extension_cap) * $halfw + $preset_moves * $preset_len + $preset_set) + 10n
  set tmax = "$&tmax"
  destroy all
  delete all
  save v(lp_txi) v(lp_txb) v(lp_bth1) v(lp_brs1) v(lp_vrf)
  let h = 1
  while h le $halves
    set h = "$&h"
    if $h eq 1
      set sfx = "$sfx1"
    else
      set sfx = "$sfx2"
    end
    foreach net $rf_nets $bodies $wells
      save v(xdut.xcore.{$net}{$sfx})
    end
    let h = h + 1
  end
  foreach net $gates
    save v(xdut.xcore.$net)
  end
end
let nprev = 0
let nnow = 0

foreach pin $powers
  if $phase eq 0
    let lv = $level + 1
    set level = "$&lv"
    let vampv = sqrt(8 * 50 * 1e-3 * 10^($pin / 10))
    alter vamp dc = $&vampv
    set tstart = $te
    set extensions = 0
    set windows = 0
    set slope = $slope_ac
    set preset = 1
    set vpre = $xvrf
    alter vvpre dc = $vpre
    alter vgpre dc = $preset_g
    let te = $te + $preset_len
    set te = "$&te"
  end

  while $phase eq 0
    if $started eq 0
      stop when time > $te
      tran 12.5p $tmax 0 12.5p
      set started = 1
    else
      delete all
      stop when time > $te
      resume
    end
    let nprev = nnow
    let nnow = length(time)
    let tnow = time[nnow - 1]
    if tnow lt $te
      echo "transient stopped at $&tnow s, before $te s, at $pin dBm"
      set phase = 2
      break
    end

* PRESET
* VRF held through preset_g, read three times 30 ns apart and extrapolated, then moved to where
* the slope of its holding current puts its settled value; each later move corrects the slope by
* the secant. The sweep's rule, from the operating point at the first power and from the settled
* step below at the next.
    set stage = $preset
    if $stage gt $preset_moves
      alter vgpre dc = 0
      let te = $te + 3 * $halfw
      set te = "$&te"
      set preset = 0
    end
    if ($stage gt 0) and ($stage le $preset_moves)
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
        echo "VRF not measured in the preset at $pin dBm"
        set phase = 2
        break
      end

* Aitken's extrapolation where the three reads fall geometrically, else the last read
      let xp = x3
      let d1 = x2 - x1
      let d2 = x3 - x2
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
      echo "preset $preset at $pin dBm: VRF held at $vpre V reads $&xp V, $&f_ua uA; settles near $&vn V"
      set xa = "$&xp"
      set fa = "$&fp"
      set vpre = "$&vn"
      alter vvpre dc = $vpre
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
    end

* HELD STEP
* at every stop, the means of txi, txb and the outer bodies over the last two windows, which leave
* one window after the stop before them, as in the sweep
    if $stage eq 0
      let nw = $windows + 1
      set windows = "$&nw"
      if $windows ge 1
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
        let m5b = 1e30
        meas tran m1a AVG v(lp_txi) from=$ta to=$tb
        meas tran m1b AVG v(lp_txi) from=$tb to=$te
        meas tran m2a AVG v(lp_txb) from=$ta to=$tb
        meas tran m2b AVG v(lp_txb) from=$tb to=$te
        meas tran m3a AVG v(lp_bth1) from=$ta to=$tb
        meas tran m3b AVG v(lp_bth1) from=$tb to=$te
        meas tran m4a AVG v(lp_brs1) from=$ta to=$tb
        meas tran m4b AVG v(lp_brs1) from=$tb to=$te
        meas tran m5b AVG v(lp_vrf) from=$tb to=$te
        let unmeasured = max(max(max(m1a, m1b), max(m2a, m2b)), max(max(m3a, m3b), max(m4a, m4b)))
        if max(unmeasured, m5b) ge 1e30
          echo "bias means not measured at $pin dBm"
          set phase = 2
          break
        end
        let dtxi = 1e3 * (m1b - m1a)
        let dtxb = 1e3 * (m2b - m2a)
        let dbth1 = 1e3 * (m3b - m3a)
        let dbrs1 = 1e3 * (m4b - m4a)
        let dmax = max(max(abs(dtxi), abs(dtxb)), max(abs(dbth1), abs(dbrs1)))
        set drifts = "txi $&dtxi, txb $&dtxb, b_th1 $&dbth1, b_rs1 $&dbrs1 mV"
        let held_us = 1e6 * ($te - $tstart)
        if dmax lt $drift_limit
          set xvrf = "$&m5b"
          echo "held step at $pin dBm: $extensions extensions, $&held_us us, drift $drifts"
          echo "bias at $pin dBm: txi $&m1b, txb $&m2b, b_th1 $&m3b, b_rs1 $&m4b, VRF $&m5b V"
          break
        end
        if $extensions ge $extension_cap
          echo "held step at $pin dBm not settled after $extensions extensions, $&held_us us: drift $drifts"
          set phase = 2
          break
        end
        let ext = $extensions + 1
        set extensions = "$&ext"
      end
      let te = $te + 3 * $halfw
      set te = "$&te"
    end
  end

* LAST WINDOW
* every sample since the stop before the last, 12.5 ps apart at most; sample indices stay vectors.
* Figures are printed once every half is read.
  if $phase eq 0
    let first = nprev
    let last = nnow - 1
    let nsamples = nnow - nprev
    let fwd = vector(12)
    let fwd_half = vector(2)
    let vpk = -1
    let pk = vector(18)
    set vpk_where = none
    let h = 1
    while (h le $halves) and ($phase eq 0)
      set h = "$&h"
      if $h eq 1
        set sfx = "$sfx1"
      else
        set sfx = "$sfx2"
      end

* FORWARD BIAS
* each body junction over the RF cycle: body above drain, source and deep n-well, VSS (ground)
* above the deep n-well
      let fw = -1e30
      set fw_where = none
      let k = 1
      while (k le 6) and ($phase eq 0)
        set k = "$&k"
        set device = $devices[$k]
        set drain = $drains[$k]
        set source = $sources[$k]
        set body = $bodies[$k]
        set well = $wells[$k]
        let vd = 1e30
        let vs = 1e30
        let vb = 1e30
        let vw = 1e30
        let vd = v(xdut.xcore.{$drain}{$sfx})[first, last]
        let vs = v(xdut.xcore.{$source}{$sfx})[first, last]
        let vb = v(xdut.xcore.{$body}{$sfx})[first, last]
        let vw = v(xdut.xcore.{$well}{$sfx})[first, last]
        let nread = min(min(length(vd), length(vs)), min(length(vb), length(vw)))
        let vbig = max(max(vecmax(abs(vd)), vecmax(abs(vs))), max(vecmax(abs(vb)), vecmax(abs(vw))))
        if (nread lt nsamples) or (nsamples lt 100) or (vbig ge 1e30)
          echo "nets of $device{$sfx} not read at $pin dBm: no figures of this step printed"
          set phase = 2
          break
        end
        let fbd = vecmax(vb - vd)
        let fbs = vecmax(vb - vs)
        let fbw = vecmax(vb - vw)
        let fsw = vecmax(-vw)
        let fdev = max(max(fbd, fbs), max(fbw, fsw))
        let fwd[6 * (h - 1) + k - 1] = fdev
        set junction = body-drain
        if fbs eq fdev
          set junction = body-source
        end
        if fbw eq fdev
          set junction = body-well
        end
        if fsw eq fdev
          set junction = vss-well
        end
        echo "forward bias at $pin dBm, $device{$sfx}: body-drain $&fbd, body-source $&fbs, body-well $&fbw, vss-well $&fsw V"
        if fdev gt fw
          let fw = fdev
          set fw_where = "$device{$sfx} $junction"
        end
        let k = k + 1
      end
      if $phase eq 0
        let fwd_half[h - 1] = fw
        echo "largest forward bias at $pin dBm: $&fw V, $fw_where"
        if $h eq 1
          let fw_all = fw
          set fw_all_where = "$fw_where"
        else
          if fw gt fw_all
            let fw_all = fw
            set fw_all_where = "$fw_where"
          end
        end
      end

* PEAK VOLTAGES
* |Vds|, |Vgs| and |Vgd| of every device of the first half
      if ($phase eq 0) and ($h eq 1)
        let k = 1
        while (k le 6) and ($phase eq 0)
          set k = "$&k"
          set device = $devices[$k]
          set drain = $drains[$k]
          set source = $sources[$k]
          set gate = $gates[$k]
          let vd = 1e30
          let vs = 1e30
          let vg = 1e30
          let vd = v(xdut.xcore.{$drain}{$sfx})[first, last]
          let vs = v(xdut.xcore.{$source}{$sfx})[first, last]
          let vg = v(xdut.xcore.$gate)[first, last]
          let nread = min(min(length(vd), length(vs)), length(vg))
          let vbig = max(max(vecmax(abs(vd)), vecmax(abs(vs))), vecmax(abs(vg)))
          if (nread lt nsamples) or (vbig ge 1e30)
            echo "nets of $device{$sfx} not read at $pin dBm: no figures of this step printed"
            set phase = 2
            break
          end
          let pds = vecmax(abs(vd - vs))
          let pgs = vecmax(abs(vg - vs))
          let pgd = vecmax(abs(vg - vd))
          let pk[3 * (k - 1)] = pds
          let pk[3 * (k - 1) + 1] = pgs
          let pk[3 * (k - 1) + 2] = pgd
          echo "peaks at $pin dBm, $device{$sfx}: vds $&pds, vgs $&pgs, vgd $&pgd V"
          if pds gt vpk
            let vpk = pds
            set vpk_where = "vds of $device{$sfx}"
          end
          if pgs gt vpk
            let vpk = pgs
            set vpk_where = "vgs of $device{$sfx}"
          end
          if pgd gt vpk
            let vpk = pgd
            set vpk_where = "vgd of $device{$sfx}"
          end
          let k = k + 1
        end
      end
      let h = h + 1
    end

* FIGURES
    if ($phase eq 0) and ($level eq 1)
      let h = 1
      while h le $halves
        set h = "$&h"
        if $h eq 1
          set sfx = "$sfx1"
        else
          set sfx = "$sfx2"
        end
        let k = 1
        while k le 6
          set k = "$&k"
          set device = $devices[$k]
          let fdev = fwd[6 * (h - 1) + k - 1]
          echo "fwd_{$device}{$sfx}_v = $&fdev"
          let k = k + 1
        end
        if $halves gt 1
          let fw = fwd_half[h - 1]
          echo "fwd_bias{$sfx}_v = $&fw"
        end
        let h = h + 1
      end
      echo "fwd_bias_v = $&fw_all"
      echo "largest forward bias at 14 dBm: $fw_all_where"
      echo "vmax_14_v = $&vpk"
      echo "largest peak at 14 dBm: $&vpk V, $vpk_where"
      let pk14 = pk
      set ok_14 = 1
    end
    if ($phase eq 0) and ($level eq 2)
      echo "vmax_19p5_v = $&vpk"
      echo "largest peak at 19.5 dBm: $&vpk V, $vpk_where"
      let pk19p5 = pk
      set ok_19p5 = 1
    end
    set tstart = $te
  end
end

* RATED POWER
* Each device's |Vds|, |Vgs| and |Vgd| is interpolated in 20 log10 of its peak between the settled
* steps, and the lowest power that takes one to the rating is the rated power: exact at 19.5 dBm, the
* budget, and a two-point estimate elsewhere. Interpolating the worst peak alone would join the on
* TX series device's gate, flat at the supply, at 14 dBm to the outer shunt device's drain at 19.5.
if ($ok_14 eq 1) and ($ok_19p5 eq 1)
  let rated = 1e30
  set rated_where = none
  set rated_ok = 1
  set quantities = ( vds vgs vgd )
  let k = 1
  while k le 6
    set k = "$&k"
    set device = $devices[$k]
    let j = 1
    while j le 3
      set j = "$&j"
      set quantity = $quantities[$j]
      let v14 = pk14[3 * (k - 1) + j - 1]
      let v19p5 = pk19p5[3 * (k - 1) + j - 1]
      if v19p5 gt v14
        let pr = 14 + (19.5 - 14) * log10($rating / v14) / log10(v19p5 / v14)
        if pr lt rated
          let rated = pr
          set rated_where = "$quantity of $device{$sfx1}"
        end
      else
        if max(v14, v19p5) gt $rating
          echo "$quantity of $device{$sfx1} over the rating and no higher at 19.5 dBm than at 14 dBm"
          set rated_ok = 0
        end
      end
      let j = j + 1
    end
    let k = k + 1
  end
  if ($rated_ok eq 0) or (rated ge 1e30)
    echo "rated power not printed"
  else
    echo "rated_dbm = $&rated"
    echo "rated power set by $rated_where"
  end
else
  echo "a step was not read: rated power not printed"
end
if $ok_14 eq 0
  echo "14 dBm step not read: forward bias not printed"
end

* SUMMARY
let sim_us = 1e6 * $te
echo "stress: $level steps, $&sim_us us simulated"
rusage time
destroy all
.endc
