import json
import os
import re
import sys
from dataclasses import replace
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "study"))
import hold_step  # noqa: E402

HOLD_DECK = """hold bench
.param step_max=10n
.tran 1p {tstop} 0 {step_max}
.control
let lo_ns = 10
let hi_ns = 1e6
let steps = 8
let trial_ns = sqrt(lo_ns*hi_ns)
.endc
"""
SLEW_DECK = """slew bench
.param step_max=20p
.param settle=3
.control
let lo_ns = 0.05
let hi_ns = 20
let steps = 12
let trial_ns = (lo_ns + hi_ns)/2
.endc
"""
RATIO = 1e5 ** (1 / 256)
STEP_NS = 19.95 / 4096
CORNERS = ("typ", "slow")
HOLD = hold_step.BENCHES["hold_tspc_div2_1"]
SLEW = hold_step.BENCHES["slew_tspc_div2_1"]
LOG = hold_step.Search(10.0, 1e6, 8, "log", "10n")
LINEAR = hold_step.Search(0.05, 20.0, 12, "linear", "20p", 3)


# the deck's search

def test_log_deck_search_is_read():
    search = hold_step.read_search(HOLD_DECK)
    assert search == LOG
    assert search.step_ratio() == pytest.approx(1.0460, abs=1e-4)


def test_linear_deck_search_and_lead_in_are_read():
    search = hold_step.read_search(SLEW_DECK, lead_in=True)
    assert search == LINEAR
    assert search.step_ns() == pytest.approx(STEP_NS)


@pytest.mark.parametrize("old, new", [
    ("let steps = 8\n", ""),
    ("let lo_ns = 10\n", "let lo_ns = 10\nlet lo_ns = 20\n"),
    ("let hi_ns = 1e6", "let hi_ns = 1meg"),
    ("let hi_ns = 1e6", "let hi_ns = 5"),
    ("let steps = 8", "let steps = 2.5"),
    (".param step_max=10n\n", ""),
    (".param step_max=10n", ".param step_max=ten"),
    ("let trial_ns = sqrt(lo_ns*hi_ns)\n", ""),
    ("let trial_ns = sqrt(lo_ns*hi_ns)\n", "let trial_ns = sqrt(lo_ns*hi_ns)\nlet mid = (lo_ns + hi_ns)/2\n"),
])
def test_garbled_deck_fails(old, new):
    with pytest.raises(hold_step.StudyError):
        hold_step.read_search(HOLD_DECK.replace(old, new))


@pytest.mark.parametrize("old, new", [
    (".param settle=3\n", ""),
    (".param settle=3", ".param settle=three"),
    (".param settle=3", ".param settle=2.5"),
    (".param settle=3", ".param settle=0"),
    (".param settle=3\n", ".param settle=3\n.param settle=2\n"),
])
def test_garbled_lead_in_fails(old, new):
    with pytest.raises(hold_step.StudyError):
        hold_step.read_search(SLEW_DECK.replace(old, new), lead_in=True)


@pytest.mark.parametrize("name", list(hold_step.BENCHES))
def test_committed_deck_is_read(name):
    bench = hold_step.BENCHES[name]
    search = hold_step.read_search(bench.deck.read_text(), bool(bench.lead_ins))
    assert search.scale == ("linear" if bench.lead_ins else "log")


@pytest.mark.parametrize("name", list(hold_step.BENCHES))
def test_committed_deck_uses_the_study_choice(name):
    bench = hold_step.BENCHES[name]
    sections = hold_step.sections_of((ROOT / "doc" / "hold_step_study.md").read_text())
    search = hold_step.read_search(bench.deck.read_text(), bool(bench.lead_ins))
    if bench.lead_ins:
        chosen = re.findall(r"^The chosen setting is step_max=(\S+) and settle=(\d+)\.$", sections[name], re.M)
        assert chosen == [(search.ceiling, str(search.lead_in))]
    else:
        chosen = re.findall(r"^The chosen ceiling is step_max=(\S+?)\.$", sections[name], re.M)
        assert chosen == [search.ceiling]


def test_deck_hash_leaves_out_the_settings_of_the_study():
    base = hold_step.deck_hash(SLEW_DECK)
    assert hold_step.deck_hash(SLEW_DECK.replace("step_max=20p", "step_max=1n")) == base
    assert hold_step.deck_hash(SLEW_DECK.replace("settle=3", "settle=1")) == base
    assert hold_step.deck_hash(SLEW_DECK.replace("let steps = 12", "let steps = 11")) != base


# results of signoff sim

