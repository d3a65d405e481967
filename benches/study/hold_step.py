#!/usr/bin/env python3
import argparse
import hashlib
import json
import math
import re
import shutil
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from metalgridcheck.corners import corners  # noqa: E402

COMMAND = "python3 benches/study/hold_step.py"
CONFIG = "signoff/dividers.toml"
LIMITS = "signoff/dividers.limits.toml"
BUILD = ROOT / "build" / "study-hold_step"
REPORT = ROOT / "doc" / "hold_step_study.md"
WORKERS = 4
PATIENCE = 8
SCALES = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
EXTRACTIONS = {"c": "capacitance only", "rc": "resistance and capacitance"}
HOLD_CEILINGS = ("1n", "10n", "50n", "100n", "200n", "500n", "1u", "2u")
SLEW_CEILINGS = ("20p", "50p", "100p", "200p", "500p", "1n", "2n")
DATA_ROWS = re.compile(r"^No\. of Data Rows : (\d+)\s*$", re.M)
MOS_MODELS = re.compile(r"^\.lib\s+(\S*cornerMOSlv\.lib)\s", re.M)
FIGURE = re.compile(r"\w+=\S+")


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Bench:
    name: str
    figure: str
    ceilings: tuple[str, ...]
    reference: str
    lead_ins: tuple[int, ...] = ()
    reference_lead_in: int | None = None
    strict: bool = False
    method: str = ""

    @property
    def deck(self):
        return ROOT / "benches" / f"{self.name}.sp"

    def points(self):
        """The settings of every run, each a tuple of (parameter, value)."""
        if not self.lead_ins:
            return [(("step_max", ceiling),) for ceiling in self.ceilings]
        return [(("step_max", ceiling), ("settle", str(count))) for count in self.lead_ins for ceiling in self.ceilings]

    def reference_point(self):
        if not self.lead_ins:
            return (("step_max", self.reference),)
        return (("step_max", self.reference), ("settle", str(self.reference_lead_in)))


HOLD_METHOD = (
    "{name} holds one clock phase for a trial time and bisects that time on a log scale. The held phase is "
    "quiet, so ngspice would take long steps there, and the transient's step ceiling (the deck's step_max) "
    "sets how many time points the held phase costs. The clock edges before and after it are source corners, "
    "which ngspice keeps as breakpoints at any ceiling. A ceiling agrees when its held phase lies within one "
    "bisection step of the one found at step_max={reference} at every corner. The chosen ceiling is the one "
    "below the largest that agrees, with every smaller one agreeing too, so that the next larger ceiling also "
    "agrees."
)

SLEW_METHOD = (
    "{name} bisects the CLK slew on a linear scale with a clock period of 100 ns, so most of each trial is "
    "quiet. The step ceiling (the deck's step_max) and the clock cycles run before the first sample (the "
    "deck's settle) set how many time points a trial costs. A setting agrees when its {figure} differs from "
    "the one found at step_max={reference} and settle={reference_lead_in}, the setting that the deck held "
    "before this study, by less than one bisection step at every corner. A setting is admissible when, at its "
    "lead-in count and at every larger one, every ceiling up to the next larger one agrees. The chosen "
    "setting is the admissible one with the largest ceiling and, at that ceiling, the fewest lead-in cycles. "
    "When no setting is admissible, the deck keeps the reference setting."
)

BENCHES = {bench.name: bench for bench in (
    Bench("hold_tspc_div2_1", "phase_ns", HOLD_CEILINGS, "1n", method=HOLD_METHOD),
    Bench("hold_rzv_div2_1", "phase_ns", HOLD_CEILINGS, "1n", method=HOLD_METHOD),
    Bench("slew_tspc_div2_1", "clk_slew_ns", SLEW_CEILINGS, "20p", (3, 2, 1), 3, True, SLEW_METHOD),
)}


@dataclass(frozen=True)
class Search:
    low_ns: float
    high_ns: float
    steps: int
    scale: str
    ceiling: str
    lead_in: int | None = None

    def step_ratio(self):
        """Ratio of the two ends of the last interval of a log-scale bisection."""
        return (self.high_ns / self.low_ns) ** (2.0 ** -self.steps)

    def step_ns(self):
        """Width of the last interval of a linear bisection."""
        return (self.high_ns - self.low_ns) * 2.0 ** -self.steps

    def distance(self, value, reference):
        """How many last bisection steps value lies from reference, signed."""
        if self.scale == "log":
            return math.log(value / reference) / math.log(self.step_ratio())
        return (value - reference) / self.step_ns()

    def step_text(self):
        if self.scale == "log":
            return f"a ratio of {self.step_ratio():.4f}"
        return f"{self.step_ns():.5f} ns"


