fmax_rzv_div2_1 highest input frequency that rzv_div2_1 divides, driven by ckgen_1
.param per=1n tr={min(50p, per/10)} t0=0.5n
.csparam per={per} t0={t0}

vgen vdd_gen 0 {vdd}
vdut vdd 0 {vdd}
vload vdd_load 0 {vdd}
vss vss 0 0
vck ck 0 pulse(0 {vdd} {t0} {tr} {tr} {per/2-tr} {per})

xgen ck ckp ckn vdd_gen vss ckgen_1
xdut ckp ckn q qb vdd vss rzv_div2_1
xload_q q_load q vdd_load vss sg13g2_inv_1
xload_qb qb_load qb vdd_load vss sg13g2_inv_1

.control
set num_threads=1
let lo_ghz = 0.5
let hi_ghz = 16
let steps = 10
let settle = 8
let cycles = 16
let high_band = 0.65
let low_band = 0.35
let found = 0
let vhigh_at = -1
let vlow_at = -1

* linear bisection, the lower end first
let k = 0
while k le steps
  if k eq 0
    let trial_ghz = lo_ghz
  else
    let trial_ghz = (lo_ghz + hi_ghz)/2
  end
  let period = 1e-9/trial_ghz
  alterparam per = $&period
  reset
  let tstart = t0 + settle*per
  let tend = tstart + cycles*per
  let tstop = tend + per
  let tmax = per/50
  tran 1p $&tstop 0 $&tmax
  let supply = v(vdd)[0]
  let half = supply/2
  let edge_low = 0.1*supply
  let pass = 1

  * Count the rises of CKN through a tenth of the supply first, and fail a
  * trial with fewer than the samples need, because a measure past the last
  * rise would void the run.
  let points = length(time)
  let later = time[1,points-1]
  let ckn_above = v(ckn) gt edge_low
  let ckn_rises = mean(ckn_above[1,points-1] gt ckn_above[0,points-2])*(points-1)
  if ckn_rises lt settle + cycles
    let pass = 0
  end

  * Q and QB are read at the end of each slave storing phase, where CKN has
  * risen to a tenth of the supply. One must be above mid-supply and one
  * below, the high one alternating between Q and QB, and both inside the
  * at-speed band, with the low level taken as the distance from VSS.
  let high_min = 1e3
  let low_max = -1e3
  let previous = -1
  let j = 1
  while j le cycles & pass
    let edge = settle + j
    meas tran phase_end when v(ckn)=$&edge_low rise=$&edge > /dev/null
    meas tran q_at find v(q) at=$&phase_end > /dev/null
    meas tran qb_at find v(qb) at=$&phase_end > /dev/null
    let high = q_at/supply
    let low = qb_at/supply
    let q_high = 1
    if qb_at gt q_at
      let high = qb_at/supply
      let low = q_at/supply
      let q_high = 0
    end
    if q_high eq previous | high lt 0.5 | low gt 0.5
      let pass = 0
    end
    if high lt high_band | abs(low) gt low_band
      let pass = 0
    end
    if high lt high_min
      let high_min = high
    end
    if abs(low) gt low_max
      let low_max = abs(low)
    end
    let previous = q_high
    let j = j + 1
  end

  * one rising crossing of Q and of QB per two clock cycles, so no toggle is
  * added between the samples
  let inside = (later gt tstart) * (later le tend)
  let q_above = v(q) gt half
  let qb_above = v(qb) gt half
  let q_rises = mean((q_above[1,points-1] gt q_above[0,points-2])*inside)*(points-1)
  let qb_rises = mean((qb_above[1,points-1] gt qb_above[0,points-2])*inside)*(points-1)
  if abs(q_rises - cycles/2) gt 0.5 | abs(qb_rises - cycles/2) gt 0.5
    let pass = 0
  end

  if pass
    let vhigh_at = high_min
    let vlow_at = low_max
  end
  if k eq 0
    if pass eq 0
      echo "fmax_rzv_div2_1: no division at the lowest trial frequency of $&lo_ghz GHz"
      break
    end
    let found = 1
  else
    if pass
      let lo_ghz = trial_ghz
    else
      let hi_ghz = trial_ghz
    end
  end
  let k = k + 1
end

if found
  let fmax_ghz = lo_ghz
  let vhigh_frac = vhigh_at
  let vlow_frac = vlow_at
  print fmax_ghz
  print vhigh_frac
  print vlow_frac
end
.endc
.end
