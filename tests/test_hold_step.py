import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "study"))
import hold_step  # noqa: E402

DECK = """hold bench
.param step_max=10n
.tran 1p {tstop} 0 {step_max}
.control
let lo_ns = 10
let hi_ns = 1e6
let steps = 8
.endc
"""
RATIO = 1e5 ** (1 / 256)
CORNERS = ("typ", "slow")


def test_deck_search_is_read():
    search = hold_step.read_search(DECK)
    assert search == hold_step.Search(10.0, 1e6, 8, "10n")
    assert search.step_ratio() == pytest.approx(1.0460, abs=1e-4)


@pytest.mark.parametrize("old, new", [
    ("let steps = 8\n", ""),
    ("let lo_ns = 10\n", "let lo_ns = 10\nlet lo_ns = 20\n"),
    ("let hi_ns = 1e6", "let hi_ns = 1meg"),
    ("let hi_ns = 1e6", "let hi_ns = 5"),
    ("let steps = 8", "let steps = 2.5"),
    (".param step_max=10n\n", ""),
    (".param step_max=10n", ".param step_max=ten"),
])
def test_garbled_deck_fails(old, new):
    with pytest.raises(hold_step.StudyError):
        hold_step.read_search(DECK.replace(old, new))


def test_committed_deck_is_read():
    search = hold_step.read_search((ROOT / "benches" / "hold_tspc_div2_1.sp").read_text())
    assert (search.low_ns, search.high_ns, search.steps) == (10.0, 1e6, 8)


def test_committed_deck_uses_the_study_choice():
    text = (ROOT / "doc" / "hold_step_study.md").read_text()
    chosen = re.findall(r"The chosen ceiling is step_max=(\S+?)\.", text)
    assert len(chosen) == 1
    assert hold_step.read_search((ROOT / "benches" / "hold_tspc_div2_1.sp").read_text()).ceiling == chosen[0]


def test_phase_is_read():
    text = "hold_tspc_div2_1 typ step_max=20n: phase_ns=1.1548e+05\nrow tspc_div2_1_hold, met\n"
    assert hold_step.parse_phase(text, "typ", "20n") == 1.1548e5


@pytest.mark.parametrize("text", [
    "",
    "hold_tspc_div2_1 typ step_max=20n: \n",
    "hold_tspc_div2_1 typ step_max=20n: phase_ns=fast\n",
    "hold_tspc_div2_1 typ step_max=20n: phase_ns=nan\n",
    "hold_tspc_div2_1 typ step_max=20n: phase_ns=0\n",
    "hold_tspc_div2_1 typ step_max=20n: phase_ns=5\nhold_tspc_div2_1 typ step_max=20n: phase_ns=5\n",
    "hold_tspc_div2_1 slow step_max=20n: phase_ns=5\n",
])
def test_missing_or_garbled_phase_fails(text):
    with pytest.raises(hold_step.StudyError):
        hold_step.parse_phase(text, "typ", "20n")


@pytest.mark.parametrize("value, reference", [(100.0, 100.0 * RATIO), (100.0 * RATIO, 100.0)])
def test_one_step_apart_agrees_in_both_orders(value, reference):
    assert hold_step.agrees(value, reference, RATIO)


@pytest.mark.parametrize("value, reference", [(100.0, 100.0 * RATIO * 1.001), (100.0 * RATIO * 1.001, 100.0)])
def test_just_past_one_step_disagrees_in_both_orders(value, reference):
    assert not hold_step.agrees(value, reference, RATIO)


def phases(**columns):
    table = {}
    for ceiling, (typ, slow) in columns.items():
        table[("typ", ceiling.replace("_", ""))] = typ
        table[("slow", ceiling.replace("_", ""))] = slow
    return table


def test_ceiling_below_the_largest_agreeing_is_chosen():
    table = phases(_1n=(100.0, 10.0), _10n=(100.0, 10.0 * RATIO), _100n=(100.0 / RATIO, 10.0))
    assert hold_step.choose(table, ("1n", "10n", "100n"), CORNERS, RATIO) == "10n"


@pytest.mark.parametrize("bad", ["typ", "slow"])
def test_a_disagreeing_corner_stops_the_choice(bad):
    table = phases(_1n=(100.0, 10.0), _10n=(100.0, 10.0), _100n=(100.0, 10.0), _1000n=(100.0, 10.0))
    table[(bad, "100n")] *= RATIO * RATIO
    assert hold_step.choose(table, ("1000n", "100n", "10n", "1n"), CORNERS, RATIO) == "1n"


def test_missing_run_fails_the_choice():
    table = phases(_1n=(100.0, 10.0), _10n=(100.0, 10.0))
    del table[("slow", "10n")]
    with pytest.raises(hold_step.StudyError):
        hold_step.choose(table, ("1n", "10n"), CORNERS, RATIO)


def test_one_agreeing_ceiling_fails():
    table = phases(_1n=(100.0, 10.0), _10n=(200.0, 10.0))
    with pytest.raises(hold_step.StudyError):
        hold_step.choose(table, ("1n", "10n"), CORNERS, RATIO)


@pytest.mark.parametrize("ceiling", ["10", "1m", "n", "1.5x", "1.2.3n", ".n"])
def test_garbled_ceiling_fails(ceiling):
    with pytest.raises(hold_step.StudyError):
        hold_step.seconds_of(ceiling)
