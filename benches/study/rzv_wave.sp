rzv_wave rzv_div2_1 driven by ckgen_1, levels at the end of four clock phases
.param per=10n tr=50p t0=0.5n settle=6
.csparam per={per} t0={t0} settle={settle}

vgen vdd_gen 0 {vdd}
vdut vdd 0 {vdd}
vload vdd_load 0 {vdd}
vss vss 0 0
vck ck 0 pulse(0 {vdd} {t0} {tr} {tr} {per/2-tr} {per})

xgen ck ckp ckn vdd_gen vss ckgen_1
xdut ckp ckn q qb vdd vss rzv_div2_1
xload_q q_load q vdd_load vss sg13g2_inv_1
xload_qb qb_load qb vdd_load vss sg13g2_inv_1

.control
set num_threads=1
let tstop = t0 + (settle + 2.5)*per
let tmax = per/200
tran 1p $&tstop 0 $&tmax
let supply = v(vdd)[0]

* a phase ends where CKP has left its rail by a tenth of the supply; odd phases
* are CKP high (master pull-ups off, slave pull-ups on)
let edge_high = 0.9*supply
let edge_low = 0.1*supply
let k = 1
while k le 4
  let edge = settle + floor((k + 1)/2)
  if k - 2*floor(k/2) eq 1
    meas tran phase_end when v(ckp)=$&edge_high fall=$&edge > /dev/null
  else
    meas tran phase_end when v(ckp)=$&edge_low rise=$&edge > /dev/null
  end
  let from = phase_end - per/10
  meas tran q_at find v(q) at=$&phase_end > /dev/null
  meas tran qb_at find v(qb) at=$&phase_end > /dev/null
  meas tran x1_at find v(xdut.x1) at=$&phase_end > /dev/null
  meas tran y1_at find v(xdut.y1) at=$&phase_end > /dev/null
  meas tran ckp_at find v(ckp) at=$&from > /dev/null
  meas tran idd avg i(vdut) from=$&from to=$&phase_end > /dev/null
  let q_{$&k} = q_at/supply
  let qb_{$&k} = qb_at/supply
  let x1_{$&k} = x1_at/supply
  let y1_{$&k} = y1_at/supply
  let ckp_{$&k} = ckp_at/supply
  let idd_ua_{$&k} = -idd*1e6
  let k = k + 1
end

print q_1 q_2 q_3 q_4
print qb_1 qb_2 qb_3 qb_4
print x1_1 x1_2 x1_3 x1_4
print y1_1 y1_2 y1_3 y1_4
print ckp_1 ckp_2 ckp_3 ckp_4
print idd_ua_1 idd_ua_2 idd_ua_3 idd_ua_4
.endc
.end
