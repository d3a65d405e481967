import hashlib
import math
import os
import signal
import subprocess
import sys
import time
from collections import Counter
from contextlib import contextmanager
from dataclasses import dataclass, field
from pathlib import Path

import klayout
import klayout.db as kdb
import klayout.rdb as rdb

from metalgridcheck import connectivity, pex
from metalgridcheck.connectivity import ConnectivityDeck, dynamic_net
from metalgridcheck.kit import Kit
from metalgridcheck.report import DeckInputError
from metalgridcheck.template import RULES, TemplateDeck

TOP = "kit_scan_top"
SPACING_UM = 5.0
ROW_UM = 200.0
DRC_SCRIPT = "libs.tech/klayout/tech/drc/run_drc.py"
DRC_DECK = "libs.tech/klayout/tech/drc/ihp-sg13g2.drc"
LVS_SCRIPT = "libs.tech/klayout/tech/lvs/run_lvs.py"
LVS_DECK = "libs.tech/klayout/tech/lvs/sg13g2.lvs"
LVS_CELL = "sg13g2_dfrbp_1"
DRC_THREADS = 2
LVS_THREADS = 1
PEX_THREADS = 1
DRC_TIMEOUT_S = 3600.0
LVS_TIMEOUT_S = 600.0
# the decks must take one thirtieth of the kit's DRC time or less
SPEED_TARGET = 30.0
LVS_MATCH = "Congratulations! Netlists match."
LVS_MISMATCH = "Netlists don't match"
DECK_SOURCES = ("kit_scan.py", "kit.py", "report.py", "template.py", "connectivity.py", "switch.py", "pex.py")


class ScanError(Exception):
    pass


@dataclass
class Scan:
    gds: Path
    cells: list = field(default_factory=list)
    findings: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    unchecked: list = field(default_factory=list)
    misses: list = field(default_factory=list)
    pins: int = 0
    deck_seconds: float = None
    drc_seconds: float = None
    drc_rules: tuple = ()
    lvs_seconds: float = None


@dataclass
class ConnectivityScan:
    gds: Path
    schematic: Path
    cells: list = field(default_factory=list)
    findings: list = field(default_factory=list)
    notes: list = field(default_factory=list)
    unchecked: list = field(default_factory=list)
    seconds: float = None
    dynamic: dict = field(default_factory=dict)
    ratioed: dict = field(default_factory=dict)
    stack: dict = field(default_factory=dict)
    capacitance_fF: dict = field(default_factory=dict)
    pex_seconds: dict = field(default_factory=dict)


def scan_layout(kit, out):
    """The kit library with one more top cell that places every cell apart, for the kit's DRC."""
    layout = kdb.Layout()
    layout.read(str(kit.gds_path))
    cells = sorted(layout.top_cells(), key=lambda cell: cell.name)
    if not cells:
        raise ScanError(f"{kit.gds_path} holds no cells")
    top = layout.create_cell(TOP)
    spacing = round(SPACING_UM / layout.dbu)
    row = round(ROW_UM / layout.dbu)
    x = y = 0
    height = 0
    for cell in cells:
        box = cell.bbox()
        if x and x + box.width() > row:
            x, y, height = 0, y + height + spacing, 0
        top.insert(kdb.CellInstArray(cell.cell_index(), kdb.Trans(x - box.left, y - box.bottom)))
        x += box.width() + spacing
        height = max(height, box.height())
    out.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(out))
    return out