def test_figure_is_read():
    text = "hold_tspc_div2_1 typ step_max=20n: phase_ns=1.1548e+05\nrow tspc_div2_1_hold, met\n"
    assert hold_step.parse_figure(text, HOLD, "typ", (("step_max", "20n"),)) == (1.1548e5, "")


def test_figure_of_two_settings_is_read_as_signoff_sorts_and_prints_them():
    text = "slew_tspc_div2_1 slow settle=2.0 step_max=1n: clk_slew_ns=5.1398\n"
    assert hold_step.parse_figure(text, SLEW, "slow", (("step_max", "1n"), ("settle", "2"))) == (5.1398, "")


def test_run_that_signoff_says_gave_no_figure_is_kept_with_its_reason():
    text = ("slew_tspc_div2_1 typ settle=3.0 step_max=1n: ngspice: doAnalyses: TRAN:  Timestep too small; "
            "time = 6.085e-07, timestep = 1.25e-21: trouble with node \"xdut.s3\", tran simulation(s) aborted; "
            "see build/run.log\n")
    value, reason = hold_step.parse_figure(text, SLEW, "typ", (("step_max", "1n"), ("settle", "3")))
    assert value is None
    assert reason.startswith("ngspice: doAnalyses: TRAN:  Timestep too small;") and "see" not in reason


@pytest.mark.parametrize("text", [
    "",
    "hold_tspc_div2_1 typ step_max=20n: \n",
    "hold_tspc_div2_1 typ step_max=20n: phase_ns=fast\n",
    "hold_tspc_div2_1 typ step_max=20n: phase_ns=nan\n",
    "hold_tspc_div2_1 typ step_max=20n: phase_ns=0\n",
    "hold_tspc_div2_1 typ step_max=20n: phase_ns=5\nhold_tspc_div2_1 typ step_max=20n: phase_ns=5\n",
    "hold_tspc_div2_1 slow step_max=20n: phase_ns=5\n",
    "hold_tspc_div2_1 typ step_max=2n: phase_ns=5\n",
    "hold_tspc_div2_1 typ step_max=20n settle=1: phase_ns=5\n",
    "hold_rzv_div2_1 typ step_max=20n: phase_ns=5\n",
    "hold_tspc_div2_1 typ step_max=20n: ratio=2, phase_ns\n",
    "hold_tspc_div2_1 typ step_max=20n: ratio=2\n",
])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(hold_step.StudyError):
        hold_step.parse_figure(text, HOLD, "typ", (("step_max", "20n"),))


def test_data_rows_of_every_trial_are_summed():
    log = "No. of Data Rows : 309\nphase_ns = 10\nNo. of Data Rows : 20380\n"
    assert hold_step.data_rows(log) == 20689


@pytest.mark.parametrize("log", ["", "No. of Data Rows : many\n", "Data Rows : 309\n"])
def test_log_without_data_rows_fails(log):
    with pytest.raises(hold_step.StudyError):
        hold_step.data_rows(log)


# agreement

@pytest.mark.parametrize("value, reference", [(100.0, 100.0 * RATIO), (100.0 * RATIO, 100.0)])
def test_one_log_step_apart_agrees_in_both_orders(value, reference):
    assert hold_step.agrees(value, reference, LOG)


@pytest.mark.parametrize("value, reference", [(100.0, 100.0 * RATIO * 1.001), (100.0 * RATIO * 1.001, 100.0)])
def test_just_past_one_log_step_disagrees_in_both_orders(value, reference):
    assert not hold_step.agrees(value, reference, LOG)


@pytest.mark.parametrize("value, reference", [(2.5, 2.5 + STEP_NS), (2.5 + STEP_NS, 2.5)])
def test_one_linear_step_apart_disagrees_in_both_orders_when_strict(value, reference):
    assert not hold_step.agrees(value, reference, LINEAR, strict=True)
    assert hold_step.agrees(value, reference, LINEAR)


def test_equal_figures_agree_when_strict():
    assert hold_step.agrees(2.5242675781, 2.5242675781, LINEAR, strict=True)


# choice

def phases(**columns):
    table = {}
    for ceiling, (typ, slow) in columns.items():
        table[("typ", (("step_max", ceiling.strip("_")),))] = typ
        table[("slow", (("step_max", ceiling.strip("_")),))] = slow
    return table


def hold_bench(*ceilings):
    return replace(HOLD, ceilings=ceilings, reference="1n")


def test_ceiling_below_the_largest_agreeing_is_chosen():
    table = phases(_1n=(100.0, 10.0), _10n=(100.0, 10.0 * RATIO), _100n=(100.0 / RATIO, 10.0))
    assert hold_step.choose(table, hold_bench("1n", "10n", "100n"), CORNERS, LOG) == ("10n", None)


