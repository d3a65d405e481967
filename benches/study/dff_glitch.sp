dff_glitch Q of tspc_dff_1 with D held low and with D held high
.param per=4n t0=1n cycles=6
.param tr_fast={10p/0.6} tr_slow={0.5n/0.6}
.csparam per={per} t0={t0} cycles={cycles}

vdd vdd 0 {vdd}
vss vss 0 0
vd_low d_low 0 0
vd_high d_high 0 {vdd}
vclk_fast clk_fast 0 pulse(0 {vdd} {t0} {tr_fast} {tr_fast} {per/2-tr_fast} {per})
vclk_slow clk_slow 0 pulse(0 {vdd} {t0} {tr_slow} {tr_slow} {per/2-tr_slow} {per})

* one flip-flop for each D level, CLK slew and Q load
xlow_fast_open d_low clk_fast q_low_fast_open vdd vss tspc_dff_1
xlow_fast_inv d_low clk_fast q_low_fast_inv vdd vss tspc_dff_1
xlow_slow_open d_low clk_slow q_low_slow_open vdd vss tspc_dff_1
xlow_slow_inv d_low clk_slow q_low_slow_inv vdd vss tspc_dff_1
xhigh_fast_open d_high clk_fast q_high_fast_open vdd vss tspc_dff_1
xhigh_fast_inv d_high clk_fast q_high_fast_inv vdd vss tspc_dff_1
xhigh_slow_open d_high clk_slow q_high_slow_open vdd vss tspc_dff_1
xhigh_slow_inv d_high clk_slow q_high_slow_inv vdd vss tspc_dff_1
xload_low_fast q_low_fast_load q_low_fast_inv vdd vss sg13g2_inv_1
xload_low_slow q_low_slow_load q_low_slow_inv vdd vss sg13g2_inv_1
xload_high_fast q_high_fast_load q_high_fast_inv vdd vss sg13g2_inv_1
xload_high_slow q_high_slow_load q_high_slow_inv vdd vss sg13g2_inv_1

.control
set num_threads=1
let tstart = t0 + per
let tstop = t0 + cycles*per
tran 1p $&tstop 0 5p
let supply = v(vdd)[0]

* extremes over the cycles after the first
meas tran low_fast_open max v(q_low_fast_open) from=$&tstart to=$&tstop > /dev/null
meas tran low_fast_inv max v(q_low_fast_inv) from=$&tstart to=$&tstop > /dev/null
meas tran low_slow_open max v(q_low_slow_open) from=$&tstart to=$&tstop > /dev/null
meas tran low_slow_inv max v(q_low_slow_inv) from=$&tstart to=$&tstop > /dev/null
meas tran high_fast_open min v(q_high_fast_open) from=$&tstart to=$&tstop > /dev/null
meas tran high_fast_inv min v(q_high_fast_inv) from=$&tstart to=$&tstop > /dev/null
meas tran high_slow_open min v(q_high_slow_open) from=$&tstart to=$&tstop > /dev/null
meas tran high_slow_inv min v(q_high_slow_inv) from=$&tstart to=$&tstop > /dev/null

let q_low_peak_10ps_open = low_fast_open/supply
let q_low_peak_10ps_inv = low_fast_inv/supply
let q_low_peak_500ps_open = low_slow_open/supply
let q_low_peak_500ps_inv = low_slow_inv/supply
let q_high_min_10ps_open = high_fast_open/supply
let q_high_min_10ps_inv = high_fast_inv/supply
let q_high_min_500ps_open = high_slow_open/supply
let q_high_min_500ps_inv = high_slow_inv/supply
print q_low_peak_10ps_open
print q_low_peak_10ps_inv
print q_low_peak_500ps_open
print q_low_peak_500ps_inv
print q_high_min_10ps_open
print q_high_min_10ps_inv
print q_high_min_500ps_open
print q_high_min_500ps_inv
.endc
.end
