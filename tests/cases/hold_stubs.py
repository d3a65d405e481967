import math

# Each stub divider is a master node (m, or x1 in rzv_div2_1) and a slave node s
# on 1 pF, which keeps their charge above ngspice's charge tolerance so that its
# step control follows them. The master follows the inverse of the slave while
# the clock is below 30 % of the supply, and the slave follows the master while
# it is above 70 %, so s toggles at each rising edge and the two never follow
# each other at once. A node that holds leaks towards VSS at the rate that the
# stub is given, so a held high level falls through the bench's band after the
# stated hold time.

TSPC = """.subckt tspc_div2_1 clk q vdd vss
blow low 0 v = 0.5*(1 - tanh((v(clk,vss) - 0.3*v(vdd,vss))/0.02))
bhigh high 0 v = 0.5*(1 + tanh((v(clk,vss) - 0.7*v(vdd,vss))/0.02))
brate rate 0 v = max(0, {low_rate} + ({raised_rate} - {low_rate})*v(clk,vss)/({raised}*v(vdd,vss)))
cm m vss 1p
cs s vss 1p
bm vss m i = 1p*(v(low)*(v(vdd,vss) - v(s,vss) - v(m,vss))/10p - v(high)*v(m,vss)*{high_rate})
bs vss s i = 1p*(v(high)*(v(m,vss) - v(s,vss))/10p - v(low)*v(s,vss)*v(rate))
bq q vss v = v(s,vss)
.ends
"""

CKGEN = """.subckt ckgen_1 ck ckp ckn vdd vss
bckp ckp vss v = v(ck,vss)
bckn ckn vss v = v(vdd,vss) - v(ck,vss)
.ends
"""

RAZAVI = """.subckt rzv_div2_1 ck ckb q qb vdd vss
blow low 0 v = 0.5*(1 - tanh((v(ck,vss) - 0.3*v(vdd,vss))/0.02))
bhigh high 0 v = 0.5*(1 + tanh((v(ck,vss) - 0.7*v(vdd,vss))/0.02))
bout out 0 v = 0.5*(1 + tanh((v(ck,vss) - 0.5*v(vdd,vss))/0.02))
cm x1 vss 1p
cs s vss 1p
ry1 y1 vss 1meg
bm vss x1 i = 1p*(v(low)*(v(vdd,vss) - v(s,vss) - v(x1,vss))/10p - v(high)*v(x1,vss)*{high_rate})
bs vss s i = 1p*(v(high)*(v(x1,vss) - v(s,vss))/10p - v(low)*v(s,vss)*{low_rate})
bq q vss v = v(s,vss)*v(out)
bqb qb vss v = (v(vdd,vss) - v(s,vss))*v(out)
.ends
"""


def rate(hold_ns, band):
    """Leak rate (1/s) at which a node held at the supply falls to band of it after hold_ns."""
    return math.log(1 / band) / (hold_ns * 1e-9)


def tspc(high_ns, low_ns, raised_ns, raised=0.07):
    """tspc_div2_1 that loses a held high CLK after high_ns, a held low at VSS after low_ns and a held
    low at raised of the supply after raised_ns, judged at 90 % of the supply."""
    return TSPC.format(high_rate=rate(high_ns, 0.9), low_rate=rate(low_ns, 0.9), raised_rate=rate(raised_ns, 0.9),
                       raised=raised)


def razavi(high_ns, low_ns):
    """ckgen_1 as a plain follower and rzv_div2_1 that loses a held high CK after high_ns and a held
    low CK after low_ns, judged at 80 % of the supply. Q and QB are both low while CK is low. The
    master node is named x1, and y1 is a bare node, so that the bench's .ic finds both."""
    return CKGEN + RAZAVI.format(high_rate=rate(high_ns, 0.8), low_rate=rate(low_ns, 0.8))
