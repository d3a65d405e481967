#!/usr/bin/env python3
import argparse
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
BENCH = "hold_tspc_div2_1"
DECK = ROOT / "benches" / f"{BENCH}.sp"
FIGURE = "phase_ns"
REFERENCE = "1n"
CEILINGS = ("1n", "2n", "5n", "10n", "20n", "50n", "100n", "200n", "500n")
BUILD = ROOT / "build" / "study" / "hold_step"
REPORT = ROOT / "doc" / "hold_step_study.md"
WORKERS = 4
SCALES = {"p": 1e-12, "n": 1e-9, "u": 1e-6}
EXTRACTIONS = {"c": "capacitance only", "rc": "resistance and capacitance"}


class StudyError(Exception):
    pass


@dataclass(frozen=True)
class Search:
    low_ns: float
    high_ns: float
    steps: int
    ceiling: str

    def step_ratio(self):
        """Ratio of the two ends of the last interval of the log-scale bisection."""
        return (self.high_ns / self.low_ns) ** (2.0 ** -self.steps)


@dataclass
class Run:
    corner: str
    ceiling: str
    phase_ns: float | None = None
    seconds: float = 0.0
    errors: list[str] = field(default_factory=list)


def seconds_of(ceiling):
    match = re.fullmatch(r"([0-9]+(?:\.[0-9]+)?)([pnu])", ceiling)
    if not match:
        raise StudyError(f"ceiling {ceiling!r} is not a number with p, n or u")
    return float(match.group(1)) * SCALES[match.group(2)]


def read_search(text):
    """The bisection range, count and step ceiling that the hold deck states."""
    found = {}
    for name in ("lo_ns", "hi_ns", "steps"):
        matches = re.findall(rf"^let {name} = (\S+)$", text, re.MULTILINE)
        if len(matches) != 1:
            raise StudyError(f"the deck sets {name} {len(matches)} times, once expected")
        try:
            found[name] = float(matches[0])
        except ValueError as error:
            raise StudyError(f"the deck sets {name} to {matches[0]!r}") from error
    ceilings = re.findall(r"^\.param step_max=(\S+)$", text, re.MULTILINE)
    if len(ceilings) != 1:
        raise StudyError(f"the deck sets step_max {len(ceilings)} times, once expected")
    seconds_of(ceilings[0])
    if not 0 < found["lo_ns"] < found["hi_ns"] or found["steps"] < 1 or found["steps"] != int(found["steps"]):
        raise StudyError(f"the deck's search from {found['lo_ns']} to {found['hi_ns']} ns in {found['steps']} steps is not a range")
    return Search(found["lo_ns"], found["hi_ns"], int(found["steps"]), ceilings[0])


def parse_phase(text, corner, ceiling):
    """The phase_ns that signoff sim printed for one corner and ceiling."""
    prefix = f"{BENCH} {corner} step_max={ceiling}:"
    lines = [line.strip() for line in text.splitlines() if line.strip().startswith(prefix)]
    if len(lines) != 1:
        raise StudyError(f"{len(lines)} result lines for {corner} at step_max={ceiling}, one expected")
    values = dict(part.strip().split("=", 1) for part in lines[0][len(prefix):].split(",") if "=" in part)
    if FIGURE not in values:
        raise StudyError(f"no {FIGURE} for {corner} at step_max={ceiling}: {lines[0]}")
    try:
        value = float(values[FIGURE])
    except ValueError as error:
        raise StudyError(f"unparsed {FIGURE} for {corner} at step_max={ceiling}: {values[FIGURE]!r}") from error
    if not math.isfinite(value) or value <= 0:
        raise StudyError(f"{FIGURE} for {corner} at step_max={ceiling} is {value}")
    return value


def agrees(value, reference, step_ratio):
    """True when two held phases lie within one last bisection step of each other, in either order."""
    return abs(math.log(value / reference)) <= math.log(step_ratio) * (1 + 1e-9)


def choose(phases, ceilings, corner_names, step_ratio):
    """The ceiling below the largest one that agrees at every corner, every smaller ceiling agreeing too."""
    agreeing = []
    for ceiling in sorted(ceilings, key=seconds_of):
        values = [phases.get((corner, ceiling)) for corner in corner_names]
        references = [phases.get((corner, REFERENCE)) for corner in corner_names]
        if None in values or None in references:
            raise StudyError(f"the study lacks a held phase at step_max={ceiling} or {REFERENCE}")
        if not all(agrees(value, reference, step_ratio) for value, reference in zip(values, references)):
            break
        agreeing.append(ceiling)
    if len(agreeing) < 2:
        raise StudyError(f"fewer than two ceilings agree with step_max={REFERENCE}")
    return agreeing[-2]


