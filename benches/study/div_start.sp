div_start tspc_div2_1 divides from each start state of n1, n2 and n3
.param per=1n tr=50p t0=0.25n state=0
.param start_n1={floor(state/4)} start_n2={floor(state/2) - 2*floor(state/4)}
.param start_n3={state - 2*floor(state/2)}
.csparam per={per} t0={t0}

vdd vdd 0 {vdd}
vss vss 0 0

* CLK starts high, so the three dynamic nodes hold their start values until
* the first falling edge at t0
vclk clk 0 pulse({vdd} 0 {t0} {tr} {tr} {per/2-tr} {per})

xdut clk q vdd vss tspc_div2_1
xload q_load q vdd vss sg13g2_inv_1

.ic v(xdut.n1)={start_n1*vdd} v(xdut.n2)={start_n2*vdd} v(xdut.n3)={start_n3*vdd}

.control
set num_threads=1
let settle = 4
let output_cycles = 4
let tstart = t0 + settle*per
let tstop = tstart + (2*output_cycles + 3)*per
let ratio_min = 1e3
let ratio_max = -1e3
let states = 0

* output period over four output cycles after four clock cycles
foreach start 0 1 2 3 4 5 6 7
  alterparam state = $start
  reset
  tran 1p $&tstop 0 5p
  let half = v(vdd)[0]/2
  meas tran first_rise when v(q)=$&half rise=1 td=$&tstart > /dev/null
  meas tran last_rise when v(q)=$&half rise=5 td=$&tstart > /dev/null
  let ratio = (last_rise - first_rise)/(output_cycles*per)
  if ratio lt ratio_min
    let ratio_min = ratio
  end
  if ratio gt ratio_max
    let ratio_max = ratio
  end
  let states = states + 1
end

print states
print ratio_min
print ratio_max
.endc
.end
