chain_rzv_tspc ckgen_1, rzv_div2_1 and tspc_div2_1 in series at 1 GHz input
.param per=1n tr=50p t0=0.5n settle=16
.csparam per={per} t0={t0} settle={settle}

vdd vdd 0 {vdd}
vload vdd_load 0 {vdd}
vss vss 0 0
vck ck 0 pulse(0 {vdd} {t0} {tr} {tr} {per/2-tr} {per})

xgen ck ckp ckn vdd vss ckgen_1
xrzv ckp ckn q2 qb2 vdd vss rzv_div2_1
xtspc q2 q4 vdd vss tspc_div2_1
xload_qb qb_load qb2 vdd_load vss sg13g2_inv_1
xload_q q_load q4 vdd_load vss sg13g2_inv_1

.control
set num_threads=1
let tstart = t0 + settle*per
let tstop = tstart + 48*per
let tmax = per/100
tran 1p $&tstop 0 $&tmax
let half = v(vdd)[0]/2

* output period of tspc_div2_1 over six of its cycles after settling; the run
* is long enough for a ratio of up to eight
meas tran first_rise when v(q4)=$&half rise=1 td=$&tstart > /dev/null
meas tran last_rise when v(q4)=$&half rise=7 td=$&tstart > /dev/null
let ratio = (last_rise - first_rise)/(6*per)
print ratio
.endc
.end