def run_one(corner, ceiling):
    run = Run(corner, ceiling)
    out = BUILD / f"{corner}_{ceiling}"
    command = ["signoff", "sim", CONFIG, BENCH, "--corner", corner, "--at", f"step_max={ceiling}", "-j", "1",
               "--out", str(out)]
    start = time.monotonic()
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    run.seconds = time.monotonic() - start
    try:
        run.phase_ns = parse_phase(result.stdout, corner, ceiling)
    except StudyError as error:
        run.errors.append(str(error))
    if result.returncode != 0:
        run.errors.append(f"signoff sim exited with {result.returncode}")
    return run


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise StudyError("git rev-parse failed")
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return result.stdout.strip() + (" with uncommitted changes" if dirty else "")


def report(search, runs, corner_names, chosen, made_on, extraction):
    phases = {(run.corner, run.ceiling): run.phase_ns for run in runs}
    seconds = {(run.corner, run.ceiling): run.seconds for run in runs}
    ratio = search.step_ratio()
    lines = [
        f"This file is generated by `{COMMAND}`. Edit the generator or the deck, not this file.",
        "",
        "# Step ceiling of the hold bench",
        "",
        f"The hold bench of tspc_div2_1 ({BENCH}) holds one clock phase for a trial time and bisects that time "
        f"on a log scale from {search.low_ns:g} ns to {search.high_ns:g} ns in {search.steps} steps. "
        "The held phase is quiet, so ngspice would take long steps there, and the transient's step ceiling "
        "(the deck's step_max) sets how many points the held phase costs. The clock edges before and after it "
        "are source corners, which ngspice keeps as breakpoints at any ceiling.",
        "",
        f"This study runs the bench through `signoff sim {CONFIG} {BENCH} --at step_max=...` on the netlist that "
        f"signoff extracts from the layout ({extraction}), one ngspice run with one thread per corner and ceiling, and compares "
        f"each held phase with the one found at step_max={REFERENCE}. The last bisection step spans a ratio of "
        f"{ratio:.4f}, so a ceiling agrees when its held phase lies within that ratio of the {REFERENCE} result "
        "at every corner. The chosen ceiling is the one below the largest that agrees, with every smaller one agreeing too, "
        "so that the next larger ceiling also agrees.",
        "",
        f"The figures below were made by `{COMMAND}` on commit {made_on}, {WORKERS} runs at a time. "
        "The times are wall-clock seconds of each `signoff sim` call, extraction included, and vary with the load.",
        "",
        "| step_max | " + " | ".join(f"{name} held phase (ns) | {name} ratio | {name} time (s)" for name in corner_names) + " | agrees |",
        "|---|" + "---|---|---|" * len(corner_names) + "---|",
    ]
    for ceiling in sorted({run.ceiling for run in runs}, key=seconds_of):
        cells = []
        verdict = True
        for name in corner_names:
            value = phases[(name, ceiling)]
            reference = phases[(name, REFERENCE)]
            verdict = verdict and agrees(value, reference, ratio)
            cells += [f"{value:.6g}", f"{value / reference:.4f}", f"{seconds[(name, ceiling)]:.0f}"]
        lines.append(f"| {ceiling} | " + " | ".join(cells) + f" | {'yes' if verdict else 'no'} |")
    lines += [
        "",
        f"The chosen ceiling is step_max={chosen}. No ceiling above {max(CEILINGS, key=seconds_of)} was run.",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog=COMMAND)
    parser.parse_args(argv)

    if shutil.which("signoff") is None:
        print("hold_step.py: signoff is not on PATH", file=sys.stderr)
        return 2
    try:
        search = read_search(DECK.read_text())
        corner_names = [corner.name for corner in corners()]
        made_on = commit()
        extraction = EXTRACTIONS[tomllib.loads((ROOT / CONFIG).read_text())["library"].get("parasitics", "c")]
    except (OSError, KeyError, tomllib.TOMLDecodeError, StudyError) as error:
        print(f"hold_step.py: {error}", file=sys.stderr)
        return 2

    BUILD.mkdir(parents=True, exist_ok=True)
    jobs = [(corner, ceiling) for ceiling in CEILINGS for corner in corner_names]
    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(lambda job: run_one(*job), jobs))

    failed = [run for run in runs if run.errors]
    for run in failed:
        for error in run.errors:
            print(f"hold_step.py: {run.corner} step_max={run.ceiling}: {error}", file=sys.stderr)
    if failed:
        return 1

    phases = {(run.corner, run.ceiling): run.phase_ns for run in runs}
    try:
        chosen = choose(phases, CEILINGS, corner_names, search.step_ratio())
    except StudyError as error:
        print(f"hold_step.py: {error}", file=sys.stderr)
        return 1
    REPORT.write_text(report(search, runs, corner_names, chosen, made_on, extraction))
    for run in runs:
        print(f"{run.corner} step_max={run.ceiling}: {FIGURE} = {run.phase_ns:.6g} in {run.seconds:.0f} s")
    print(f"chosen step_max={chosen}, deck step_max={search.ceiling}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
