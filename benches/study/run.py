#!/usr/bin/env python3
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from metalgridcheck.corners import Corner, corners  # noqa: E402

BUILD = ROOT / "build" / "study"
WORKERS = 3


@dataclass(frozen=True)
class Deck:
    path: str
    figures: tuple[str, ...]
    method: str
    points: tuple[tuple[tuple[str, str], ...], ...] = ((),)
    phases: int = 0


@dataclass(frozen=True)
class Study:
    name: str
    title: str
    cells: tuple[str, ...]
    report: Path
    intro: str
    decks: tuple[Deck, ...]
    swept: tuple[tuple[str, str, str, str], ...] = ()
    outcome: str = ""

    @property
    def command(self):
        return f"python3 benches/study/run.py {self.name}"


@dataclass
class Run:
    deck: Deck
    corner: Corner
    point: tuple[tuple[str, str], ...] = ()
    figures: dict[str, float] = field(default_factory=dict)
    errors: list[str] = field(default_factory=list)


CORNERS = corners()


def grid(**axes):
    """Every combination of the named parameter values, the first name varying slowest."""
    points = [()]
    for name, values in axes.items():
        points = [point + ((name, value),) for point in points for value in values]
    return tuple(points)


TSPC = Study(
    "tspc",
    "TSPC schematic study",
    ("tspc_dff_1", "tspc_div2_1"),
    ROOT / "doc" / "tspc_study.md",
    "The study runs ngspice on the schematics cells/tspc_dff_1.cdl and cells/tspc_div2_1.cdl with the PDK's "
    "cornerMOSlv.lib models and no parasitics.",
    (
        Deck(
            "benches/study/dff_sample.sp",
            ("checked_cycles", "wrong_cycles", "clk_q_rise_ps", "clk_q_fall_ps"),
            "tspc_dff_1 runs at 1 GHz with 50 ps clock ramps and an sg13g2_inv_1 load on Q, while D changes in both "
            "clock phases and also pulses without changing the sampled value. A cycle is wrong when Q just before the "
            "next rising edge differs from D at the rising edge or lies more than 10 % of the supply from a rail. The "
            "delays run from the CLK midpoint to the Q midpoint and are the largest over the cycles where Q changes.",
        ),
        Deck(
            "benches/study/div_start.sp",
            ("states", "ratio_min", "ratio_max"),
            "tspc_div2_1 starts from each of the eight combinations of n1, n2 and n3 at a rail (set by .ic), with CLK "
            "high until the first falling edge and then at 1 GHz. The ratio is the output period over the input "
            "period, taken over four output cycles after four clock cycles.",
        ),
        Deck(
            "benches/study/dff_glitch.sp",
            (
                "q_low_peak_10ps_open", "q_low_peak_10ps_inv", "q_low_peak_500ps_open", "q_low_peak_500ps_inv",
                "q_high_min_10ps_open", "q_high_min_10ps_inv", "q_high_min_500ps_open", "q_high_min_500ps_inv",
            ),
            "tspc_dff_1 runs at 250 MHz with CLK slews (20 to 80 %) of 10 ps and 0.5 ns, D held low or high, and Q "
            "open or loaded by sg13g2_inv_1. The highest Q with D low and the lowest Q with D high are taken over the "
            "five cycles after the first, as a share of the supply.",
        ),
        Deck(
            "benches/study/div_hold.sp",
            ("phase_high_ns", "phase_low_ns"),
            "tspc_div2_1 runs a lead-in at 1 GHz, holds CLK high (or low) for the trial phase and then runs six more "
            "cycles, with lead-ins of three and of four rising edges so that n3 is held both high and low. A trial "
            "passes when Q, read at the start of every rising edge and at the end of the held high phase, is within "
            "10 % of a rail and keeps alternating. The phase is bisected on a log scale from 10 ns to 1 ms in 8 steps "
            "with the time step capped at 1 ns, and the signoff bench hold_tspc_div2_1 applies the same test to both "
            "phases at once and gives the shorter.",
        ),
        Deck(
            "benches/slew_tspc_div2_1.sp",
            ("clk_slew_ns",),
            "The signoff bench runs tspc_div2_1 at 10 MHz with linear CLK ramps. "
            "A slew passes when Q, read at the start of each rising edge over eight cycles, is within 10 % of a rail "
            "and alternates, and Q crosses mid-supply upwards once per two cycles. "
            "The slew is bisected from 0.05 to 20 ns in 12 steps.",
        ),
        Deck(
            "benches/fmax_tspc_div2_1.sp",
            ("fmax_ghz", "vhigh_frac", "vlow_frac"),
            "The signoff bench clocks tspc_div2_1 with ramps of a tenth of the period, at most 50 ps, "
            "and applies the test of the slew bench over sixteen cycles. "
            "The frequency is bisected from 0.5 to 16 GHz in 10 steps, and the levels are the lowest high and "
            "the highest low (as a distance from VSS) at the highest frequency that passed.",
        ),
        Deck(
            "benches/div_tspc_div2_1.sp",
            ("ratio", "vhigh_frac", "vlow_frac", "power_uw"),
            "The signoff bench runs tspc_div2_1 at 1 GHz. "
            "The ratio is taken over six output cycles and the levels are read at the start of each rising edge, "
            "and the power is the mean supply power of tspc_div2_1 alone over eight output cycles.",
        ),
    ),
)

