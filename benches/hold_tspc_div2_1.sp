hold_tspc_div2_1 longest clock phase after which tspc_div2_1 still divides
.param per=1n tr=50p t0=2n phase=10n post_cycles=6
.param t3={t0+3*per} tpost={t0+3*per+per/2+tr+phase}
.param held_end={t0+3*per+tr+phase} tstop={tpost+(post_cycles+0.5)*per}
.csparam per={per} t0={t0} t3={t3} tpost={tpost} held_end={held_end} post_cycles={post_cycles}

vdd vdd 0 {vdd}
vss vss 0 0

* Each clock is a lead-in stacked on a shared free-running train that starts
* at tpost. The lead-in holds its last high phase (clk_high) or its last low
* phase (clk_low) for the trial time. Lead-ins of three and of four rising
* edges leave the divider in opposite states, so n3 is held both high and low.
vpost clk_post 0 pulse(0 {vdd} {tpost} {tr} {tr} {per/2-tr} {per})
vlead_high3 clk_high3 clk_post pwl(0 0
+ {t0} 0 {t0+tr} {vdd} {t0+per/2} {vdd} {t0+per/2+tr} 0
+ {t0+per} 0 {t0+per+tr} {vdd} {t0+1.5*per} {vdd} {t0+1.5*per+tr} 0
+ {t0+2*per} 0 {t0+2*per+tr} {vdd} {t0+2.5*per} {vdd} {t0+2.5*per+tr} 0
+ {t3} 0 {t3+tr} {vdd} {held_end} {vdd} {held_end+tr} 0)
vlead_high4 clk_high4 clk_post pwl(0 0
+ {t0-per} 0 {t0-per+tr} {vdd} {t0-per/2} {vdd} {t0-per/2+tr} 0
+ {t0} 0 {t0+tr} {vdd} {t0+per/2} {vdd} {t0+per/2+tr} 0
+ {t0+per} 0 {t0+per+tr} {vdd} {t0+1.5*per} {vdd} {t0+1.5*per+tr} 0
+ {t0+2*per} 0 {t0+2*per+tr} {vdd} {t0+2.5*per} {vdd} {t0+2.5*per+tr} 0
+ {t3} 0 {t3+tr} {vdd} {held_end} {vdd} {held_end+tr} 0)
vlead_low3 clk_low3 clk_post pwl(0 0
+ {t0} 0 {t0+tr} {vdd} {t0+per/2} {vdd} {t0+per/2+tr} 0
+ {t0+per} 0 {t0+per+tr} {vdd} {t0+1.5*per} {vdd} {t0+1.5*per+tr} 0
+ {t0+2*per} 0 {t0+2*per+tr} {vdd} {t0+2.5*per} {vdd} {t0+2.5*per+tr} 0
+ {t3} 0 {t3+tr} {vdd} {t3+per/2} {vdd} {t3+per/2+tr} 0)
vlead_low4 clk_low4 clk_post pwl(0 0
+ {t0-per} 0 {t0-per+tr} {vdd} {t0-per/2} {vdd} {t0-per/2+tr} 0
+ {t0} 0 {t0+tr} {vdd} {t0+per/2} {vdd} {t0+per/2+tr} 0
+ {t0+per} 0 {t0+per+tr} {vdd} {t0+1.5*per} {vdd} {t0+1.5*per+tr} 0
+ {t0+2*per} 0 {t0+2*per+tr} {vdd} {t0+2.5*per} {vdd} {t0+2.5*per+tr} 0
+ {t3} 0 {t3+tr} {vdd} {t3+per/2} {vdd} {t3+per/2+tr} 0)

* The raised clocks follow clk_low3 and clk_low4 with their low at the highest
* low that the levels setting states for rzv_div2_1, which clocks
* tspc_div2_1 in the chain.
.param clk_low_raised=0.07
vfloor clk_floor 0 {clk_low_raised*vdd}
eraised3 clk_raised3 clk_floor clk_low3 0 {1-clk_low_raised}
eraised4 clk_raised4 clk_floor clk_low4 0 {1-clk_low_raised}

xdut_high3 clk_high3 q_high3 vdd vss tspc_div2_1
xdut_high4 clk_high4 q_high4 vdd vss tspc_div2_1
xdut_low3 clk_low3 q_low3 vdd vss tspc_div2_1
xdut_low4 clk_low4 q_low4 vdd vss tspc_div2_1
xdut_raised3 clk_raised3 q_raised3 vdd vss tspc_div2_1
xdut_raised4 clk_raised4 q_raised4 vdd vss tspc_div2_1
xload_high3 qb_high3 q_high3 vdd vss sg13g2_inv_1
xload_high4 qb_high4 q_high4 vdd vss sg13g2_inv_1
xload_low3 qb_low3 q_low3 vdd vss sg13g2_inv_1
xload_low4 qb_low4 q_low4 vdd vss sg13g2_inv_1
xload_raised3 qb_raised3 q_raised3 vdd vss sg13g2_inv_1
xload_raised4 qb_raised4 q_raised4 vdd vss sg13g2_inv_1

