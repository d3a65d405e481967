SUPPLY = 1.0
PERIOD = 1.0
RAMP = 0.05
DELAY = 0.2
STEP = 0.01
DRIFT = 0.5
LATE = 0.05
EDGES = 12
SETTLE = 0.5

VALUE_ROWS = [
    ("tspc_div2_1_fmax", "typ_1p20V_25C", "5.404296875"),
    ("tspc_div2_1_fmax", "slow_1p08V_125C", "3.1337890625"),
    ("tspc_div2_1_hold", "typ_1p20V_25C", "115478.19847"),
    ("tspc_div2_1_hold", "slow_1p08V_125C", "14590.242156"),
    ("tspc_div2_1_clock_slew", "typ_1p20V_25C", "2.5298339844"),
    ("tspc_div2_1_clock_slew", "slow_1p08V_125C", "4.9951660156"),
]


def pwl(points, moment):
    for (start, first), (end, second) in zip(points, points[1:]):
        if start <= moment <= end:
            if end == start:
                return second
            return first + (second - first) * (moment - start) / (end - start)
    return points[-1][1]


def steps_to_points(changes, initial, duration):
    points = [(0.0, initial)]
    level = initial
    for moment, target in sorted(changes):
        points += [(moment, level), (moment + RAMP, target)]
        level = target
    points.append((duration, level))
    return points


def waveform(rises_every=2, high=SUPPLY, low=0.0, stuck=None, high_end=None, low_end=None, late_fall=False):
    duration = EDGES * PERIOD
    clk_changes = []
    for edge in range(EDGES):
        clk_changes += [(edge * PERIOD, SUPPLY), (edge * PERIOD + PERIOD / 2, 0.0)]

    q_changes = []
    for edge in range(EDGES):
        start = edge * PERIOD + DELAY
        if edge % rises_every == 0:
            q_changes.append((start, high))
            if high_end is not None:
                q_changes.append((start + DRIFT, high_end))
            if rises_every == 1:
                q_changes.append((start + PERIOD / 2, low))
        elif edge % rises_every == 1:
            q_changes.append((edge * PERIOD + PERIOD + LATE if late_fall else start, low))
            if low_end is not None:
                q_changes.append((start + DRIFT, low_end))
    q_changes = [(moment, level) for moment, level in q_changes if moment + RAMP < duration]

    clk_points = steps_to_points(clk_changes, 0.0, duration)
    q_points = steps_to_points(q_changes, low, duration)
    count = round(duration / STEP)
    times = [index * STEP for index in range(count + 1)]
    clk = [pwl(clk_points, moment) for moment in times]
    q = [stuck if stuck is not None else pwl(q_points, moment) for moment in times]
    return times, clk, q