@dataclass
class Run:
    bench: str
    corner: str
    point: tuple
    value: float | None = None
    stop: str = ""
    seconds: float = 0.0
    rows: int = 0
    netlist: str = ""
    models: str = ""
    errors: list[str] = field(default_factory=list)


def seconds_of(ceiling):
    match = re.fullmatch(r"([0-9]+(?:\.[0-9]+)?)([pnu])", ceiling)
    if not match:
        raise StudyError(f"ceiling {ceiling!r} is not a number with p, n or u")
    return float(match.group(1)) * SCALES[match.group(2)]


def settings(point):
    return " ".join(f"{name}={value}" for name, value in point)


def one_param(text, name):
    values = re.findall(rf"^\.param {name}=(\S+)$", text, re.MULTILINE)
    if len(values) != 1:
        raise StudyError(f"the deck sets {name} {len(values)} times on a .param line of its own, once expected")
    return values[0]


def read_search(text, lead_in=False):
    """The bisection range, count, scale and step ceiling that a search deck states, and its lead-in
    cycles where lead_in is set."""
    found = {}
    for name in ("lo_ns", "hi_ns", "steps"):
        matches = re.findall(rf"^let {name} = (\S+)$", text, re.MULTILINE)
        if len(matches) != 1:
            raise StudyError(f"the deck sets {name} {len(matches)} times, once expected")
        try:
            found[name] = float(matches[0])
        except ValueError as error:
            raise StudyError(f"the deck sets {name} to {matches[0]!r}") from error
    scales = [scale for scale, form in (("log", "sqrt(lo_ns*hi_ns)"), ("linear", "(lo_ns + hi_ns)/2")) if form in text]
    if len(scales) != 1:
        raise StudyError("the deck bisects neither on a log scale (sqrt(lo_ns*hi_ns)) nor linearly ((lo_ns + hi_ns)/2)")
    ceiling = one_param(text, "step_max")
    seconds_of(ceiling)
    count = None
    if lead_in:
        value = one_param(text, "settle")
        if not re.fullmatch(r"[1-9][0-9]*", value):
            raise StudyError(f"the deck sets settle to {value!r}, a whole number of cycles expected")
        count = int(value)
    if not 0 < found["lo_ns"] < found["hi_ns"] or found["steps"] < 1 or found["steps"] != int(found["steps"]):
        raise StudyError(f"the deck's search from {found['lo_ns']} to {found['hi_ns']} ns in {found['steps']} steps is not a range")
    return Search(found["lo_ns"], found["hi_ns"], int(found["steps"]), scales[0], ceiling, count)


def deck_hash(text):
    """SHA-256 of the deck without the .param lines that the study sets, first 12 hex digits."""
    kept = [line for line in text.splitlines() if not re.match(r"^\.param (step_max|settle)=\S+$", line)]
    return hashlib.sha256("\n".join(kept).encode()).hexdigest()[:12]