* The stop time stays in the netlist because a time passed to a control
* command keeps six digits, 1 ns at 1 ms. The step ceiling is the one that
* the step study of the hold bench chose, and the PWL corners still force a
* breakpoint at every clock edge.
*
* Gear integration: with the clock low raised to 0.07 of the supply, the
* trapezoidal rule at steps of 50 ns and more rang by up to 9 mV on n1 and
* n2 of tspc_div2_1 through the held phase, and the held n3 leaked away in
* 67 us instead of 96 us at typ_1p20V_25C. A single 100 us hold run with
* Gear at 200 ns steps kept n3 within 3 mV of the trapezoidal run at 1 ns.
.option method=gear
.param step_max=1u
.tran 1p {tstop} 0 {step_max}

.control
set num_threads=1
let lo_ns = 10
let hi_ns = 1e6
let steps = 8
let found = 0

* log-scale bisection, the lower end first
let k = 0
while k le steps
  if k eq 0
    let trial_ns = lo_ns
  else
    let trial_ns = sqrt(lo_ns*hi_ns)
  end
  let phase = trial_ns*1e-9
  alterparam phase = $&phase
  reset
  run
  let supply = v(vdd)[0]

  * Q is read at the first time point at or after each sample time, which
  * is a source corner, to keep full time resolution
  let points = length(time)
  let later = time[1,points-1]
  let earlier = time[0,points-2]

  * Q at the start of each rising edge must sit within 10 % of a rail and
  * alternate across the held phase, for every clock
  let pass = 1
  let measured = 1
  foreach node q_high3 q_high4 q_low3 q_low4 q_raised3 q_raised4
    let q_later = v($node)[1,points-1]
    let previous = -1
    let j = 1
    while j le 3 + post_cycles
      if j le 3
        let sample_time = t0 + j*per
      else
        let sample_time = tpost + (j - 4)*per
      end
      let at_sample = (later ge sample_time) * (earlier lt sample_time)
      if abs(mean(at_sample)*(points - 1) - 1) gt 0.5
        echo "hold_tspc_div2_1 error: a sample time lies outside the run"
        let measured = 0
      end
      let level = mean(q_later*at_sample)*(points - 1)/supply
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
  end

  * Q at the end of the held high phase must already show the new state
  let at_end = (later ge held_end) * (earlier lt held_end)
  let at_post = (later ge tpost) * (earlier lt tpost)
  foreach node q_high3 q_high4
    let q_later = v($node)[1,points-1]
    let level = mean(q_later*at_end)*(points - 1)/supply
    let level_after = mean(q_later*at_post)*(points - 1)/supply
    if level gt 0.1 & level lt 0.9
      let pass = 0
    end
    if (level gt 0.5) ne (level_after gt 0.5)
      let pass = 0
    end
  end

  * the two lead-ins must have left opposite states before the held phase
  let at_hold = (later ge t3) * (earlier lt t3)
  let high3 = mean(v(q_high3)[1,points-1]*at_hold)*(points - 1) gt supply/2
  let high4 = mean(v(q_high4)[1,points-1]*at_hold)*(points - 1) gt supply/2
  let low3 = mean(v(q_low3)[1,points-1]*at_hold)*(points - 1) gt supply/2
  let low4 = mean(v(q_low4)[1,points-1]*at_hold)*(points - 1) gt supply/2
  let raised3 = mean(v(q_raised3)[1,points-1]*at_hold)*(points - 1) gt supply/2
  let raised4 = mean(v(q_raised4)[1,points-1]*at_hold)*(points - 1) gt supply/2
  if (high3 eq high4) | (low3 eq low4) | (raised3 eq raised4)
    echo "hold_tspc_div2_1 error: two lead-ins hold the same state"
    let measured = 0
  end

  * a trial that was not measured ends the search with no figure
  if measured eq 0
    let found = 0
    break
  end

  if k eq 0
    if pass eq 0
      echo "hold_tspc_div2_1: no division after the shortest trial phase of $&lo_ns ns"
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
  let phase_ns = lo_ns
  print phase_ns
end
.endc
.end
