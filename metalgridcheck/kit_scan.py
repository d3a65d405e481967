import os
import subprocess
import sys
import time
from collections import Counter
from dataclasses import dataclass, field
from datetime import datetime, timezone
from pathlib import Path

import klayout
import klayout.db as kdb
import klayout.rdb as rdb

from metalgridcheck.kit import Kit
from metalgridcheck.report import DeckInputError
from metalgridcheck.template import RULES, TemplateDeck

TOP = "kit_scan_top"
SPACING_UM = 5.0
ROW_UM = 200.0
DRC_SCRIPT = "libs.tech/klayout/tech/drc/run_drc.py"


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


def run_deck(kit, gds):
    scan = Scan(gds)
    start = time.perf_counter()
    deck = TemplateDeck(kit)
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.cell(TOP)
    if top is None:
        raise ScanError(f"{gds} has no cell {TOP}")
    for name in sorted(layout.cell(index).name for index in top.each_child_cell()):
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


def run_drc(kit, gds, folder):
    """Time the kit's DRC deck on the scan GDS; a run that leaves no readable report fails."""
    script = kit.root / DRC_SCRIPT
    if not script.is_file():
        raise ScanError(f"the kit's DRC runner {script} is missing")
    folder.mkdir(parents=True, exist_ok=True)
    for old in folder.glob("*.lyrdb"):
        old.unlink()
    command = [sys.executable, str(script), f"--path={gds}", f"--topcell={TOP}", f"--run_dir={folder}", "--mp=1"]
    start = time.perf_counter()
    with open(folder / "run_drc.out", "w") as log:
        result = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    seconds = time.perf_counter() - start
    reports = sorted(folder.glob(f"*_{TOP}_full.lyrdb")) or sorted(folder.glob("*.lyrdb"))
    if result.returncode not in (0, 1) or len(reports) != 1:
        raise ScanError(f"the kit's DRC left {len(reports)} reports and exit code {result.returncode}; "
                        f"see {folder / 'run_drc.out'}")
    database = rdb.ReportDatabase("")
    try:
        database.load(str(reports[0]))
    except RuntimeError as error:
        raise ScanError(f"cannot read the kit's DRC report {reports[0]}: {error}") from error
    flagged = sorted(category.name() for category in database.each_category() if category.num_items())
    return seconds, tuple(flagged)


def findings_text(scan, kit):
    template = kit.template()
    counts = Counter(rule for _, rule, _ in scan.findings)
    lines = [
        "## Findings by rule",
        "",
        f"The deck checked {len(scan.cells)} cells and {scan.pins} signal pins.",
        "",
        "| rule | what it judges | findings |",
        "|---|---|---|",
    ]
    for rule, description in RULES.items():
        if "not judged" not in description:
            lines.append(f"| {rule} | {description} | {counts.get(rule, 0)} |")
    lines += [
        "",
        "## Pins with no landing on the track grid",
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
    lines += ["", "## Other findings", ""]
    if others:
        lines += ["| cell | rule | finding |", "|---|---|---|"]
        lines += [f"| {cell} | {rule} | {message} |" for cell, rule, message in others]
    else:
        lines.append("No other rule fails on a kit cell.")
    lines += ["", "## Reported, not judged", "", "| cell | value | reading |", "|---|---|---|"]
    lines += [f"| {cell} | {rule} | {message} |" for cell, rule, message in scan.notes]
    if scan.unchecked:
        lines += ["", "## Cells the deck could not check", "", "| cell | reason |", "|---|---|"]
        lines += [f"| {cell} | {reason} |" for cell, reason in scan.unchecked]
    return "\n".join(lines) + "\n"


def page(scan, kit, run):
    template = kit.template()
    head = [
        "# Template deck over sg13g2_stdcell",
        "",
        "This page is generated by `make kit-scan` (metalgridcheck/kit_scan.py). Do not edit it by hand.",
        "",
        f"The template deck ran over every cell of the kit's sg13g2_stdcell GDS ({kit.gds_path.name}), against "
        f"the template facts that metalgridcheck/kit.py reads from the same kit ({template.cells} cells). "
        "Findings on kit cells are recorded here and are not errors of the project.",
        "",
    ]
    timing = [
        "",
        "## Time",
        "",
        f"Both times come from one run of `make kit-scan` ({run}). The scan GDS is the kit library with one "
        f"more top cell, {TOP}, which places each kit cell {SPACING_UM:g} um from its neighbours. The deck "
        "checked each kit cell of that GDS, and the kit's DRC ran on its top cell.",
        "",
        "| step | seconds |",
        "|---|---|",
        f"| template deck: kit facts, reading the scan GDS and checking {len(scan.cells)} cells, in one process "
        f"| {scan.deck_seconds:.2f} |",
        f"| kit DRC: run_drc.py with its default rule set, deep mode and --mp=1, on {TOP} | {scan.drc_seconds:.1f} |",
        "",
        "The kit's DRC flagged these rules on the scan GDS, in which each cell stands alone, with no neighbour in a "
        "row and no fill: " + ", ".join(scan.drc_rules) + ".",
    ]
    return "\n".join(head) + "\n" + findings_text(scan, kit) + "\n".join(timing) + "\n"


def run_name():
    def git(*words):
        result = subprocess.run(["git", *words], capture_output=True, text=True)
        if result.returncode:
            raise ScanError(f"git {' '.join(words)} failed: {result.stderr.strip()}")
        return result.stdout.strip()

    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--untracked-files=no")
    state = f"commit {commit}" + (" with uncommitted changes" if changed else "")
    date = datetime.now(timezone.utc).strftime("%Y-%m-%d")
    try:
        version = subprocess.run(["klayout", "-v"], capture_output=True, text=True).stdout.strip()
    except OSError as error:
        raise ScanError(f"klayout, which runs the kit's DRC, cannot start: {error}") from error
    return f"{state}, {date}, {os.cpu_count()} cores, klayout module {klayout.__version__}, {version}"


def main(arguments):
    kit = Kit(arguments.pdk_root, arguments.kit)
    work = Path(arguments.work)
    gds = scan_layout(kit, work / "sg13g2_stdcell_scan.gds")
    scan = run_deck(kit, gds)
    if arguments.findings_only:
        sys.stdout.write(findings_text(scan, kit))
        return 0
    scan.drc_seconds, scan.drc_rules = run_drc(kit, gds, work / "drc")
    text = page(scan, kit, run_name())
    Path(arguments.out).write_text(text)
    print(f"kit-scan: {len(scan.findings)} findings on {len(scan.cells)} cells; deck {scan.deck_seconds:.2f} s, "
          f"kit DRC {scan.drc_seconds:.1f} s; written to {arguments.out}")
    return 0