RATIOS = ("300n", "420n", "600n", "840n", "960n")

RAZAVI = Study(
    "razavi",
    "Razavi divider and clock generator schematic study",
    ("ckgen_1", "rzv_div2_1"),
    ROOT / "doc" / "razavi_study.md",
    "The study runs ngspice on the schematics cells/ckgen_1.cdl and cells/rzv_div2_1.cdl with the PDK's "
    "cornerMOSlv.lib models and no parasitics. In every deck ckgen_1 drives rzv_div2_1 from a CK source with "
    "50 ps ramps, and each cell has a supply of its own. A latch of rzv_div2_1 stores while its pull-ups are on "
    "and can only pull an output low while they are off. The master's pull-ups are on while CKP is low and the "
    "slave's while CKN is low.",
    (
        Deck(
            "benches/study/rzv_wave.sp",
            tuple(f"{net}_{phase}" for net in ("ckp", "x1", "y1", "q", "qb", "idd_ua") for phase in range(1, 5)),
            "rzv_div2_1 runs at 100 MHz with Q and QB each loaded by sg13g2_inv_1. After six clock cycles, four "
            "phases are read where each ends, that is where CKP has left its rail by a tenth of the supply. The "
            "levels are shares of the supply, and idd_ua is the mean supply current of rzv_div2_1 over the last "
            "tenth of the clock period before the phase ends, when one latch stores and the other has both "
            "outputs low.",
            phases=4,
        ),
        Deck(
            "benches/div_rzv_div2_1.sp",
            ("ratio", "power_uw", "wrong_phases", "vhigh_frac", "vlow_frac"),
            "The signoff bench runs rzv_div2_1 at 1 GHz, and the study also at 100 MHz, with Q and QB each "
            "loaded by sg13g2_inv_1, while the cross-coupled devices M3, M4, M9 and M10 take the width w_cross "
            "and the pull-ups keep their 300 nm. The ratio is taken over six output cycles after eight clock "
            "cycles, and the power is the mean supply power of rzv_div2_1 alone over eight output cycles. Q and "
            "QB are read at the end of each of sixteen slave storing phases, where CKN has risen to a tenth of "
            "the supply. vhigh_frac is the lowest high and vlow_frac the highest low (as a distance from VSS), "
            "as shares of the supply. A phase is wrong unless one output is above mid-supply and the other "
            "below, with the high one alternating between Q and QB, and the levels are printed only when no "
            "phase is wrong.",
            grid(w_cross=RATIOS, per=("10n", "1n")),
        ),
        Deck(
            "benches/skew_ckgen_1.sp",
            ("skew_rise_ps", "skew_fall_ps", "skew_ps", "ckp_slew_ps", "ckn_slew_ps"),
            "The signoff bench runs ckgen_1 at 1 GHz driving rzv_div2_1, and the study sweeps the pass gate "
            "MN4 and MP4 over the width w_pass and the load MN5 over the width w_load, or leaves MN5 out of the "
            "netlist where m_load is 0. The skew is the time at which CKN crosses mid-supply less the time at "
            "which CKP crosses it for the same CK edge, the largest in size over four edges after four cycles, "
            "so a positive skew means that CKN lags. skew_ps is the larger in size of the rise and fall skews. "
            "The slews are the largest rising 20 to 80 % times over the same edges.",
            tuple(point for point in grid(w_pass=("300n", "420n", "600n"), m_load=("0", "1"),
                                          w_load=("300n", "420n", "600n"))
                  if point[1][1] == "1" or point[2][1] == "300n"),
        ),
    ),
    (
        ("rzv_div2_1", "M3", "w", "w_cross"), ("rzv_div2_1", "M4", "w", "w_cross"),
        ("rzv_div2_1", "M9", "w", "w_cross"), ("rzv_div2_1", "M10", "w", "w_cross"),
        ("ckgen_1", "MN4", "w", "w_pass"), ("ckgen_1", "MP4", "w", "w_pass"),
        ("ckgen_1", "MN5", "w", "w_load"), ("ckgen_1", "MN5", "m", "m_load"),
    ),
    "The cross-coupled devices of rzv_div2_1 are 840 nm wide, 2.8 times the 300 nm pull-ups (the rows w_cross "
    "840n). This is the narrowest swept width at which the storing low stays under 5 % of the supply at 100 MHz "
    "and at 1 GHz at both corners, inside the 10 % band of a full-swing output, while 600 nm leaves it at 7.4 % "
    "and 420 nm at 12 % at ss and 1 GHz. Wider devices lower it by less than one percent of the supply, and 960 nm "
    "is the tallest NMOS strip that the row holds. With this ratio Q and QB reach at least 99.7 % of the supply "
    "when high and at most 4.8 % when low, at both frequencies and corners. A storing latch draws 63.9 uA at tt "
    "and 35.5 uA at ss (idd_ua of rzv_wave), and this static current is most of the power of the cell at 1 GHz. "
    "The ratio costs no cell area, because cells/layout/razavi.py draws rzv_div2_1 12 sites (5.76 um) wide for "
    "every swept width, of which signoff judges the 840 nm drawing. It costs gate area and capacitance on x1, "
    "y1, Q and QB, where the four cross-coupled gates grow from 0.156 to 0.437 um2 between the 300 nm and the "
    "840 nm rows.\n\n"
    "The pass gate of ckgen_1 (MN4 and MP4) is 300 nm wide and MN5 adds a 300 nm NMOS gate load on CKP. Without "
    "MN5 CKN lags CKP by up to 9.1 ps at ss, and a wider pass gate makes CKP earlier still, so the pass gate "
    "stays at the narrowest contacted width and the load delays CKP to meet CKN. The worse skew over both CK "
    "edges is then 2.0 ps at tt and 2.3 ps at ss, against the limit of 30 ps and the stretch goal of 10 ps. A "
    "420 nm load crosses the phases closer on the schematic. The choice is left to skew_ckgen_1 on the extracted "
    "netlists in signoff, where the wiring adds load to both phases. CKP rises in 59 ps "
    "at tt and 90 ps at ss against 16 and 24 ps for CKN, because it follows ckbuf through the pass gate. The "
    "skew limit does not bound that difference.",
)

