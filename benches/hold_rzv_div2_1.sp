hold_rzv_div2_1 longest clock phase after which rzv_div2_1, driven by ckgen_1, still divides
.param per=1n tr=50p t0=2n phase=10n post_cycles=6
.param t3={t0+3*per} tpost={t0+3*per+per/2+tr+phase}
.param held_end={t0+3*per+tr+phase} tstop={tpost+(post_cycles+0.5)*per}
.csparam per={per} t0={t0} t3={t3} tpost={tpost} held_end={held_end} post_cycles={post_cycles}

vdd vdd 0 {vdd}
vss vss 0 0

* Each CK is a lead-in stacked on a shared free-running train that starts at
* tpost. The lead-in holds its last high phase (ck_high) or its last low phase
* (ck_low) for the trial time. Lead-ins of three and of four rising edges
* leave the divider in opposite states, so both states are held at each level.
vpost ck_post 0 pulse(0 {vdd} {tpost} {tr} {tr} {per/2-tr} {per})
vlead_high3 ck_high3 ck_post pwl(0 0
+ {t0} 0 {t0+tr} {vdd} {t0+per/2} {vdd} {t0+per/2+tr} 0
+ {t0+per} 0 {t0+per+tr} {vdd} {t0+1.5*per} {vdd} {t0+1.5*per+tr} 0
+ {t0+2*per} 0 {t0+2*per+tr} {vdd} {t0+2.5*per} {vdd} {t0+2.5*per+tr} 0
+ {t3} 0 {t3+tr} {vdd} {held_end} {vdd} {held_end+tr} 0)
vlead_high4 ck_high4 ck_post pwl(0 0
+ {t0-per} 0 {t0-per+tr} {vdd} {t0-per/2} {vdd} {t0-per/2+tr} 0
+ {t0} 0 {t0+tr} {vdd} {t0+per/2} {vdd} {t0+per/2+tr} 0
+ {t0+per} 0 {t0+per+tr} {vdd} {t0+1.5*per} {vdd} {t0+1.5*per+tr} 0
+ {t0+2*per} 0 {t0+2*per+tr} {vdd} {t0+2.5*per} {vdd} {t0+2.5*per+tr} 0
+ {t3} 0 {t3+tr} {vdd} {held_end} {vdd} {held_end+tr} 0)
vlead_low3 ck_low3 ck_post pwl(0 0
+ {t0} 0 {t0+tr} {vdd} {t0+per/2} {vdd} {t0+per/2+tr} 0
+ {t0+per} 0 {t0+per+tr} {vdd} {t0+1.5*per} {vdd} {t0+1.5*per+tr} 0
+ {t0+2*per} 0 {t0+2*per+tr} {vdd} {t0+2.5*per} {vdd} {t0+2.5*per+tr} 0
+ {t3} 0 {t3+tr} {vdd} {t3+per/2} {vdd} {t3+per/2+tr} 0)
vlead_low4 ck_low4 ck_post pwl(0 0
+ {t0-per} 0 {t0-per+tr} {vdd} {t0-per/2} {vdd} {t0-per/2+tr} 0
+ {t0} 0 {t0+tr} {vdd} {t0+per/2} {vdd} {t0+per/2+tr} 0
+ {t0+per} 0 {t0+per+tr} {vdd} {t0+1.5*per} {vdd} {t0+1.5*per+tr} 0
+ {t0+2*per} 0 {t0+2*per+tr} {vdd} {t0+2.5*per} {vdd} {t0+2.5*per+tr} 0
+ {t3} 0 {t3+tr} {vdd} {t3+per/2} {vdd} {t3+per/2+tr} 0)

xgen_high3 ck_high3 ckp_high3 ckn_high3 vdd vss ckgen_1
xgen_high4 ck_high4 ckp_high4 ckn_high4 vdd vss ckgen_1
xgen_low3 ck_low3 ckp_low3 ckn_low3 vdd vss ckgen_1
xgen_low4 ck_low4 ckp_low4 ckn_low4 vdd vss ckgen_1
xdut_high3 ckp_high3 ckn_high3 q_high3 qb_high3 vdd vss rzv_div2_1
xdut_high4 ckp_high4 ckn_high4 q_high4 qb_high4 vdd vss rzv_div2_1
xdut_low3 ckp_low3 ckn_low3 q_low3 qb_low3 vdd vss rzv_div2_1
xdut_low4 ckp_low4 ckn_low4 q_low4 qb_low4 vdd vss rzv_div2_1
xload_q_high3 q_load_high3 q_high3 vdd vss sg13g2_inv_1
xload_q_high4 q_load_high4 q_high4 vdd vss sg13g2_inv_1
xload_q_low3 q_load_low3 q_low3 vdd vss sg13g2_inv_1
xload_q_low4 q_load_low4 q_low4 vdd vss sg13g2_inv_1
xload_qb_high3 qb_load_high3 qb_high3 vdd vss sg13g2_inv_1
xload_qb_high4 qb_load_high4 qb_high4 vdd vss sg13g2_inv_1
xload_qb_low3 qb_load_low3 qb_low3 vdd vss sg13g2_inv_1
xload_qb_low4 qb_load_low4 qb_low4 vdd vss sg13g2_inv_1