@pytest.mark.parametrize("bad", ["typ", "slow"])
def test_a_disagreeing_corner_stops_the_choice(bad):
    table = phases(_1n=(100.0, 10.0), _10n=(100.0, 10.0), _100n=(100.0, 10.0), _1000n=(100.0, 10.0))
    table[(bad, (("step_max", "100n"),))] *= RATIO * RATIO
    assert hold_step.choose(table, hold_bench("1000n", "100n", "10n", "1n"), CORNERS, LOG) == ("1n", None)


def test_missing_run_fails_the_choice():
    table = phases(_1n=(100.0, 10.0), _10n=(100.0, 10.0))
    del table[("slow", (("step_max", "10n"),))]
    with pytest.raises(hold_step.StudyError):
        hold_step.choose(table, hold_bench("1n", "10n"), CORNERS, LOG)


def test_one_agreeing_ceiling_fails():
    table = phases(_1n=(100.0, 10.0), _10n=(200.0, 10.0))
    with pytest.raises(hold_step.StudyError):
        hold_step.choose(table, hold_bench("1n", "10n"), CORNERS, LOG)


def slews(rows):
    """{(ceiling, count): (typ, slow)} as the study's table."""
    table = {}
    for (ceiling, count), (typ, slow) in rows.items():
        point = (("step_max", ceiling), ("settle", str(count)))
        table[("typ", point)] = typ
        table[("slow", point)] = slow
    return table


SLEW_SMALL = replace(SLEW, ceilings=("20p", "50p", "100p", "200p"), lead_ins=(3, 2, 1))


def even_slews():
    return {(ceiling, count): (2.5, 5.1) for ceiling in SLEW_SMALL.ceilings for count in (3, 2, 1)}


def test_largest_admissible_ceiling_with_the_fewest_lead_ins_is_chosen():
    rows = even_slews()
    rows[("200p", 1)] = (2.5, 5.1 - STEP_NS)
    assert hold_step.choose(slews(rows), SLEW_SMALL, CORNERS, LINEAR) == ("100p", 2)


def test_a_disagreeing_larger_lead_in_count_bars_the_smaller_ones():
    rows = even_slews()
    rows[("200p", 3)] = (2.5 + STEP_NS, 5.1)
    assert hold_step.choose(slews(rows), SLEW_SMALL, CORNERS, LINEAR) == ("50p", 1)


def test_run_with_no_figure_agrees_with_nothing():
    rows = even_slews()
    rows[("100p", 3)] = (None, 5.1)
    assert hold_step.choose(slews(rows), SLEW_SMALL, CORNERS, LINEAR) == ("20p", 1)


def test_reference_with_no_figure_fails_the_choice():
    rows = even_slews()
    rows[("20p", 3)] = (2.5, None)
    with pytest.raises(hold_step.StudyError):
        hold_step.choose(slews(rows), SLEW_SMALL, CORNERS, LINEAR)


def test_slew_study_with_no_admissible_setting_keeps_the_reference():
    rows = even_slews()
    rows[("50p", 3)] = (2.5 + 2 * STEP_NS, 5.1)
    assert hold_step.choose(slews(rows), SLEW_SMALL, CORNERS, LINEAR) == ("20p", 3)


def test_missing_slew_run_fails_the_choice():
    table = slews(even_slews())
    del table[("typ", (("step_max", "50p"), ("settle", "1")))]
    with pytest.raises(hold_step.StudyError):
        hold_step.choose(table, SLEW_SMALL, CORNERS, LINEAR)


@pytest.mark.parametrize("ceiling", ["10", "1m", "n", "1.5x", "1.2.3n", ".n"])
def test_garbled_ceiling_fails(ceiling):
    with pytest.raises(hold_step.StudyError):
        hold_step.seconds_of(ceiling)


# the page

def test_page_keeps_the_sections_of_benches_not_run():
    old = hold_step.page({"hold_tspc_div2_1": "## hold_tspc_div2_1\n\nold tspc\n",
                          "slew_tspc_div2_1": "## slew_tspc_div2_1\n\nold slew\n"})
    sections = hold_step.sections_of(old + "## unknown_bench\n\ndropped\n")
    sections["hold_tspc_div2_1"] = "## hold_tspc_div2_1\n\nnew tspc\n"
    text = hold_step.page(sections)
    assert "new tspc" in text and "old slew" in text
    assert "old tspc" not in text and "dropped" not in text
    assert text.index("## hold_tspc_div2_1") < text.index("## slew_tspc_div2_1")