STUDIES = {study.name: study for study in (TSPC, RAZAVI)}

FIGURE_LINE = re.compile(r"^([A-Za-z_]\w*)\s*=\s*(.*)$")
FAILURE_WORDS = ("error", "warning", "failed", "aborted", "fatal", "too small")
DEVICE_LINE = re.compile(r"^(M\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(.*)$")


def spice_cells(cdl_texts, swept=(), values=None):
    """The CDL subcircuits as ngspice calls; a swept device takes a size (w or m) from a parameter,
    and one whose m is 0 in values is left out."""
    values = values or {}
    sizes = {}
    for cell, device, key, parameter in swept:
        sizes.setdefault((cell, device), []).append((key, parameter))
    lines, cell = [], None
    for text in cdl_texts:
        for line in text.splitlines():
            words = line.split()
            if words and words[0].upper() == ".SUBCKT":
                cell = words[1]
            if line[:1] in ("M", "m"):
                for key, parameter in sizes.pop((cell, words[0]), ()):
                    line, count = re.subn(rf"\b{key}=\S+", f"{key}={{{parameter}}}", line)
                    if count != 1:
                        raise ValueError(f"{cell} {words[0]} has no single {key}=")
                    if key == "m" and values.get(parameter) == "0":
                        line = f"* {words[0]} left out"
                if line.startswith("*"):
                    lines.append(line)
                    continue
                line = "X" + line
            lines.append(line)
    if sizes:
        missing = ", ".join(f"{cell} {device}" for cell, device in sizes)
        raise ValueError(f"swept devices not found: {missing}")
    return "\n".join(lines) + "\n"


