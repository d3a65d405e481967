dff_sample tspc_dff_1 samples D at the rising clock edge
.param per=1n tr=50p t0=0.5n cycles=16
.csparam per={per} tr={tr} t0={t0} cycles={cycles}

vdd vdd 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} {t0} {tr} {tr} {per/2-tr} {per})

* D changes in the high phase (0.75, 4.75, 6.75, 8.75, 10.75, 14.75 ns) and in
* the low phase (3.25, 6.25, 10.25, 13.25 ns), and pulses without a change of
* the sampled value in a high phase (1.70 to 1.85 ns low, 11.62 to 11.80 ns
* high) and in a low phase (4.08 to 4.20 ns high)
vd d 0 pwl(0 0
+ 0.75n 0 0.80n {vdd} 1.70n {vdd} 1.75n 0 1.85n 0 1.90n {vdd}
+ 3.25n {vdd} 3.30n 0 4.08n 0 4.13n {vdd} 4.20n {vdd} 4.25n 0
+ 4.75n 0 4.80n {vdd} 6.25n {vdd} 6.30n 0 6.75n 0 6.80n {vdd}
+ 8.75n {vdd} 8.80n 0 10.25n 0 10.30n {vdd} 10.75n {vdd} 10.80n 0
+ 11.62n 0 11.67n {vdd} 11.80n {vdd} 11.85n 0
+ 13.25n 0 13.30n {vdd} 14.75n {vdd} 14.80n 0)

xdut d clk q vdd vss tspc_dff_1
xload q_load q vdd vss sg13g2_inv_1

.control
set num_threads=1
let tstop = t0 + (cycles + 0.5)*per
tran 1p $&tstop 0 5p
let supply = v(vdd)[0]
let half = supply/2

* Q read just before edge k+1 must equal D at edge k and sit within 10 % of
* a rail; the delay from the CLK midpoint to the Q midpoint is taken on
* every cycle where Q changes
let wrong_cycles = 0
let checked_cycles = 0
let clk_q_rise_ps = 0
let clk_q_fall_ps = 0
let q_previous = -1
let k = 0
while k lt cycles
  let edge = t0 + k*per
  let edge_mid = edge + tr/2
  let next_edge = edge + per
  meas tran d_edge find v(d) at=$&edge_mid > /dev/null
  meas tran q_next find v(q) at=$&next_edge > /dev/null
  let d_high = d_edge gt half
  let q_high = q_next gt half
  let level = q_next/supply
  let checked_cycles = checked_cycles + 1
  if (q_high ne d_high) | (level gt 0.1 & level lt 0.9)
    let wrong_cycles = wrong_cycles + 1
  else
    if (q_previous ge 0) & (q_high ne q_previous)
      let window = edge - tr
      meas tran delay trig v(clk) val=$&half rise=1 td=$&window targ v(q) val=$&half cross=1 td=$&edge_mid > /dev/null
      if q_high
        if delay*1e12 gt clk_q_rise_ps
          let clk_q_rise_ps = delay*1e12
        end
      else
        if delay*1e12 gt clk_q_fall_ps
          let clk_q_fall_ps = delay*1e12
        end
      end
    end
  end
  let q_previous = q_high
  let k = k + 1
end

print checked_cycles
print wrong_cycles
print clk_q_rise_ps
print clk_q_fall_ps
.endc
.end