def file_hash(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()[:12]
    except OSError as error:
        raise StudyError(f"cannot read {path}: {error}") from error


def setting_value(text):
    """A printed setting as a number where it is one (3 and 3.0, 1n and 1e-09 alike)."""
    try:
        return float(text)
    except ValueError:
        pass
    try:
        return seconds_of(text)
    except StudyError:
        return text


def result_text(text, bench, corner, point):
    """What signoff sim printed after the colon of its one line for this bench, corner and setting.
    signoff sorts the settings by name and prints them as numbers."""
    found = []
    for line in text.splitlines():
        head, colon, rest = line.strip().partition(": ")
        words = head.split()
        if not colon or words[:2] != [bench.name, corner]:
            continue
        printed = dict(word.split("=", 1) for word in words[2:] if "=" in word)
        if len(printed) != len(words) - 2 or printed.keys() != dict(point).keys():
            continue
        if all(setting_value(printed[name]) == setting_value(value) for name, value in point):
            found.append(rest.strip())
    if len(found) != 1:
        raise StudyError(f"{len(found)} result lines for {corner} at {settings(point)}, one expected")
    return found[0]


def parse_figure(text, bench, corner, point):
    """(figure, "") from what signoff sim printed for one bench, corner and setting, or (None, reason)
    where signoff states why the run gave no figure and the line holds no name=value word. A figure
    that is missing from a line of figures, or is not a positive number, is an error."""
    where = f"{corner} at {settings(point)}"
    rest = result_text(text, bench, corner, point)
    parts = [part.strip() for part in rest.split(",")]
    if not any(FIGURE.fullmatch(part) for part in parts):
        return None, rest.split("; see ")[0]
    if not all(FIGURE.fullmatch(part) for part in parts):
        raise StudyError(f"garbled figures for {where}: {rest}")
    values = dict(part.split("=", 1) for part in parts)
    if bench.figure not in values:
        raise StudyError(f"no {bench.figure} for {where}: {rest}")
    try:
        value = float(values[bench.figure])
    except ValueError as error:
        raise StudyError(f"unparsed {bench.figure} for {where}: {values[bench.figure]!r}") from error
    if not math.isfinite(value) or value <= 0:
        raise StudyError(f"{bench.figure} for {where} is {value}")
    return value, ""


def data_rows(log):
    """Time points of every transient in an ngspice log."""
    rows = [int(count) for count in DATA_ROWS.findall(log)]
    if not rows:
        raise StudyError("the log states no data rows")
    return sum(rows)


def agrees(value, reference, search, strict=False):
    """Within one last bisection step of the reference (strict: less than one step), in either order."""
    distance = abs(search.distance(value, reference))
    if strict:
        return distance < 1 - 1e-6
    return distance <= 1 + 1e-9


def choose(values, bench, corner_names, search):
    """(ceiling, lead-in count) of the chosen setting; the count is None for a bench without lead-in cycles.
    values holds None for a run that gave no figure, which agrees with nothing."""
    ceilings = sorted(bench.ceilings, key=seconds_of)
    counts = sorted(bench.lead_ins) or [None]

    def point(ceiling, count):
        if count is None:
            return (("step_max", ceiling),)
        return (("step_max", ceiling), ("settle", str(count)))

    def figures(at):
        missing = [corner for corner in corner_names if (corner, at) not in values]
        if missing:
            raise StudyError(f"the study lacks a run at {settings(at)} for {', '.join(missing)}")
        return [values[(corner, at)] for corner in corner_names]

    reference = figures(bench.reference_point())
    if None in reference:
        raise StudyError(f"a reference run at {settings(bench.reference_point())} gave no figure")

    def agreeing(ceiling, count):
        found = figures(point(ceiling, count))
        return None not in found and all(agrees(value, base, search, bench.strict)
                                         for value, base in zip(found, reference))

    chosen = None
    for index, ceiling in enumerate(ceilings[:-1]):
        for count in counts:
            larger = [other for other in counts if count is None or other >= count]
            if all(agreeing(lower, other) for lower in ceilings[:index + 2] for other in larger):
                chosen = (ceiling, count)
                break
    if chosen is None and bench.lead_ins:
        # the reference is the setting that the deck held before the study, so keeping it moves nothing
        chosen = (bench.reference, bench.reference_lead_in)
    if chosen is None:
        raise StudyError(f"no ceiling has the next larger one agreeing with {settings(bench.reference_point())}")
    return chosen


def study_config():
    """A configuration that includes the project's and multiplies every time-out by PATIENCE, because
    a hold bench at a 1 ns ceiling runs for hours where the bench's minutes allow one."""
    path = BUILD / "study.toml"
    path.write_text(f'include = ["{CONFIG}"]\npatience = {PATIENCE}\n')
    return path


def run_one(bench, corner, point, config, digest, reuse=False):
    """One signoff sim call, or with reuse the one that an earlier call left for the same deck."""
    run = Run(bench.name, corner, point)
    out = BUILD / bench.name / f"{corner}_{settings(point).replace(' ', '_')}"
    record = out.parent / f"{out.name}.json"
    saved = json.loads(record.read_text()) if reuse and record.exists() else {}
    if saved.get("deck") == digest and out.is_dir():
        stdout, run.seconds = saved["stdout"], saved["seconds"]
    else:
        command = ["signoff", "sim", str(config), bench.name, "--corner", corner]
        for name, value in point:
            command += ["--at", f"{name}={value}"]
        command += ["-j", "1", "--out", str(out)]
        start = time.monotonic()
        result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
        run.seconds = time.monotonic() - start
        stdout = result.stdout
        record.write_text(json.dumps({"deck": digest, "seconds": run.seconds, "stdout": stdout}))
    try:
        run.value, run.stop = parse_figure(stdout, bench, corner, point)
        folders = [folder for folder in (out / "spec" / bench.name).iterdir() if folder.is_dir()]
        if len(folders) != 1:
            raise StudyError(f"{len(folders)} run folders for {corner} at {settings(point)}, one expected")
        log = (folders[0] / "run.log").read_text()
        run.rows = data_rows(log) if run.value is not None or DATA_ROWS.search(log) else 0
        models = MOS_MODELS.findall((folders[0] / "run.sp").read_text())
        if len(models) != 1:
            raise StudyError(f"the deck of {corner} at {settings(point)} loads cornerMOSlv.lib {len(models)} times")
        run.models = file_hash(models[0])
        run.netlist = file_hash(folders[0] / "cells.spice")
    except (OSError, StudyError) as error:
        run.errors.append(str(error))
    return run


def one_hash(runs, what):
    found = {getattr(run, what) for run in runs}
    if len(found) != 1:
        raise StudyError(f"the runs of {runs[0].bench} differ in their {what} ({', '.join(sorted(found))})")
    return found.pop()


def number(value):
    return f"{value:.6g}"


def section(bench, search, runs, corner_names, chosen, made_by, kit, digest, extraction):
    values = {(run.corner, run.point): run for run in runs}
    reference = {corner: values[(corner, bench.reference_point())].value for corner in corner_names}
    swept = ["step_max"] + (["settle"] if bench.lead_ins else [])
    lines = [
        f"## {bench.name}",
        "",
        bench.method.format(name=bench.name, figure=bench.figure, reference=bench.reference,
                            reference_lead_in=bench.reference_lead_in),
        "",
        f"The deck bisects from {search.low_ns:g} ns to {search.high_ns:g} ns in {search.steps} steps, so the "
        f"last step spans {search.step_text()}. The column steps gives the distance from the reference in "
        "those steps.",
        "",
        f"The table was made by `{made_by}` with the kit {kit} (cornerMOSlv.lib {one_hash(runs, 'models')}), "
        f"on the deck benches/{bench.name}.sp ({digest}) and the netlists that signoff extracted for it "
        f"({extraction}, cells.spice {one_hash(runs, 'netlist')}), one ngspice run with one thread per corner "
        f"and setting, {WORKERS} runs at a time, with the time-out of each run {PATIENCE} times the bench's "
        "minutes. The hashes are the first 12 hex digits of SHA-256, and the deck's is taken without its "
        ".param lines of " + " and ".join(swept) + ", which the study sets. The times are wall-clock seconds "
        "of each `signoff sim` call, extraction included, and vary with the load. The points are the time "
        "points of all trials of a run, which do not.",
        "",
        "| " + " | ".join(swept) + " | "
        + " | ".join(f"{name} {bench.figure} | {name} steps | {name} points | {name} time (s)" for name in corner_names)
        + " | agrees |",
        "|" + "---|" * len(swept) + "---|---|---|---|" * len(corner_names) + "---|",
    ]
    stops = []
    for point in bench.points():
        cells = [value for _, value in point]
        verdict = True
        for corner in corner_names:
            run = values[(corner, point)]
            if run.value is None:
                verdict = False
                cells += ["none", "", str(run.rows), f"{run.seconds:.0f}"]
                stops.append(f"- {settings(point)} at {corner}: {run.stop}")
                continue
            verdict = verdict and agrees(run.value, reference[corner], search, bench.strict)
            cells += [number(run.value), f"{search.distance(run.value, reference[corner]):+.2f}", str(run.rows),
                      f"{run.seconds:.0f}"]
        lines.append("| " + " | ".join(cells) + f" | {'yes' if verdict else 'no'} |")
    if stops:
        lines += ["", "These runs gave no figure, for the reason that signoff printed:", ""] + stops
    ceiling, count = chosen
    lines.append("")
    if count is None:
        lines.append(f"The chosen ceiling is step_max={ceiling}.")
    else:
        lines.append(f"The chosen setting is step_max={ceiling} and settle={count}.")
        if (("step_max", ceiling), ("settle", str(count))) == bench.reference_point():
            lines += ["", "No setting other than the reference is admissible, so the deck keeps the reference "
                      "setting and the bench runs as long as before the study."]
    lines.append("")
    return "\n".join(lines)


def sections_of(text):
    """The page's bench sections by name, each with its heading."""
    found = {}
    parts = re.split(r"^(?=## )", text, flags=re.M)
    for part in parts[1:]:
        name = part.splitlines()[0][3:].strip()
        if name in BENCHES:
            found[name] = part.rstrip("\n") + "\n"
    return found


def page(sections):
    lines = [
        f"This file is generated by `{COMMAND}` with the names of the benches to study. Edit the generator or "
        "the decks, not this file.",
        "",
        "# Step ceilings of the search benches",
        "",
        "The hold and slew benches find their figures by bisection inside ngspice, with one transient for each "
        "trial. Each table below runs one bench through `signoff sim` with `--at` at a ladder of settings, on "
        "the netlists that signoff extracts from the layouts, at both corners of the specification, and "
        "compares each figure with the one found at a reference setting. The setting written into the deck is "
        "the one that the rule of its section chooses.",
        "",
    ]
    body = "\n".join(sections[name] for name in BENCHES if name in sections)
    return "\n".join(lines) + "\n" + body


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.add_argument("benches", nargs="+", choices=list(BENCHES), metavar="BENCH",
                        help=f"one or more of {', '.join(BENCHES)}")
    parser.add_argument("--reuse", action="store_true",
                        help="take each run that an earlier call left in the build folder for the same deck")
    arguments = parser.parse_args(argv)
    benches = [BENCHES[name] for name in dict.fromkeys(arguments.benches)]
    made_by = " ".join([COMMAND] + [bench.name for bench in benches])

    if shutil.which("signoff") is None:
        print("hold_step.py: signoff is not on PATH", file=sys.stderr)
        return 2
    try:
        searches = {bench.name: read_search(bench.deck.read_text(), bool(bench.lead_ins)) for bench in benches}
        digests = {bench.name: deck_hash(bench.deck.read_text()) for bench in benches}
        corner_names = [corner.name for corner in corners()]
        kit = tomllib.loads((ROOT / LIMITS).read_text())["kit"]
        extraction = EXTRACTIONS[tomllib.loads((ROOT / CONFIG).read_text())["library"].get("parasitics", "c")]
        old = sections_of(REPORT.read_text()) if REPORT.exists() else {}
    except (OSError, KeyError, tomllib.TOMLDecodeError, StudyError) as error:
        print(f"hold_step.py: {error}", file=sys.stderr)
        return 2

    # smallest ceilings over each reference first, as the longest runs
    for bench in benches:
        (BUILD / bench.name).mkdir(parents=True, exist_ok=True)
    jobs = [(bench, corner, point) for bench in benches for point in bench.points() for corner in corner_names]
    jobs.sort(key=lambda job: seconds_of(dict(job[2])["step_max"]) / seconds_of(job[0].reference))
    config = study_config()
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(lambda job: run_one(*job, config, digests[job[0].name], arguments.reuse), jobs))

    failed = [run for run in runs if run.errors]
    for run in failed:
        for error in run.errors:
            print(f"hold_step.py: {run.bench} {run.corner} {settings(run.point)}: {error}", file=sys.stderr)
    if failed:
        return 1

    sections = dict(old)
    try:
        for bench in benches:
            own = [run for run in runs if run.bench == bench.name]
            values = {(run.corner, run.point): run.value for run in own}
            chosen = choose(values, bench, corner_names, searches[bench.name])
            sections[bench.name] = section(bench, searches[bench.name], own, corner_names, chosen, made_by, kit,
                                           digests[bench.name], extraction)
            for run in own:
                shown = f"{run.value:.6g}" if run.value is not None else f"none ({run.stop})"
                print(f"{bench.name} {run.corner} {settings(run.point)}: {bench.figure} = {shown}, "
                      f"{run.rows} points in {run.seconds:.0f} s")
            deck = searches[bench.name]
            print(f"{bench.name}: chosen step_max={chosen[0]}" + (f" settle={chosen[1]}" if chosen[1] else "")
                  + f", deck step_max={deck.ceiling}" + (f" settle={deck.lead_in}" if deck.lead_in else ""))
    except StudyError as error:
        print(f"hold_step.py: {error}", file=sys.stderr)
        return 1
    REPORT.write_text(page(sections))
    return 0


if __name__ == "__main__":
    sys.exit(main())