def device_widths(cdl_text):
    widths = {}
    for line in cdl_text.splitlines():
        match = DEVICE_LINE.match(line)
        if match:
            width = re.search(r"\bw=(\S+)", match.group(7))
            if width is None:
                raise ValueError(f"no width on device {match.group(1)}")
            widths[match.group(1)] = (match.group(6), width.group(1))
    if not widths:
        raise ValueError("no devices")
    return widths


def device_sizes(cdl_text, device):
    """The w=, l=, m= and other settings of one device line."""
    for line in cdl_text.splitlines():
        words = line.split()
        if words and words[0] == device:
            return dict(word.split("=", 1) for word in words[6:] if "=" in word)
    raise ValueError(f"no device {device}")


def failures(text):
    found = []
    for line in text.splitlines():
        lowered = line.lower()
        if any(word in lowered for word in FAILURE_WORDS):
            found.append(line.strip())
    return found


def parse_figures(text, expected):
    figures = {}
    errors = []
    garbled = set()
    for line in text.splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            number = math.nan
        if not math.isfinite(number):
            errors.append(f"unparsed figure line: {line.strip()}")
            garbled.add(name)
        elif name not in expected:
            errors.append(f"unexpected figure {name}")
        elif name in figures:
            errors.append(f"figure {name} printed twice")
        else:
            figures[name] = number
    for name in expected:
        if name not in figures and name not in garbled:
            errors.append(f"missing figure {name}")
    return figures, errors


def deck_text(deck, corner, point, defaults):
    """The deck with the corner's header, its point's parameters and the swept widths' defaults."""
    title, _, body = (ROOT / deck.path).read_text().partition("\n")
    values = dict(defaults)
    values.update(point)
    lines = []
    for line in body.splitlines():
        if line.lower().startswith(".param"):
            for name in list(values):
                line, count = re.subn(rf"\b{name}=[^\s]+", f"{name}={values[name]}", line)
                if count:
                    del values[name]
        lines.append(line)
    header = [
        f".lib cornerMOSlv.lib {corner.section}",
        f".param vdd={corner.vdd}",
        f".temp {corner.temp}",
        ".option seed=1",
        ".include cells.spice",
        ".include sg13g2_stdcell.spice",
    ]
    header += [f".param {name}={value}" for name, value in values.items()]
    return "\n".join([title] + header + lines) + "\n"


def point_name(point):
    return "_".join(f"{name}{value}" for name, value in point) or "nominal"


def run_deck(deck, corner, point, cdl_texts, swept, defaults, spiceinit):
    run = Run(deck, corner, point)
    folder = BUILD / Path(deck.path).stem / corner.name / point_name(point)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    shutil.copy(spiceinit, folder / ".spiceinit")
    (folder / "cells.spice").write_text(spice_cells(cdl_texts, swept, dict(defaults, **dict(point))))
    (folder / "run.sp").write_text(deck_text(deck, corner, point, defaults))

    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as err:
        result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env, stdout=log, stderr=err)
    stdout = (folder / "run.log").read_text()
    stderr = (folder / "run.err").read_text()

    if result.returncode != 0:
        run.errors.append(f"ngspice exit code {result.returncode}")
    run.errors.extend(failures(stdout + "\n" + stderr))
    run.figures, figure_errors = parse_figures(stdout, deck.figures)
    run.errors.extend(figure_errors)
    return run


def number(value):
    if abs(value) >= 1e4:
        return f"{value:.0f}"
    return f"{value:.4g}"


