skew_ckgen_1 crossing skew of CKP and CKN from ckgen_1 driving rzv_div2_1
.param per=1n tr=50p t0=0.5n settle=4 edges=4
.csparam per={per} t0={t0} settle={settle} edges={edges}

vgen vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vss vss 0 0
vck ck 0 pulse(0 {vdd} {t0} {tr} {tr} {per/2-tr} {per})

xgen ck ckp ckn vdd vss ckgen_1
xdut ckp ckn q qb vdd_dut vss rzv_div2_1

.control
set num_threads=1
let tstop = t0 + (settle + edges + 1)*per
let tmax = per/200
tran 1p $&tstop 0 $&tmax
let supply = v(vdd)[0]
let half = supply/2
let low = 0.2*supply
let high = 0.8*supply

* skew is CKN's mid-supply crossing less CKP's for the same CK edge, so a
* positive value means that CKN lags; slews run from 20 to 80 %
let skew_rise_ps = 0
let skew_fall_ps = 0
let ckp_slew_ps = 0
let ckn_slew_ps = 0
let k = 1
while k le edges
  let edge = settle + k
  meas tran ckp_up when v(ckp)=$&half rise=$&edge > /dev/null
  meas tran ckn_down when v(ckn)=$&half fall=$&edge > /dev/null
  meas tran ckp_down when v(ckp)=$&half fall=$&edge > /dev/null
  meas tran ckn_up when v(ckn)=$&half rise=$&edge > /dev/null
  let rise = (ckn_down - ckp_up)*1e12
  let fall = (ckn_up - ckp_down)*1e12
  if abs(rise) gt abs(skew_rise_ps)
    let skew_rise_ps = rise
  end
  if abs(fall) gt abs(skew_fall_ps)
    let skew_fall_ps = fall
  end
  meas tran ckp_slew trig v(ckp) val=$&low rise=$&edge targ v(ckp) val=$&high rise=$&edge > /dev/null
  meas tran ckn_slew trig v(ckn) val=$&low rise=$&edge targ v(ckn) val=$&high rise=$&edge > /dev/null
  if ckp_slew*1e12 gt ckp_slew_ps
    let ckp_slew_ps = ckp_slew*1e12
  end
  if ckn_slew*1e12 gt ckn_slew_ps
    let ckn_slew_ps = ckn_slew*1e12
  end
  let k = k + 1
end
let skew_ps = abs(skew_rise_ps)
if abs(skew_fall_ps) gt skew_ps
  let skew_ps = abs(skew_fall_ps)
end

print skew_rise_ps
print skew_fall_ps
print skew_ps
print ckp_slew_ps
print ckn_slew_ps
.endc
.end