# whole studies with a stand-in for signoff

FAKE_SIGNOFF = """#!/usr/bin/env python3
import json, os, sys
from pathlib import Path
arguments = sys.argv[1:]
bench = arguments[2]
corner = arguments[arguments.index("--corner") + 1]
settings = [arguments[index + 1] for index, word in enumerate(arguments) if word == "--at"]
out = Path(arguments[arguments.index("--out") + 1])
folder = out / "spec" / bench / (corner + "_" + "_".join(settings).replace("=", "_"))
folder.mkdir(parents=True, exist_ok=True)
(folder / "run.log").write_text("No. of Data Rows : 100\\n")
(folder / "run.sp").write_text(".lib " + os.environ["FAKE_MODELS"] + " mos_tt\\n")
(folder / "cells.spice").write_text("* cells\\n")
with open(os.environ["FAKE_CALLS"], "a") as calls:
    calls.write(corner + "\\n")
key = corner + " " + " ".join(settings)
print(bench + " " + key + ": " + json.loads(Path(os.environ["FAKE_FIGURES"]).read_text())[key])
"""


def study_run(tmp_path, monkeypatch, figures, arguments=()):
    bin_folder = tmp_path / "bin"
    bin_folder.mkdir(exist_ok=True)
    fake = bin_folder / "signoff"
    fake.write_text(FAKE_SIGNOFF)
    fake.chmod(0o755)
    (tmp_path / "cornerMOSlv.lib").write_text("* models\n")
    (tmp_path / "figures.json").write_text(json.dumps(figures))
    monkeypatch.setenv("PATH", f"{bin_folder}:{os.environ['PATH']}")
    monkeypatch.setenv("FAKE_MODELS", str(tmp_path / "cornerMOSlv.lib"))
    monkeypatch.setenv("FAKE_FIGURES", str(tmp_path / "figures.json"))
    monkeypatch.setenv("FAKE_CALLS", str(tmp_path / "calls"))
    monkeypatch.setattr(hold_step, "BUILD", tmp_path / "build")
    monkeypatch.setattr(hold_step, "REPORT", tmp_path / "study.md")
    bench = replace(hold_step.BENCHES["hold_rzv_div2_1"], ceilings=("1n", "10n", "100n"))
    monkeypatch.setattr(hold_step, "BENCHES", {bench.name: bench})
    return hold_step.main([bench.name, *arguments])


def rzv_figures():
    corners = [corner.name for corner in hold_step.corners()]
    return {f"{corner} step_max={ceiling}": "phase_ns=956024" for corner in corners for ceiling in ("1n", "10n", "100n")}


def calls(tmp_path):
    path = tmp_path / "calls"
    return len(path.read_text().splitlines()) if path.exists() else 0


def test_study_writes_its_page(tmp_path, monkeypatch):
    assert study_run(tmp_path, monkeypatch, rzv_figures()) == 0
    text = (tmp_path / "study.md").read_text()
    assert "The chosen ceiling is step_max=10n." in text
    assert hold_step.deck_hash(hold_step.BENCHES["hold_rzv_div2_1"].deck.read_text()) in text
    assert "commit" not in text
    assert calls(tmp_path) == 6


def test_study_reuses_the_runs_of_an_earlier_call_only_when_asked(tmp_path, monkeypatch):
    assert study_run(tmp_path, monkeypatch, rzv_figures()) == 0
    assert study_run(tmp_path, monkeypatch, rzv_figures(), ["--reuse"]) == 0
    assert calls(tmp_path) == 6
    assert study_run(tmp_path, monkeypatch, rzv_figures()) == 0
    assert calls(tmp_path) == 12


@pytest.mark.parametrize("printed", ["phase_ns=", "phase_ns=long", "ratio=2", "phase_ns=-5"])
def test_study_with_a_missing_or_garbled_result_writes_no_page(tmp_path, monkeypatch, printed):
    figures = rzv_figures()
    figures["slow_1p08V_125C step_max=10n"] = printed
    assert study_run(tmp_path, monkeypatch, figures) == 1
    assert not (tmp_path / "study.md").exists()


def test_study_whose_reference_gave_no_figure_writes_no_page(tmp_path, monkeypatch):
    figures = rzv_figures()
    figures["typ_1p20V_25C step_max=1n"] = "ngspice: had not finished after 480 minutes; see run.log"
    assert study_run(tmp_path, monkeypatch, figures) == 1
    assert not (tmp_path / "study.md").exists()