def report(study, runs, widths):
    lines = [
        f"This file is generated by `{study.command}` from the decks it names. Edit those, not this file.",
        "",
        f"# {study.title}",
        "",
        study.intro,
        "",
    ]
    swept = {}
    for cell, device, key, parameter in study.swept:
        swept.setdefault((cell, device), []).append(f"{key} swept as {parameter}")
    groups = {}
    for cell in study.cells:
        groups.setdefault(tuple(widths[cell].items()), []).append(cell)
    for devices, cells in groups.items():
        holds = " and ".join(cells) + (" hold" if len(cells) > 1 else " holds")
        lines += [f"{holds} the devices below (l = 130 nm).", "", "| device | type | width |", "|---|---|---|"]
        for device, (model, width) in devices:
            shown = ", ".join([width] + [note for cell in cells for note in swept.get((cell, device), [])])
            lines.append(f"| {device} | {model} | {shown} |")
        lines.append("")

    lines += ["## Methods", ""]
    for deck in study.decks:
        lines += [f"{Path(deck.path).name}: {deck.method}", ""]

    lines += ["## Results", ""]
    table = {(run.deck.path, run.corner.name, run.point): run.figures for run in runs}
    single = [deck for deck in study.decks if deck.points == ((),) and not deck.phases]
    if single:
        lines += [
            "| deck | figure | " + " | ".join(corner.name for corner in CORNERS) + " |",
            "|---|---|" + "---|" * len(CORNERS),
        ]
        for deck in single:
            for name in deck.figures:
                values = [number(table[(deck.path, corner.name, ())][name]) for corner in CORNERS]
                lines.append(f"| {Path(deck.path).stem} | {name} | " + " | ".join(values) + " |")
        lines.append("")
    for deck in study.decks:
        if deck in single:
            continue
        for corner in CORNERS:
            lines += [f"{Path(deck.path).stem} at {corner.name}:", ""]
            if deck.phases:
                names = list(dict.fromkeys(name.rsplit("_", 1)[0] for name in deck.figures))
                lines += ["| phase | " + " | ".join(names) + " |", "|---|" + "---|" * len(names)]
                figures = table[(deck.path, corner.name, ())]
                for phase in range(1, deck.phases + 1):
                    values = [number(figures[f"{name}_{phase}"]) for name in names]
                    lines.append(f"| {phase} | " + " | ".join(values) + " |")
            else:
                names = [name for name, _ in deck.points[0]]
                lines += ["| " + " | ".join(names + list(deck.figures)) + " |",
                          "|" + "---|" * (len(names) + len(deck.figures))]
                for point in deck.points:
                    values = [number(table[(deck.path, corner.name, point)][name]) for name in deck.figures]
                    lines.append("| " + " | ".join([value for _, value in point] + values) + " |")
            lines.append("")
    if study.outcome:
        lines += ["## Choice", "", study.outcome, ""]
    return "\n".join(lines).rstrip() + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 benches/study/run.py")
    parser.add_argument("study", choices=sorted(STUDIES))
    study = STUDIES[parser.parse_args(argv).study]

    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        print("run.py: PDK_ROOT is not set", file=sys.stderr)
        return 2
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        print(f"run.py: missing {spiceinit}", file=sys.stderr)
        return 2
    if shutil.which("ngspice") is None:
        print("run.py: ngspice is not on PATH", file=sys.stderr)
        return 2

    cdl = {}
    for cell in study.cells:
        path = ROOT / "cells" / f"{cell}.cdl"
        if not path.is_file():
            print(f"run.py: missing {path}", file=sys.stderr)
            return 2
        cdl[cell] = path.read_text()
    try:
        widths = {cell: device_widths(text) for cell, text in cdl.items()}
        sizes = {(cell, device): device_sizes(text, device) for cell, text in cdl.items()
                 for device in widths[cell]}

        # every swept size must exist before a run starts
        spice_cells(cdl.values(), study.swept)
    except ValueError as error:
        print(f"run.py: {error}", file=sys.stderr)
        return 2
    defaults = {parameter: sizes[(cell, device)][key] for cell, device, key, parameter in study.swept}

    jobs = [(deck, corner, point) for deck in study.decks for corner in CORNERS for point in deck.points]
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(lambda job: run_deck(*job, cdl.values(), study.swept, defaults, spiceinit), jobs))

    failed = [run for run in runs if run.errors]
    for run in failed:
        for error in run.errors:
            print(f"run.py: {run.deck.path} at {run.corner.name} {point_name(run.point)}: {error}", file=sys.stderr)
    if failed:
        return 1

    study.report.parent.mkdir(exist_ok=True)
    study.report.write_text(report(study, runs, widths))
    for run in runs:
        values = ", ".join(f"{name} = {number(value)}" for name, value in run.figures.items())
        print(f"{Path(run.deck.path).stem} {run.corner.name} {point_name(run.point)}: {values}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
