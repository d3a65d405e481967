glitch_tspc_dff_1 highest Q of tspc_dff_1 with D held low
.param per=4n t0=1n cycles=6
.param tr_fast={10p/0.6} tr_slow={0.5n/0.6}
.csparam per={per} t0={t0} cycles={cycles}

vdd vdd 0 {vdd}
vss vss 0 0
vd d 0 0
vclk_fast clk_fast 0 pulse(0 {vdd} {t0} {tr_fast} {tr_fast} {per/2-tr_fast} {per})
vclk_slow clk_slow 0 pulse(0 {vdd} {t0} {tr_slow} {tr_slow} {per/2-tr_slow} {per})

* Q is left unloaded, the case with the least capacitance on Q
xdut_fast d clk_fast q_fast vdd vss tspc_dff_1
xdut_slow d clk_slow q_slow vdd vss tspc_dff_1

.control
set num_threads=1
let tstart = t0 + per
let tstop = t0 + cycles*per
tran 1p $&tstop 0 5p
let supply = v(vdd)[0]

* the worse of the two slews, over the cycles after the first
meas tran peak_fast max v(q_fast) from=$&tstart to=$&tstop > /dev/null
meas tran peak_slow max v(q_slow) from=$&tstart to=$&tstop > /dev/null
let q_low_peak_frac = peak_fast/supply
if peak_slow gt peak_fast
  let q_low_peak_frac = peak_slow/supply
end
print q_low_peak_frac
.endc
.end