def scan_cells(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(TOP)
    if top is None:
        raise ScanError(f"{gds} has no cell {TOP}")
    return layout, sorted(layout.cell(index).name for index in top.each_child_cell())


def run_deck(kit, gds):
    scan = Scan(gds)
    start = time.perf_counter()
    deck = TemplateDeck(kit)
    layout, names = scan_cells(gds)
    for name in names:
        try:
            report = deck.check(layout, name, gds)
        except DeckInputError as error:
            scan.unchecked.append((name, str(error)))
            continue
        scan.cells.append(name)
        pins = report.measured["pins_um"]
        scan.pins += len(pins)
        scan.misses.extend((name, pin) for pin, landing in pins.items() if landing is None)
        scan.findings.extend((name, finding.rule, finding.message) for finding in report.failed)
        scan.notes.extend((name, finding.rule, finding.message) for finding in report.notes)
    scan.deck_seconds = time.perf_counter() - start
    return scan


def read_schematic(path):
    """The kit's CDL must read and hold circuits, or every cell of the scan would only carry a note."""
    netlist = kdb.Netlist()
    try:
        netlist.read(str(path), kdb.NetlistSpiceReader())
    except RuntimeError as error:
        raise ScanError(f"cannot read the kit's CDL {path}: {error}") from error
    if not any(True for _ in netlist.each_circuit()):
        raise ScanError(f"the kit's CDL {path} holds no circuit")


def run_connectivity(kit, gds):
    schematic = kit.cdl_path
    read_schematic(schematic)
    scan = ConnectivityScan(gds, schematic)
    start = time.perf_counter()

    # a kit of its own, so that the deck's time includes reading the kit's layer table and rules
    deck = ConnectivityDeck(Kit(kit.root.parent, kit.name), capacitance=False)
    layout, names = scan_cells(gds)
    for name in names:
        try:
            report = deck.check(layout, name, gds, schematic)
        except DeckInputError as error:
            scan.unchecked.append((name, str(error)))
            continue
        scan.cells.append(name)
        scan.findings.extend((name, finding.rule, finding.message) for finding in report.failed)
        scan.notes.extend((name, finding.rule, finding.message) for finding in report.notes)
        dynamic, ratioed, stack = switch_facts(name, report)
        for found, value in ((scan.dynamic, dynamic), (scan.ratioed, ratioed), (scan.stack, stack)):
            if value:
                found[name] = value
    scan.seconds = time.perf_counter() - start

    # the page names the kit's CDL by file name, as the run table gives the kit's place
    for found in (scan.findings, scan.notes):
        found[:] = [(cell, rule, message.replace(str(schematic), schematic.name)) for cell, rule, message in found]
    if not scan.cells:
        raise ScanError(f"the connectivity deck could read none of the {len(names)} cells of {gds}"
                        + (f"; {names[0]}: {scan.unchecked[0][1]}" if names else ""))
    return scan


def switch_facts(cell, report):
    """Dynamic, ratioed and series-stack nets of one cell's report; a report that lacks or garbles them fails."""
    facts = []
    for key in ("dynamic", "ratioed"):
        value = report.measured.get(key)
        if not isinstance(value, dict) or not all(
                isinstance(net, str) and isinstance(vectors, list) and vectors
                and all(isinstance(vector, str) for vector in vectors) for net, vectors in value.items()):
            raise ScanError(f"the connectivity report of {cell} gives no readable {key} nets: {value!r}")
        facts.append({net: list(vectors) for net, vectors in value.items()})
    stack = report.measured.get("stack")
    if not isinstance(stack, list) or not all(isinstance(net, str) for net in stack):
        raise ScanError(f"the connectivity report of {cell} gives no readable series-stack nets: {stack!r}")
    dynamic, ratioed = facts

    # each dynamic node, ratioed net and stack is one dynamic_node line, and the page lists them from measured
    lines = [finding.message for finding in report.findings if finding.rule == "dynamic_node"]
    named = {dynamic_net(line) for line in lines} - {None}
    if named != set(dynamic) or len(lines) != len(dynamic) + len(ratioed) + bool(stack):
        raise ScanError(f"the connectivity report of {cell} holds {len(lines)} dynamic_node lines naming "
                        f"{sorted(named)} as dynamic, and measures {sorted(dynamic)} as dynamic, "
                        f"{len(ratioed)} ratioed nets and {len(stack)} series-stack nets")
    return dynamic, ratioed, list(stack)


def cpus(count):
    return set(sorted(os.sched_getaffinity(0))[:count])


@contextmanager
def held_to(allowed):
    """Hold this process, and so the commands it starts, to the given CPUs."""
    previous = os.sched_getaffinity(0)
    os.sched_setaffinity(0, allowed)
    try:
        yield
    finally:
        os.sched_setaffinity(0, previous)


def run_capacitance(scan, gds, work):
    """Run klayout-pex once on each cell that has a dynamic node, for the wall time and each node's capacitance.

    Every cell is run before a failure is raised, so that the error names each cell that gave no value.
    """
    failed = []
    for cell, nets in sorted(scan.dynamic.items()):
        start = time.perf_counter()
        try:
            with held_to(cpus(PEX_THREADS)):
                values = pex.net_capacitance(gds, cell, scan.schematic, sorted(nets), Path(work) / cell)
        except pex.PexError as error:
            failed.append(f"{cell}: {error}")
            continue
        seconds = time.perf_counter() - start
        farads = {net: getattr(values.get(net), "farads", None) for net in sorted(nets)}
        bad = [f"{net} ({value!r})" for net, value in farads.items()
               if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
               or value <= 0]
        if bad:
            failed.append(f"{cell}: klayout-pex gives no positive capacitance for {', '.join(bad)}")
            continue
        scan.pex_seconds[cell] = seconds
        scan.capacitance_fF[cell] = {net: value * 1e15 for net, value in farads.items()}
    if failed:
        raise ScanError(f"klayout-pex gave no capacitance on {len(failed)} of the {len(scan.dynamic)} cells with a "
                        "dynamic node:\n" + "\n".join(failed))


def run_timed(command, log, timeout, allowed, what):
    """Wall time and exit code of a command held to the given CPUs; a command that overruns is killed with its group."""
    start = time.perf_counter()
    with open(log, "w") as out:
        try:
            process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, start_new_session=True,
                                       preexec_fn=lambda: os.sched_setaffinity(0, allowed))
        except (OSError, subprocess.SubprocessError) as error:
            raise ScanError(f"{what} cannot start: {error}") from error
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise ScanError(f"{what} did not finish within {timeout:g} s; see {log}") from None
    return time.perf_counter() - start, code


