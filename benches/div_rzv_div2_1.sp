div_rzv_div2_1 divide by two at 1 GHz input, driven by ckgen_1
* ckgen_1 from an ideal clock with 50 ps edges, and one sg13g2_inv_1 on each
* output with a capacitor cq added on Q and cqb on QB. The bench
* div_rzv_div2_1 leaves both at 0, and load_rzv_div2_1 sets them to the
* max_capacitance of the Liberty (signoff/benches.toml).
.param per=1n tr=50p t0=0.5n settle=8 cycles=16 cq=0 cqb=0
.csparam per={per} t0={t0} settle={settle} cycles={cycles}

vgen vdd_gen 0 {vdd}
vdut vdd 0 {vdd}
vload vdd_load 0 {vdd}
vss vss 0 0
vck ck 0 pulse(0 {vdd} {t0} {tr} {tr} {per/2-tr} {per})

xgen ck ckp ckn vdd_gen vss ckgen_1
xdut ckp ckn q qb vdd vss rzv_div2_1
xload_q q_load q vdd_load vss sg13g2_inv_1
xload_qb qb_load qb vdd_load vss sg13g2_inv_1
cadd_q q 0 {cq}
cadd_qb qb 0 {cqb}

.control
set num_threads=1
let tstart = t0 + settle*per
let tend = tstart + cycles*per
let tstop = tend + per
let tmax = per/100
tran 1p $&tstop 0 $&tmax
let supply = v(vdd)[0]
let half = supply/2
let edge_low = 0.1*supply

* The slave stores while CKN is low, and its phase ends where CKN has risen
* to a tenth of the supply. There the higher output gives the high level and
* the lower one the ratioed low, as a distance from VSS. A phase is wrong
* unless one output is above mid-supply and one below, with the high one
* alternating between Q and QB. The ratio and the levels are measured and
* printed only when no phase is wrong, because a cell with a wrong phase has
* not divided (one that divides by three has too few rising edges of Q).
let vhigh_frac = 1e3
let vlow_frac = -1e3
let wrong_phases = 0
let previous = -1
let k = 1
while k le cycles
  let edge = settle + k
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
  if high lt vhigh_frac
    let vhigh_frac = high
  end
  if abs(low) gt vlow_frac
    let vlow_frac = abs(low)
  end
  if q_high eq previous | high lt 0.5 | low gt 0.5
    let wrong_phases = wrong_phases + 1
  end
  let previous = q_high
  let k = k + 1
end

* supply power and energy per input cycle over eight whole output cycles,
* of rzv_div2_1 alone and of ckgen_1 driving it
meas tran idd avg i(vdut) from=$&tstart to=$&tend > /dev/null
meas tran igen avg i(vgen) from=$&tstart to=$&tend > /dev/null
let power_uw = -idd*supply*1e6
let ckgen_power_uw = -igen*supply*1e6

* Read the energy off a running trapezoidal integral, as avg sums it. meas
* integ switches to Simpson's rule on runs of equal steps and strays from avg.
let energy_run = integ(-i(vdut)*v(vdd))
let gen_energy_run = integ(-i(vgen)*v(vdd_gen))
meas tran energy_start find energy_run at=$&tstart > /dev/null
meas tran energy_end find energy_run at=$&tend > /dev/null
meas tran gen_energy_start find gen_energy_run at=$&tstart > /dev/null
meas tran gen_energy_end find gen_energy_run at=$&tend > /dev/null
let energy_fj = (energy_end - energy_start)/cycles*1e15
let ckgen_energy_fj = (gen_energy_end - gen_energy_start)/cycles*1e15

* the output period over six output cycles after settling
print wrong_phases
let ratio = 0
if wrong_phases eq 0
  meas tran first_rise when v(q)=$&half rise=1 td=$&tstart > /dev/null
  meas tran last_rise when v(q)=$&half rise=7 td=$&tstart > /dev/null
  let ratio = (last_rise - first_rise)/(6*per)
  print ratio
  print vhigh_frac
  print vlow_frac
end

* power and energy only when the cell has divided
if abs(ratio - 2) le 0.002 & wrong_phases eq 0
  print power_uw
  print energy_fj
  print ckgen_power_uw
  print ckgen_energy_fj
end
.endc
.end
