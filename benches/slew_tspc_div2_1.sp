slew_tspc_div2_1 largest clock slew at which tspc_div2_1 still divides
.param per=100n slew=0.1n tr={slew/0.6} t0=1n
.csparam per={per} t0={t0}

* the step ceiling and the lead-in cycles before the first sample, both
* chosen by the step study of the slew bench
.param step_max=20p
.param settle=3
.csparam step_max={step_max} settle={settle}

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} {t0} {tr} {tr} {per/2-tr} {per})

xdut clk q vdd vss tspc_div2_1
xload q_load q vdd vss sg13g2_inv_1

.control
set num_threads=1
let lo_ns = 0.05
let hi_ns = 20
let steps = 12
let cycles = 8
let found = 0

* the pulse ramps are linear, so the 20 to 80 % slew is 0.6 of the ramp;
* the 10 MHz clock leaves room for the 33 ns ramps of the top trial;
* linear bisection, the lower end first
let k = 0
while k le steps
  if k eq 0
    let trial_ns = lo_ns
  else
    let trial_ns = (lo_ns + hi_ns)/2
  end
  let slew = trial_ns*1e-9
  alterparam slew = $&slew
  reset
  let tstart = t0 + settle*per
  let tend = tstart + cycles*per
  let tstop = tend + per/2
  tran 1p $&tstop 0 $&step_max
  let supply = v(vdd)[0]

  * Q read at the start of each rising edge must sit within 10 % of a rail
  * and alternate
  let pass = 1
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

  if k eq 0
    if pass eq 0
      echo "slew_tspc_div2_1: no division at the smallest trial slew of $&lo_ns ns"
      break
    end
    let found = 1
  else
    if pass
      let lo_ns = trial_ns
    else
      let hi_ns = trial_ns
    end
  end
  let k = k + 1
end

if found
  let clk_slew_ns = lo_ns
  print clk_slew_ns
end
.endc
.end