def run_drc(kit, gds, folder, timeout=DRC_TIMEOUT_S):
    """Time the kit's DRC deck on the scan GDS; a run that leaves no readable report fails."""
    script = kit.root / DRC_SCRIPT
    if not script.is_file():
        raise ScanError(f"the kit's DRC runner {script} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.lyrdb"):
        old.unlink()
    command = [sys.executable, str(script), f"--path={gds}", f"--topcell={TOP}", f"--run_dir={folder}", "--mp=1",
               f"--density_thr={DRC_THREADS}"]
    log = folder / "run_drc.out"
    seconds, code = run_timed(command, log, timeout, cpus(DRC_THREADS), "the kit's DRC")
    reports = sorted(folder.glob(f"*_{TOP}_full.lyrdb")) or sorted(folder.glob("*.lyrdb"))
    if code not in (0, 1) or len(reports) != 1:
        raise ScanError(f"the kit's DRC left {len(reports)} reports and exit code {code}; see {log}")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(reports[0]))
    except RuntimeError as error:
        raise ScanError(f"cannot read the kit's DRC report {reports[0]}: {error}") from error
    flagged = sorted(category.name() for category in database.each_category() if category.num_items())
    return seconds, tuple(flagged)


def run_lvs(kit, folder, runner=None, timeout=LVS_TIMEOUT_S):
    """Time the kit's LVS of LVS_CELL against the kit's CDL; only a run whose log says the netlists match counts."""
    if runner is None:
        script = kit.root / LVS_SCRIPT
        if not script.is_file():
            raise ScanError(f"the kit's LVS runner {script} is missing")
        runner = [sys.executable, str(script)]
    gds = kit.gds_path
    folder.mkdir(parents=True, exist_ok=True)
    stem = gds.name.split(".")[0]
    report = folder / f"{stem}.lvsdb"
    layout_log = folder / f"{stem}.log"
    for old in (report, layout_log):
        old.unlink(missing_ok=True)
    command = [*runner, f"--layout={gds}", f"--netlist={kit.cdl_path}", f"--topcell={LVS_CELL}",
               f"--run_dir={folder}"]
    log = folder / "run_lvs.out"
    seconds, code = run_timed(command, log, timeout, cpus(LVS_THREADS), "the kit's LVS")
    if code:
        raise ScanError(f"the kit's LVS of {LVS_CELL} ended with exit code {code}; see {log}")
    if not report.is_file():
        raise ScanError(f"the kit's LVS of {LVS_CELL} left no report {report}; see {log}")
    try:
        verdict = layout_log.read_text(errors="replace")
    except OSError as error:
        raise ScanError(f"the kit's LVS of {LVS_CELL} left no readable log {layout_log}: {error}") from error
    if LVS_MISMATCH in verdict:
        raise ScanError(f"the kit's LVS finds that {LVS_CELL} does not match {kit.cdl_path.name}; see {layout_log}")
    if LVS_MATCH not in verdict:
        raise ScanError(f"the kit's LVS log {layout_log} gives no verdict on {LVS_CELL}")
    return seconds