def write_values(path, rows=VALUE_ROWS, netlist="layout"):
    lines = ["row,where,value,unit,netlist"]
    lines += [f"{row},{where},{value},,{netlist}" for row, where, value in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def write_kit(root):
    models = root / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    (models / "cornerMOSlv.lib").write_text(".LIB mos_tt\n.ENDL mos_tt\n.LIB mos_ss\n.ENDL mos_ss\n")
    (models.parent / ".spiceinit").write_text("set num_threads=1\n")
    stdcell = root / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice"
    stdcell.mkdir(parents=True)
    (stdcell / "sg13g2_stdcell.spice").write_text(".subckt sg13g2_inv_1 Y A VDD VSS\n.ends\n")
    return root


def write_netlist(path, pins="CLK Q VDD VSS"):
    path.write_text(f"* nokit test netlist\n.subckt tspc_div2_1 {pins}\n.ends tspc_div2_1\n")
    return path


# rzv_div2_1: one reading per nanosecond at the CKN rise, Q and QB flat around each reading

NANO = 1e-9

RAZAVI_ROWS = [
    ("rzv_div2_1_fmax", "slow_1p08V_125C", "2.029"),
    ("rzv_div2_1_hold", "slow_1p08V_125C", "956023.9011"),
]

RAZAVI_DECKS = {
    "fmax_rzv_div2_1.sp": "let lo_ghz = 0.5\nlet hi_ghz = 16\nlet steps = 10\nlet trial_ghz = (lo_ghz + hi_ghz)/2\n",
    "hold_rzv_div2_1.sp": "let lo_ns = 10\nlet hi_ns = 1e6\nlet steps = 8\nlet trial_ns = sqrt(lo_ns*hi_ns)\n",
}

RAZAVI_LIMITS = {
    "rzv_div2_1_high": ("min", 0.8),
    "rzv_div2_1_low": ("max", 0.2),
    "rzv_div2_1_fmax_high": ("min", 0.65),
    "rzv_div2_1_fmax_low": ("max", 0.35),
}

RAZAVI_NETLISTS = {
    "ckgen_1": "CK CKP CKN VDD VSS",
    "rzv_div2_1": "CK CKB Q QB VDD VSS",
    "sg13g2_inv_1": "Y A VDD VSS",
}

CLEAN = [(1.0, 0.05), (0.05, 1.0)] * 6


def razavi_waveform(levels=CLEAN, gap=None, glitch=None):
    """Times (s), CKN, Q, QB and the reading times (s) for the given (Q, QB) readings. gap=(index, ns) stretches
    the cycle after reading index, and glitch=(index, output) adds a pulse on Q (0) or QB (1) after it."""
    moments = []
    moment = 0.5
    for index in range(len(levels)):
        moments.append(moment)
        moment += PERIOD + (gap[1] if gap and gap[0] == index else 0.0)
    duration = moments[-1] + 0.5

    # CKN rises through a tenth of the supply at each reading
    ckn = [(0.0, SUPPLY)]
    for moment in moments:
        start = moment - 0.1 * RAMP
        ckn += [(moment - 0.45, SUPPLY), (moment - 0.45 + RAMP, 0.0), (start, 0.0), (start + RAMP, SUPPLY)]
    ckn.append((duration, SUPPLY))

    outputs = []
    for output in (0, 1):
        points = [(0.0, levels[0][output])]
        for index, (moment, pair) in enumerate(zip(moments, levels)):
            points += [(moment - 0.2, pair[output]), (moment + 0.1, pair[output])]
            if glitch == (index, output):
                base = min(pair[output], levels[index + 1][output])
                points += [(moment + 0.15, base), (moment + 0.2, 0.9 * SUPPLY), (moment + 0.25, base)]
        points.append((duration, levels[-1][output]))
        outputs.append(points)

    count = round(duration / STEP)
    times = [index * STEP for index in range(count + 1)]
    return ([moment * NANO for moment in times], [pwl(ckn, moment) for moment in times],
            [pwl(outputs[0], moment) for moment in times], [pwl(outputs[1], moment) for moment in times],
            [moment * NANO for moment in moments])


def write_razavi_inputs(root, rows=RAZAVI_ROWS, limits=RAZAVI_LIMITS, netlists=RAZAVI_NETLISTS, netlist="layout"):
    root.mkdir(parents=True, exist_ok=True)
    values = write_values(root / "values.csv", rows, netlist)
    benches = root / "benches"
    benches.mkdir()
    for name, body in RAZAVI_DECKS.items():
        (benches / name).write_text(f"{name[:-3]} title\n.control\n{body}.endc\n.end\n")
    specification = [f'[[spec]]\nname = "{name}"\n{key} = {value}\n' for name, (key, value) in limits.items()]
    (root / "limits.toml").write_text("\n".join(specification))
    folder = root / "netlists"
    folder.mkdir()
    for cell, pins in netlists.items():
        (folder / f"{cell}.spice").write_text(f"* nokit test netlist\n.subckt {cell} {pins}\n.ends {cell}\n")
    return {"values": values, "benches": benches, "limits": root / "limits.toml", "netlists": folder}
