div_ref_dfrbp sg13g2_dfrbp_1 toggle, the reference, divide by two at 1 GHz input
.param per=1n tr=50p t0=0.5n settle=8 cycles=16
.csparam per={per} t0={t0} settle={settle} cycles={cycles}

vdut vdd 0 {vdd}
vload vdd_load 0 {vdd}
vss vss 0 0
vclk clk 0 pulse(0 {vdd} {t0} {tr} {tr} {per/2-tr} {per})

* toggle, Q_N to D and RESET_B to vdd
xdut q qn clk qn vdd vdd vss sg13g2_dfrbp_1
xload q_load q vdd_load vss sg13g2_inv_1

.control
set num_threads=1
let tstart = t0 + settle*per
let tend = tstart + cycles*per
let tstop = tend + per
tran 1p $&tstop 0 5p
let supply = v(vdd)[0]
let half = supply/2

* output period over six output cycles after settling
meas tran first_rise when v(q)=$&half rise=1 td=$&tstart > /dev/null
meas tran last_rise when v(q)=$&half rise=7 td=$&tstart > /dev/null
let ratio = (last_rise - first_rise)/(6*per)

* levels at the end of each output phase, read at the start of each rising
* clock edge; the low level is the distance from VSS, so an undershoot counts
let high_min = 1e3
let low_max = -1e3
let k = settle
while k le settle + cycles
  let sample_time = t0 + k*per
  meas tran q_sample find v(q) at=$&sample_time > /dev/null
  let level = q_sample/supply
  if level gt 0.5
    if level lt high_min
      let high_min = level
    end
  else
    if abs(level) gt low_max
      let low_max = abs(level)
    end
  end
  let k = k + 1
end

* supply power and energy per input cycle over eight whole output cycles
meas tran idd avg i(vdut) from=$&tstart to=$&tend > /dev/null
let power_uw = -idd*supply*1e6

* Read the energy off a running trapezoidal integral, as avg sums it. meas
* integ switches to Simpson's rule on runs of equal steps and strays from avg.
let energy_run = integ(-i(vdut)*v(vdd))
meas tran energy_start find energy_run at=$&tstart > /dev/null
meas tran energy_end find energy_run at=$&tend > /dev/null
let energy_fj = (energy_end - energy_start)/cycles*1e15

print ratio

* power and energy only when the cell has divided
if abs(ratio - 2) le 0.002
  print power_uw
  print energy_fj
end

* a level that no sample reached is left unprinted
if high_min lt 2
  let vhigh_frac = high_min
  print vhigh_frac
end
if low_max gt -1
  let vlow_frac = low_max
  print vlow_frac
end
.endc
.end