* The master latches start in the power-up state of signoff/dividers.toml. A
* free operating point holds them at their symmetric point (x1 and y1 at
* 0.68 V at ss), and lead-ins of three and four edges from there left one state.
.ic v(xdut_high3.x1)={vdd} v(xdut_high3.y1)=0 v(xdut_high4.x1)={vdd} v(xdut_high4.y1)=0
.ic v(xdut_low3.x1)={vdd} v(xdut_low3.y1)=0 v(xdut_low4.x1)={vdd} v(xdut_low4.y1)=0

* Only the nets that the search reads are kept, because a 1 ms trial at a
* 1 ns step ceiling holds a million time points.
.save v(vdd) v(ckn_high3) v(q_high3) v(qb_high3) v(ckn_high4) v(q_high4) v(qb_high4)
.save v(ckn_low3) v(q_low3) v(qb_low3) v(ckn_low4) v(q_low4) v(qb_low4)

* The stop time stays in the netlist because a time passed to a control
* command keeps six digits, 1 ns at 1 ms. The step ceiling is the one that
* the step study of the hold bench chose, and the PWL corners still force a
* breakpoint at every clock edge.
.param step_max=1u
.tran 1p {tstop} 0 {step_max}

.control
set num_threads=1
let lo_ns = 10
let hi_ns = 1e6
let steps = 8
let band_high = 0.8
let band_low = 0.2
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
  let edge_low = 0.1*supply
  let points = length(time)
  let later = time[1,points-1]
  let earlier = time[0,points-2]
  let run_end = time[points-1]

  * The third sample ends the held high phase of ck_high, and for ck_low the
  * last slave storing phase before the held low one. The state that a
  * lead-in leaves is read at its last sample before the held phase. held_end
  * follows the trial phase, so these are set after each reset.
  let third_high3 = held_end
  let third_high4 = held_end
  let third_low3 = t3 + per/2
  let third_low4 = t3 + per/2
  let lead_high3 = 2
  let lead_high4 = 2
  let lead_low3 = 3
  let lead_low4 = 3

  * Each sample starts where CK begins to fall, a source corner, and reads Q
  * and QB where CKN then rises through a tenth of the supply, interpolated
  * between the two time points around that crossing. Exactly one such
  * crossing must lie within half a period of the sample time.
  let pass = 1
  let measured = 1
  foreach clock high3 high4 low3 low4
    let ckn_later = v(ckn_$clock)[1,points-1]
    let ckn_earlier = v(ckn_$clock)[0,points-2]
    let q_later = v(q_$clock)[1,points-1]
    let q_earlier = v(q_$clock)[0,points-2]
    let qb_later = v(qb_$clock)[1,points-1]
    let qb_earlier = v(qb_$clock)[0,points-2]
    let rising = (ckn_later ge edge_low) * (ckn_earlier lt edge_low)
    let third = third_$clock
    let lead = lead_$clock
    let previous = -1
    let j = 1
    while j le 3 + post_cycles
      if j eq 1
        let sample_time = t0 + 1.5*per
      end
      if j eq 2
        let sample_time = t0 + 2.5*per
      end
      if j eq 3
        let sample_time = third
      end
      if j gt 3
        let sample_time = tpost + per/2 + (j - 4)*per
      end
      if sample_time + per/2 gt run_end
        echo "hold_rzv_div2_1 error: a sample time lies outside the run"
        let measured = 0
      end
      let at_sample = rising * (later gt sample_time) * (later le sample_time + per/2)
      let crossings = mean(at_sample)*(points - 1)
      if abs(crossings - 1) gt 0.5
        echo "hold_rzv_div2_1 error: no single CKN edge ends a slave storing phase at a sample"
        let measured = 0
        let crossings = 1
      end
      let ckn_before = mean(ckn_earlier*at_sample)*(points - 1)/crossings
      let ckn_after = mean(ckn_later*at_sample)*(points - 1)/crossings
      let share = (edge_low - ckn_before)/(ckn_after - ckn_before + 1e-30)
      let q_before = mean(q_earlier*at_sample)*(points - 1)/crossings
      let q_after = mean(q_later*at_sample)*(points - 1)/crossings
      let qb_before = mean(qb_earlier*at_sample)*(points - 1)/crossings
      let qb_after = mean(qb_later*at_sample)*(points - 1)/crossings
      let q_level = (q_before + share*(q_after - q_before))/supply
      let qb_level = (qb_before + share*(qb_after - qb_before))/supply

      * the higher output must reach the high band, the lower one the low band
      * as a distance from VSS, and the high one must alternate
      let q_high = q_level gt qb_level
      let high = q_high*q_level + (1 - q_high)*qb_level
      let low = q_high*qb_level + (1 - q_high)*q_level
      if high lt band_high | abs(low) gt band_low
        let pass = 0
      end
      if q_high eq previous
        let pass = 0
      end
      if j eq lead
        let state_$clock = q_high
      end
      let previous = q_high
      let j = j + 1
    end
  end

  * the two lead-ins must have left opposite states before the held phase
  if (state_high3 eq state_high4) | (state_low3 eq state_low4)
    echo "hold_rzv_div2_1 error: two lead-ins hold the same state"
    let measured = 0
  end

  * a trial that was not measured ends the search with no figure
  if measured eq 0
    let found = 0
    break
  end

  if k eq 0
    if pass eq 0
      echo "hold_rzv_div2_1: no division after the shortest trial phase of $&lo_ns ns"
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
