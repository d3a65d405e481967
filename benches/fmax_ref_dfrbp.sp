fmax_ref_dfrbp highest input frequency that the sg13g2_dfrbp_1 toggle divides
.param per=1n tr={min(50p, per/10)} t0=0.2n
.csparam per={per} t0={t0}

vdut vdd 0 {vdd}
vload vdd_load 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} {t0} {tr} {tr} {per/2-tr} {per})

* toggle, Q_N to D and RESET_B to vdd
xdut q qn clk qn vdd vdd vss sg13g2_dfrbp_1
xload q_load q vdd_load vss sg13g2_inv_1

.control
set num_threads=1
let lo_ghz = 0.5
let hi_ghz = 16
let steps = 10
let settle = 8
let cycles = 16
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
  let tstop = tend + per/2
  let tmax = per/50
  tran 1p $&tstop 0 $&tmax
  let supply = v(vdd)[0]

  * Q read at the start of each rising edge must sit within 10 % of a rail
  * and alternate; the low level is the distance from VSS
  let pass = 1
  let high_min = 1e3
  let low_max = -1e3
  let previous = -1
  let j = settle
  while j le settle + cycles
    let sample_time = t0 + j*per
    meas tran q_sample find v(q) at=$&sample_time > /dev/null
    let level = q_sample/supply
    if level gt 0.1 & level lt 0.9
      let pass = 0
    end
    let is_high = level gt 0.5
    if is_high eq previous
      let pass = 0
    end
    let previous = is_high
    if is_high
      if level lt high_min
        let high_min = level
      end
    else
      if abs(level) gt low_max
        let low_max = abs(level)
      end
    end
    let j = j + 1
  end

  * one rising Q crossing per two clock cycles, so no toggle is added
  * between the samples
  let points = length(time)
  let above = v(q) gt supply/2
  let rises = above[1,points-1] gt above[0,points-2]
  let later = time[1,points-1]
  let inside = (later gt tstart) * (later le tend)
  let crossings = mean(rises*inside)*(points-1)
  if abs(crossings - cycles/2) gt 0.5
    let pass = 0
  end

  if pass
    let vhigh_at = high_min
    let vlow_at = low_max
  end
  if k eq 0
    if pass eq 0
      echo "fmax_ref_dfrbp: no division at the lowest trial frequency of $&lo_ghz GHz"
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