def positive_seconds(what, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise ScanError(f"the {what} time {value!r} is not a positive number of seconds")
    return value


def speed_ratio(deck_seconds, drc_seconds):
    """The kit's DRC time over a deck's time; the deck meets its target at SPEED_TARGET or more."""
    return positive_seconds("kit DRC", drc_seconds) / positive_seconds("deck", deck_seconds)


def meets_target(ratio):
    return ratio >= SPEED_TARGET


def findings_text(scan, kit):
    template = kit.template()
    counts = Counter(rule for _, rule, _ in scan.findings)
    lines = [
        "## Template deck",
        "",
        f"The template deck checked {len(scan.cells)} cells and {scan.pins} signal pins.",
        "",
        "| rule | what it judges | findings |",
        "|---|---|---|",
    ]
    for rule, description in RULES.items():
        if "not judged" not in description:
            lines.append(f"| {rule} | {description} | {counts.get(rule, 0)} |")
    lines += [
        "",
        "### Pins with no landing on the track grid",
        "",
        f"{len(scan.misses)} of {scan.pins} signal pins hold no Via1 landing with its Metal1 enclosure on the "
        f"{template.track_pitch.value:g} um Metal2 grid (offset {template.track_offset.value:g} um) of the "
        "technology LEF.",
        "",
        "| cell | pin |",
        "|---|---|",
    ]
    lines += [f"| {cell} | {pin} |" for cell, pin in scan.misses]
    others = [(cell, rule, message) for cell, rule, message in scan.findings if rule != "pin_track"]
    lines += ["", "### Other findings", ""]
    if others:
        lines += ["| cell | rule | finding |", "|---|---|---|"]
        lines += [f"| {cell} | {rule} | {message} |" for cell, rule, message in others]
    else:
        lines.append("No other rule fails on a kit cell.")
    lines += ["", "### Reported, not judged", "", "| cell | value | reading |", "|---|---|---|"]
    lines += [f"| {cell} | {rule} | {message} |" for cell, rule, message in scan.notes]
    if scan.unchecked:
        lines += ["", "### Cells the deck could not check", "", "| cell | reason |", "|---|---|"]
        lines += [f"| {cell} | {reason} |" for cell, reason in scan.unchecked]
    return "\n".join(lines) + "\n"


def judged_rules():
    return [rule for rule, description in connectivity.RULES.items() if "not judged" not in description]


def counts_by_cell(findings):
    counts = {}
    for cell, rule, _ in findings:
        counts.setdefault(cell, Counter())[rule] += 1
    return dict(sorted(counts.items()))


def connectivity_text(scan):
    rules = judged_rules()
    by_rule = Counter(rule for _, rule, _ in scan.findings)
    lines = [
        "## Connectivity deck",
        "",
        f"The connectivity deck extracted and checked {len(scan.cells)} cells, with the kit's CDL "
        f"({scan.schematic.name}) as schematic, so that nets carry the kit's names.",
        "",
        "| rule | what it judges | findings |",
        "|---|---|---|",
    ]
    lines += [f"| {rule} | {connectivity.RULES[rule]} | {by_rule.get(rule, 0)} |" for rule in rules]
    lines += ["", "### Findings by cell", ""]
    if scan.findings:
        lines += ["| cell | " + " | ".join(rules) + " | all |", "|---|" + "---|" * (len(rules) + 1)]
        for cell, counts in counts_by_cell(scan.findings).items():
            lines.append(f"| {cell} | " + " | ".join(str(counts.get(rule, 0)) for rule in rules)
                         + f" | {sum(counts.values())} |")
        lines += ["", "| cell | rule | finding |", "|---|---|---|"]
        lines += [f"| {cell} | {rule} | {message} |" for cell, rule, message in scan.findings]
    else:
        lines.append("No rule of the connectivity deck fails on a kit cell.")
    lines += ["", switch_text(scan)]

    # the dynamic_node lines are given by the tables above
    others = [(cell, rule, message) for cell, rule, message in scan.notes if rule != "dynamic_node"]
    noted = sorted({cell for cell, _, _ in others})
    lines += [
        "### Other notes",
        "",
        f"Apart from the dynamic_node lines, the deck reported {counted(len(others), 'note')} on "
        f"{counted(len(noted), 'cell')}. A schematic note is not judged, because LVS is signoff's.",
    ]
    if others:
        lines += ["", "| cell | rule | note |", "|---|---|---|"]
        lines += [f"| {cell} | {rule} | {message} |" for cell, rule, message in others]
    lines += ["", "### Cells the deck could not read", ""]
    if scan.unchecked:
        lines += ["| cell | reason |", "|---|---|"]
        lines += [f"| {cell} | {reason} |" for cell, reason in scan.unchecked]
    else:
        lines.append("The deck read every cell of the scan GDS.")
    return "\n".join(lines) + "\n"


def counted(number, noun):
    return f"{number} {noun}{'' if number == 1 else 's'}"


def vector_text(vector):
    """An input vector as the switch-level evaluation writes it; a cell with no input has an empty one."""
    return f"no input{vector}" if not vector or vector.startswith(" ") else vector


def switch_text(scan):
    dynamic = sum(len(nets) for nets in scan.dynamic.values())
    ratioed = sum(len(nets) for nets in scan.ratioed.values())
    lines = [
        "### Dynamic nodes",
        "",
        f"The switch-level evaluation found {counted(dynamic, 'dynamic node')} on "
        f"{counted(len(scan.dynamic), 'cell')} and {counted(ratioed, 'ratioed net')} on "
        f"{counted(len(scan.ratioed), 'cell')}. A dynamic node is joined to neither rail at the listed input "
        "vectors and holds its level as charge. A ratioed net is joined to both rails and takes the level of the "
        "stronger side. A kit cell has no stated intent, so the deck reports each of them as a note and judges "
        "none.",
    ]
    cells = sorted(set(scan.dynamic) | set(scan.ratioed))
    if cells:
        lines += ["", "| cell | dynamic nodes | ratioed nets |", "|---|---|---|"]
        lines += [f"| {cell} | {len(scan.dynamic.get(cell, {}))} | {len(scan.ratioed.get(cell, {}))} |"
                  for cell in cells]
    if scan.dynamic:
        lines += ["", "| cell | dynamic node | input vectors at which it floats |", "|---|---|---|"]
        lines += [f"| {cell} | {net} | {', '.join(vector_text(vector) for vector in vectors)} |"
                  for cell, nets in sorted(scan.dynamic.items()) for net, vectors in sorted(nets.items())]
    lines += ["", "### Ratioed nets", ""]
    if scan.ratioed:
        lines += ["| cell | net | input vectors, with the level taken |", "|---|---|---|"]
        lines += [f"| {cell} | {net} | {', '.join(vector_text(vector) for vector in vectors)} |"
                  for cell, nets in sorted(scan.ratioed.items()) for net, vectors in sorted(nets.items())]
    else:
        lines.append("No net of a kit cell is ratioed.")
    stacked = sum(len(nets) for nets in scan.stack.values())
    lines += [
        "",
        "### Series-stack nets",
        "",
        f"{counted(len(scan.stack), 'cell').capitalize()} hold {counted(stacked, 'net')} inside series stacks "
        "that float at some input vector and drive no gate or port. They are reported and not judged.",
    ]
    if scan.stack:
        lines += ["", "| cell | nets |", "|---|---|"]
        lines += [f"| {cell} | {', '.join(nets)} |" for cell, nets in sorted(scan.stack.items())]
    return "\n".join(lines) + "\n"


def capacitance_text(scan):
    lines = ["## Capacitance of the dynamic nodes", ""]
    if not scan.dynamic:
        lines.append("No kit cell has a dynamic node, so klayout-pex did not run.")
        return "\n".join(lines) + "\n"
    missing = sorted(set(scan.dynamic) - set(scan.capacitance_fF))
    if missing:
        raise ScanError(f"the scan holds no klayout-pex capacitance for {', '.join(missing)}")
    lines += [
        f"klayout-pex ran once on each of the {counted(len(scan.dynamic), 'cell')} with a dynamic node, on the "
        f"scan GDS with the kit's CDL ({scan.schematic.name}) as schematic. It ran its 2.5D engine in CC mode with "
        "--threads 1, held to one CPU. klayout-pex names each net by its own LVS of the cell against the "
        "kit's CDL, and the deck's net of the same schematic name is taken as the node. The capacitance is the sum "
        "of the ground and coupling capacitances that klayout-pex gives for the net. The wall time of each run is "
        "given under Time.",
        "",
        "| cell | dynamic node | capacitance (fF) |",
        "|---|---|---|",
    ]
    for cell, nets in sorted(scan.dynamic.items()):
        values = scan.capacitance_fF[cell]
        for net in sorted(nets):
            if net not in values:
                raise ScanError(f"the scan holds no klayout-pex capacitance for {net} of {cell}")
            lines.append(f"| {cell} | {net} | {values[net]:.3f} |")
    return "\n".join(lines) + "\n"


def ratio_text(ratio):
    return f"{ratio:.0f}" if ratio >= 10 else f"{ratio:.2g}"


def time_text(scan, connectivity_scan):
    decks = [
        ("template deck", f"template deck: kit facts, reading the scan GDS and checking {len(scan.cells)} cells",
         scan.deck_seconds),
        ("connectivity deck", f"connectivity deck: kit rules, reading the scan GDS and checking "
         f"{len(connectivity_scan.cells)} cells against the kit's CDL, with capacitance off",
         connectivity_scan.seconds),
    ]
    pex_seconds = {cell: positive_seconds(f"klayout-pex {cell}", connectivity_scan.pex_seconds.get(cell))
                   for cell in sorted(connectivity_scan.dynamic)}
    ratios = [(name, speed_ratio(seconds, scan.drc_seconds)) for name, _, seconds in decks]
    met = [name for name, ratio in ratios if meets_target(ratio)]
    missed = [name for name, ratio in ratios if not meets_target(ratio)]
    lines = [
        "## Time",
        "",
        f"Every time comes from the one run named under Run. The scan GDS is the kit library with one more top "
        f"cell, {TOP}, which places each kit cell {SPACING_UM:g} um from its neighbours. The two decks ran one "
        f"after the other in the Python process of the scan, each over every kit cell of that GDS. The connectivity "
        "deck ran with capacitance off, so its time holds no klayout-pex run. klayout-pex then ran once on each "
        f"cell with a dynamic node, held to one CPU. The kit's DRC ran on {TOP}, held to {DRC_THREADS} CPUs, and the "
        f"kit's LVS ran on {LVS_CELL} of the kit GDS, held to one CPU because run_lvs.py has no thread option.",
        "",
        "| step | seconds | kit DRC time over step time |",
        "|---|---|---|",
    ]
    for (_, label, seconds), (_, ratio) in zip(decks, ratios):
        lines.append(f"| {label}, in one process | {seconds:.2f} | {ratio_text(ratio)} |")
    together = sum(seconds for _, _, seconds in decks)
    together_ratio = speed_ratio(together, scan.drc_seconds)
    lines.append(f"| both decks together | {together:.2f} | {ratio_text(together_ratio)} |")
    if pex_seconds:
        lines.append(f"| klayout-pex: one run on each of the {counted(len(pex_seconds), 'cell')} with a dynamic node, "
                     f"with --threads 1 | {sum(pex_seconds.values()):.1f} | |")
    lines += [
        f"| kit DRC: run_drc.py with its default rule set, deep mode, --mp=1 and --density_thr={DRC_THREADS}, "
        f"on {TOP} | {scan.drc_seconds:.1f} | |",
        f"| kit LVS: run_lvs.py with its default options (flat mode), {LVS_CELL} against "
        f"{connectivity_scan.schematic.name} | {scan.lvs_seconds:.1f} | |",
        "",
        f"The target for each deck is one thirtieth of the kit's DRC time or less, which is a ratio of "
        f"{SPEED_TARGET:g} or more in the last column.",
    ]
    if met:
        lines[-1] += f" The {' and the '.join(met)} meet{'s' if len(met) == 1 else ''} it."
    if missed:
        lines[-1] += f" The {' and the '.join(missed)} miss{'es' if len(missed) == 1 else ''} it."
    lines[-1] += (" The architecture sets the same target for all decks together, klayout-pex aside, and together "
                  f"they {'meet' if meets_target(together_ratio) else 'miss'} it.")
    per_cell = connectivity_scan.seconds / len(connectivity_scan.cells)
    lines += [
        "",
        f"The connectivity deck spends {per_cell:.3f} s on a cell on average. The kit's LVS spends "
        f"{scan.lvs_seconds:.1f} s on {LVS_CELL}, which includes starting KLayout and reading the kit GDS.",
        "",
    ]
    if pex_seconds:
        lines += [
            "Each klayout-pex run includes starting its Python environment and KLayout, its own LVS of the cell "
            "against the kit's CDL and its 2.5D extraction.",
            "",
            "| cell | dynamic nodes | klayout-pex seconds |",
            "|---|---|---|",
        ]
        lines += [f"| {cell} | {len(connectivity_scan.dynamic[cell])} | {seconds:.1f} |"
                  for cell, seconds in pex_seconds.items()]
    else:
        lines.append("No kit cell has a dynamic node, so klayout-pex did not run.")
    lines += [
        "",
        "The kit's DRC flagged these rules on the scan GDS, in which each cell stands alone, with no neighbour in a "
        "row and no fill: " + ", ".join(scan.drc_rules) + ".",
    ]
    return "\n".join(lines) + "\n"


def page(scan, connectivity_scan, kit, run):
    template = kit.template()
    head = [
        "This page is generated by `make kit-scan` (metalgridcheck/kit_scan.py) from the run named under Run. "
        "Do not edit it by hand.",
        "",
        "# Decks over sg13g2_stdcell",
        "",
        f"The template deck and the connectivity deck ran over every cell of the kit's sg13g2_stdcell GDS "
        f"({kit.gds_path.name}). The template deck judges each cell against the template facts that "
        f"metalgridcheck/kit.py reads from the same kit ({template.cells} cells). The connectivity deck extracts "
        "each cell, names its nets from the kit's CDL and finds its dynamic nodes by a switch-level evaluation. "
        "klayout-pex gives the capacitance of each dynamic node. Findings on kit cells are recorded here and are "
        "not errors of the project.",
        "",
    ]
    tail = ["", "## Run", "", "| input or tool | sha256 or value |", "|---|---|"]
    tail += [f"| {name} | {value} |" for name, value in run]
    return ("\n".join(head) + "\n" + findings_text(scan, kit) + "\n" + connectivity_text(connectivity_scan) + "\n"
            + capacitance_text(connectivity_scan) + "\n" + time_text(scan, connectivity_scan) + "\n".join(tail)
            + "\n")


def sha256(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise ScanError(f"cannot read {path}: {error}") from error


def command_text(arguments):
    words = ["python -m metalgridcheck kit-scan", f"--out {arguments.out}", f"--work {arguments.work}"]
    if arguments.kit != "ihp-sg13g2":
        words.append(f"--kit {arguments.kit}")
    return " ".join(words)


def run_rows(kit, arguments):
    """The run by command, kit, input hashes and tools; the commit that holds the page is not named."""
    kit_files = [kit.gds_path, kit.cdl_path, kit.lef_path, kit.tech_lef_path, kit.rules_path, kit.layer_table_path]
    kit_files += [kit.root / name for name in (DRC_SCRIPT, DRC_DECK, LVS_SCRIPT, LVS_DECK)]
    package = Path(__file__).resolve().parent
    rows = [("command", f"`{command_text(arguments)}`"), ("kit", f"{kit.name} under $PDK_ROOT")]
    rows += [(f"{kit.name}/{path.relative_to(kit.root)}", sha256(path)) for path in kit_files]
    rows += [(f"metalgridcheck/{name}", sha256(package / name)) for name in DECK_SOURCES]
    try:
        result = subprocess.run(["klayout", "-v"], capture_output=True, text=True)
    except OSError as error:
        raise ScanError(f"klayout, which runs the kit's DRC and LVS, cannot start: {error}") from error
    if result.returncode or not result.stdout.strip():
        raise ScanError(f"klayout -v gave exit code {result.returncode} and no version")
    try:
        kpex = subprocess.run([str(pex.KPEX), "--version"], capture_output=True, text=True)
    except OSError as error:
        raise ScanError(f"klayout-pex ({pex.KPEX}), which gives the capacitance of the dynamic nodes, cannot "
                        f"start: {error}") from error
    if kpex.returncode or not kpex.stdout.strip():
        raise ScanError(f"{pex.KPEX} --version gave exit code {kpex.returncode} and no version")
    rows += [
        ("klayout module", klayout.__version__),
        ("klayout", result.stdout.strip()),
        ("klayout-pex", kpex.stdout.strip()),
        ("CPUs", f"{len(os.sched_getaffinity(0))} usable of {os.cpu_count()}"),
    ]
    return rows


def main(arguments):
    kit = Kit(arguments.pdk_root, arguments.kit)
    work = Path(arguments.work)
    load = os.getloadavg()[0]

    # hash the inputs before the decks run, so that the page names the files the run read
    run = None if arguments.findings_only else run_rows(kit, arguments)
    gds = scan_layout(kit, work / "sg13g2_stdcell_scan.gds")
    scan = run_deck(kit, gds)
    connectivity_scan = run_connectivity(kit, gds)
    if arguments.findings_only:
        sys.stdout.write(findings_text(scan, kit) + "\n" + connectivity_text(connectivity_scan))
        return 0

    # klayout-pex runs before the kit's DRC, so that a node without a value stops the scan early
    run_capacitance(connectivity_scan, gds, work / "pex")
    scan.drc_seconds, scan.drc_rules = run_drc(kit, gds, work / "drc")
    scan.lvs_seconds = run_lvs(kit, work / "lvs")
    run.append(("load average over 1 min", f"{load:.1f} at the start, {os.getloadavg()[0]:.1f} at the end"))
    text = page(scan, connectivity_scan, kit, run)
    Path(arguments.out).write_text(text)
    print(f"kit-scan: template deck {len(scan.findings)} findings on {len(scan.cells)} cells in "
          f"{scan.deck_seconds:.2f} s; connectivity deck {len(connectivity_scan.findings)} findings and "
          f"{len(connectivity_scan.notes)} notes on {len(connectivity_scan.cells)} cells in "
          f"{connectivity_scan.seconds:.2f} s; klayout-pex on {len(connectivity_scan.pex_seconds)} cells in "
          f"{sum(connectivity_scan.pex_seconds.values()):.1f} s; kit DRC {scan.drc_seconds:.1f} s; kit LVS of "
          f"{LVS_CELL} {scan.lvs_seconds:.1f} s; written to {arguments.out}")
    return 0
