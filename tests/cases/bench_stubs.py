CLOCKS = """.subckt ckgen_1 ck ckp ckn vdd vss
vckp ckp vss pulse(0 {{vdd}} {{t0}} {ckp_rise} {ckp_fall} {{per/2 - {ckp_rise}}} {{per}})
vckn ckn vss pulse({{vdd}} 0 {{t0}} {ckn_fall} {ckn_rise} {{per/2 - {ckn_fall}}} {{per}})
.ends
"""

LOAD = """.subckt rzv_div2_1 ck ckb q qb vdd vss
cq q vss 1f
cqb qb vss 1f
.ends
"""

OUTPUTS = """.subckt rzv_div2_1 ck ckb q qb vdd vss
vq q vss pulse({q_low} {q_high} {{t0 + 2*tr}} {{tr}} {{tr}} {{per/2 - tr}} {{{q_period}}})
vqb qb vss pulse({qb_low} {qb_high} {{t0 + per + 2*tr}} {{tr}} {{tr}} {{per/2 - tr}} {{{qb_period}}})
.ends
"""


RAMPED_CLOCKS = """.subckt ckgen_1 ck ckp ckn vdd vss
vckp ckp vss pulse(0 {vdd} {t0} {tr} {tr} {per/2 - tr} {per})
vckn ckn vss pulse({vdd} 0 {t0} {tr} {tr} {per/2 - tr} {per})
.ends
"""

ADDED_TOGGLE = """.subckt rzv_div2_1 ck ckb q qb vdd vss
vq q q_base pulse(0 {vdd} {t0 + 2*tr} {tr} {tr} {per/2 - tr} {2*per})
vq_added q_base vss pulse(0 {vdd} {t0 + 1.5*per + 2*tr} {tr} {tr} {per/2 - 5*tr} {2*per})
vqb qb vss pulse(0 {vdd} {t0 + per + 2*tr} {tr} {tr} {per/2 - tr} {2*per})
.ends
"""


def clocks(ckp_rise="50p", ckp_fall="50p", ckn_rise="50p", ckn_fall="50p"):
    """ckgen_1 as two ideal ramps. A ramp crosses mid-supply half its length after it
    starts, and both phases start each edge together, so the rise skew is
    (ckn_fall - ckp_rise) / 2 and the fall skew (ckn_rise - ckp_fall) / 2."""
    return CLOCKS.format(ckp_rise=ckp_rise, ckp_fall=ckp_fall, ckn_rise=ckn_rise, ckn_fall=ckn_fall)


def outputs(q_low, qb_low, q_high="{vdd}", qb_high="{vdd}", qb_period="2*per", q_period="2*per"):
    """rzv_div2_1 as two ideal pulses, each high in every second CKP-high phase and
    falling only after the phase ends, with the given levels in volts."""
    return OUTPUTS.format(q_low=q_low, qb_low=qb_low, q_high=q_high, qb_high=qb_high, qb_period=qb_period,
                          q_period=q_period)


def ramped_clocks():
    """ckgen_1 as two ideal phases with the deck's own ramp tr, for a deck that changes the period."""
    return RAMPED_CLOCKS


def added_toggle():
    """rzv_div2_1 as outputs(0, 0) with one more Q pulse in every second CK-low half, where Q is
    otherwise low. The pulse lies between the samples at the end of the slave storing phases, and
    it fits only where the period is at least ten ramps long."""
    return ADDED_TOGGLE

DIVIDER = """.subckt tspc_div2_1 clk q vdd vss
vq q vss pulse(0 {{vdd}} {{t0}} {{tr}} {{tr}} {{{periods}*per/2 - tr}} {{{periods}*per}})
.ends
"""


def divider(periods):
    """tspc_div2_1 as an ideal square wave of the given number of input periods."""
    return DIVIDER.format(periods=periods)
