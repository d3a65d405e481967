import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from cases.connectivity_cases import NAME, SCHEMATIC_TWO_STAGES, row_cell, write_schematic
from cases.dynamic_cases import draw, intent, pseudo_nmos, schematic, tg_latch, tristate_inverter
from metalgridcheck.cli import main
from metalgridcheck.connectivity import ConnectivityDeck, read_intent
from metalgridcheck.pex import KPEX
from metalgridcheck.report import DeckInputError

REPOSITORY = Path(__file__).resolve().parent.parent
INTENT = REPOSITORY / "cells" / "intent.toml"
GENERATORS = {"tspc_div2_1": "tspc", "tspc_dff_1": "tspc", "rzv_div2_1": "razavi"}
CLOCK_PAIR = [("CLK", "CLKB")]
KPEX_DONE = REPOSITORY / "build" / "kpex" / ".klayout-pex-0.6.12"
LATCH_PINS = {"D": "I", "CLK": "I", "CLKB": "I", "Q": "O", "VDD": "B", "VSS": "B"}


@pytest.fixture(scope="module")
def deck(kit):
    return ConnectivityDeck(kit, capacitance=False)


@pytest.fixture(scope="module")
def layouts(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dividers")
    paths = {}
    for cell, generator in GENERATORS.items():
        paths[cell] = folder / f"{cell}.gds"
        result = subprocess.run([sys.executable, "-m", f"cells.layout.{generator}", cell, str(paths[cell])],
                                cwd=REPOSITORY, capture_output=True, text=True)
        assert result.returncode == 0, f"{generator} {cell} stopped with {result.returncode}:\n{result.stderr}"
    return paths


@pytest.fixture(scope="module")
def kpex():
    if not KPEX_DONE.is_file():
        target = str(KPEX_DONE.relative_to(REPOSITORY))
        result = subprocess.run(["make", target], cwd=REPOSITORY, capture_output=True, text=True)
        assert result.returncode == 0, f"make {target} stopped with {result.returncode}:\n{result.stderr}"
    assert KPEX.is_file(), f"{KPEX} is not there after make {KPEX_DONE.relative_to(REPOSITORY)}"
    return KPEX


def stated(cell):
    return tomllib.loads(INTENT.read_text())[cell]


def run(layouts, cell, out, intent_path=INTENT, capacitance=False):
    """Exit code and JSON summary of the deck on one divider through the command line."""
    code = main(["connectivity", str(layouts[cell]), "--schematic", str(REPOSITORY / "cells" / f"{cell}.cdl"),
                 "--intent", str(intent_path), "--out", str(out), *([] if capacitance else ["--no-capacitance"])])
    return code, json.loads((out / f"{cell}.json").read_text())


def judged(summary):
    return [finding for finding in summary["findings"] if finding["judged"]]


def notes(summary, rule="dynamic_node"):
    return [finding["message"] for finding in summary["findings"] if finding["rule"] == rule and not finding["judged"]]


# TSPC cells

@pytest.mark.parametrize("cell", ["tspc_div2_1", "tspc_dff_1"])
def test_tspc_cell_passes_with_its_stated_dynamic_nets(layouts, kpex, tmp_path, capsys, cell):
    code, summary = run(layouts, cell, tmp_path, capacitance=True)

    measured = summary["measured"]
    assert sorted(measured["dynamic"]) == ["n1", "n2", "n3"]
    assert measured["ratioed"] == {}
    assert measured["stack"] == ["s1", "s2"]
    assert measured["switch_states"] > 0
    assert judged(summary) == []
    assert code == 0
    held = [message for message in notes(summary) if "holds its level as charge" in message]
    assert [message.split()[1] for message in held] == ["n1", "n2", "n3"]

    # each node's line carries its capacitance from klayout-pex, as measured and as printed
    assert "capacitance_note" not in measured
    femtofarads = measured["capacitance_fF"]
    assert sorted(femtofarads) == ["n1", "n2", "n3"]
    printed = capsys.readouterr().out.splitlines()
    for net in ("n1", "n2", "n3"):
        assert femtofarads[net] > 0
        line, = [line for line in printed
                 if line.startswith(f"{cell} note dynamic_node: net {net} holds its level as charge")]
        assert line.endswith("fF from klayout-pex")
        value = re.search(r"\(stated\), (\d+\.\d{3}) fF from klayout-pex$", line)
        assert value, line
        assert float(value.group(1)) == pytest.approx(femtofarads[net], abs=0.0006)


def test_dynamic_nodes_without_an_intent_are_notes(deck, layouts):
    cell = "tspc_div2_1"
    report = deck.check_file(layouts[cell], None, REPOSITORY / "cells" / f"{cell}.cdl")

    assert report.failed == []
    assert report.exit_code == 0
    held = [note.message for note in report.notes if "holds its level as charge" in note.message]
    assert [message.split()[1] for message in held] == ["n1", "n2", "n3"]
    assert not any("(stated)" in message for message in held)


@pytest.mark.parametrize("change, net, text", [
    pytest.param("leave out", "n2", "net n2 holds its level as charge at CLK=1, and the intent does not state it",
                 id="n2 left out"),
    pytest.param("add", "Q", "the intent states Q as dynamic, and the deck finds it driven", id="Q added"),
])
def test_divider_intent_that_differs_from_the_cell_fails(layouts, tmp_path, change, net, text):
    cell = "tspc_div2_1"
    own = stated(cell)
    dynamic = [name for name in own["dynamic"] if name != net] if change == "leave out" else own["dynamic"] + [net]
    assert dynamic != own["dynamic"]
    copy = tmp_path / "intent.toml"
    copy.write_text(intent(cell, dynamic, own.get("pairs", ()), own["clocks"]))

    code, summary = run(layouts, cell, tmp_path / "out", copy)

    finding, = judged(summary)
    assert finding["rule"] == "dynamic_node"
    assert text in finding["message"]
    assert finding["boxes_um"]
    assert code == 1


# Razavi divider

def test_razavi_latches_are_dynamic_at_one_phase_and_ratioed_at_the_other(layouts, tmp_path):
    code, summary = run(layouts, "rzv_div2_1", tmp_path)

    measured = summary["measured"]
    master, slave = "CK=1 CKB=0", "CK=0 CKB=1"
    assert measured["dynamic"] == {"Q": [slave], "QB": [slave], "x1": [master], "y1": [master]}

    # a pull-down of W 0.42 or 0.84 um beats the pull-up of W 0.3 um, so each ratioed output is low
    assert measured["ratioed"] == {"Q": [f"{master} (low)"], "QB": [f"{master} (low)"],
                                   "x1": [f"{slave} (low)"], "y1": [f"{slave} (low)"]}
    ratioed = [message for message in notes(summary) if "(ratioed)" in message]
    assert ratioed == [f"net {net} is joined to both rails and takes the level of the stronger side by W over L "
                       f"(ratioed) at {vector} (low)"
                       for net, vector in (("Q", master), ("QB", master), ("x1", slave), ("y1", slave))]
    assert judged(summary) == []
    assert code == 0


# drawn cells

def check_drawn(deck, kit, folder, circuit, stated_text, directions=None):
    gds = draw(kit, circuit).write(folder / f"{circuit.name}.gds")
    cdl = write_schematic(folder / f"{circuit.name}.cdl", schematic(circuit, directions))
    toml = folder / "intent.toml"
    toml.write_text(stated_text)
    report = deck.check_file(gds, None, cdl, toml)
    assert not [note for note in report.notes if note.rule == "schematic"], "the drawing does not match its schematic"
    return report


def test_static_latch_passes(deck, kit, tmp_path):
    circuit = tg_latch()
    report = check_drawn(deck, kit, tmp_path, circuit, intent(circuit.name, (), CLOCK_PAIR, ("CLK", "CLKB")))

    assert report.measured["dynamic"] == {}
    assert report.measured["ratioed"] == {}
    assert report.findings == []
    assert report.exit_code == 0


def test_latch_without_its_feedback_gate_fails_on_the_storage_node(deck, kit, tmp_path):
    circuit = tg_latch(keeper=False)
    report = check_drawn(deck, kit, tmp_path, circuit, intent(circuit.name, (), CLOCK_PAIR, ("CLK", "CLKB")))

    assert report.measured["dynamic"] == {"store": ["CLK=0 CLKB=1 D=0", "CLK=0 CLKB=1 D=1"]}
    finding, = report.failed
    assert finding.rule == "dynamic_node"
    assert finding.message.startswith("net store holds its level as charge at CLK=0")
    assert report.exit_code == 1


@pytest.mark.xfail(strict=True, reason="the deck takes as inputs only the ports that reach no source or drain, "
                                       "so D, which reaches the input transmission gate, is judged as a net of "
                                       "the cell and found dynamic, and so is the storage node behind it at CLK=1")
def test_latch_with_its_input_straight_into_the_transmission_gate_passes(deck, kit, tmp_path):
    circuit = tg_latch(buffered=False)
    report = check_drawn(deck, kit, tmp_path, circuit, intent(circuit.name, (), CLOCK_PAIR, ("CLK", "CLKB")))

    assert report.measured["dynamic"] == {}
    assert report.exit_code == 0


def test_latch_with_its_input_straight_into_the_transmission_gate_and_pin_directions_passes(deck, kit, tmp_path):
    circuit = tg_latch(buffered=False)
    report = check_drawn(deck, kit, tmp_path, circuit, intent(circuit.name, (), CLOCK_PAIR, ("CLK", "CLKB")),
                         LATCH_PINS)

    assert report.measured["dynamic"] == {}
    assert report.measured["ratioed"] == {}
    assert report.findings == []
    assert report.exit_code == 0


@pytest.mark.parametrize("pull_up, pull_down, side", [
    pytest.param(1000, 500, "high", id="pull-up wider"),
    pytest.param(500, 1000, "low", id="pull-down wider"),
    pytest.param(500, 500, "undecided", id="equal"),
])
def test_ratioed_net_is_a_note_with_its_level(deck, kit, tmp_path, pull_up, pull_down, side):
    circuit = pseudo_nmos(pull_up=pull_up, pull_down=pull_down)
    report = check_drawn(deck, kit, tmp_path, circuit, intent(circuit.name))

    assert report.measured["dynamic"] == {}
    assert report.measured["ratioed"] == {"Y": [f"A=1 ({side})"]}
    assert [(note.rule, note.message) for note in report.notes] == [
        ("dynamic_node", "net Y is joined to both rails and takes the level of the stronger side by W over L "
                         f"(ratioed) at A=1 ({side})")]
    assert report.failed == []
    assert report.exit_code == 0


def test_tristate_output_with_an_empty_intent_fails(deck, kit, tmp_path):
    circuit = tristate_inverter()
    report = check_drawn(deck, kit, tmp_path, circuit, intent(circuit.name))

    assert sorted(report.measured["dynamic"]) == ["Y"]
    assert "A=0 EN=0 ENB=1" in report.measured["dynamic"]["Y"]
    assert report.measured["stack"] == ["down", "up"]
    finding, = report.failed
    assert finding.rule == "dynamic_node"
    assert finding.message.startswith("net Y holds its level as charge")
    assert report.exit_code == 1


# intent that stops the deck

BAD_INTENTS = [
    pytest.param("missing file", None, id="missing file"),
    pytest.param("binary file", bytes(range(128, 256)) * 4, id="binary file"),
    pytest.param("garbled TOML", f"[{NAME}]\ndynamic = [\"mid\"\n", id="garbled TOML"),
    pytest.param("other cell", "[other_cell]\ndynamic = []\n", id="other cell"),
    pytest.param("unknown key", f"[{NAME}]\ndynamic = []\nstatic = [\"mid\"]\n", id="unknown key"),
    pytest.param("no dynamic", f"[{NAME}]\nclocks = [\"A\"]\n", id="no dynamic"),
    pytest.param("dynamic not a list", f"[{NAME}]\ndynamic = \"mid\"\n", id="dynamic not a list"),
    pytest.param("dynamic not names", f"[{NAME}]\ndynamic = [1]\n", id="dynamic not names"),
    pytest.param("pairs of one", f"[{NAME}]\npairs = [[\"A\"]]\ndynamic = []\n", id="pair of one name"),
    pytest.param("pairs of three", f"[{NAME}]\npairs = [[\"A\", \"B\", \"C\"]]\ndynamic = []\n",
                 id="pair of three names"),
    pytest.param("pairs a string", f"[{NAME}]\npairs = \"A B\"\ndynamic = []\n", id="pairs a string"),
    pytest.param("pairs of numbers", f"[{NAME}]\npairs = [[1, 2]]\ndynamic = []\n", id="pair of numbers"),
]


def write_intent(folder, content):
    path = folder / "intent.toml"
    if isinstance(content, bytes):
        path.write_bytes(content)
    elif content is not None:
        path.write_text(content)
    return path


@pytest.mark.parametrize("case, content", BAD_INTENTS)
def test_unusable_intent_raises(tmp_path, case, content):
    path = write_intent(tmp_path, content)
    with pytest.raises(DeckInputError, match=re.escape(str(path))):
        read_intent(path, NAME)


@pytest.mark.parametrize("case, content", BAD_INTENTS)
def test_unusable_intent_stops_the_deck_with_exit_code_2(kit, tmp_path, capsys, case, content):
    gds = row_cell(kit, stages=2).write(tmp_path / "two.gds")
    cdl = write_schematic(tmp_path / "two.cdl", SCHEMATIC_TWO_STAGES)
    path = write_intent(tmp_path, content)
    out = tmp_path / "out"

    code = main(["connectivity", str(gds), "--schematic", str(cdl), "--intent", str(path), "--out", str(out)])

    error = capsys.readouterr().err
    assert code == 2, error
    assert error.startswith("metalgridcheck: ") and str(path) in error
    assert not out.exists()


def test_intent_without_a_schematic_stops_the_deck_with_exit_code_2(kit, tmp_path, capsys):
    gds = row_cell(kit, stages=2).write(tmp_path / "two.gds")
    path = write_intent(tmp_path, intent(NAME))
    out = tmp_path / "out"

    code = main(["connectivity", str(gds), "--intent", str(path), "--out", str(out)])

    assert code == 2
    assert "needs --schematic" in capsys.readouterr().err
    assert not out.exists()


@pytest.mark.parametrize("clocks, pairs, absent", [
    pytest.param(["CLK"], [], "CLK", id="clock CLK"),
    pytest.param([], [("A", "AB")], "AB", id="pair A, AB"),
    pytest.param([], [("AB", "A")], "AB", id="pair AB, A"),
    pytest.param(["A"], [], None, id="clock A"),
])
def test_clock_or_pair_that_is_not_a_port_stops_the_deck_with_exit_code_2(kit, tmp_path, capsys, clocks, pairs,
                                                                          absent):
    gds = row_cell(kit, stages=2).write(tmp_path / "two.gds")
    cdl = write_schematic(tmp_path / "two.cdl", SCHEMATIC_TWO_STAGES)
    path = write_intent(tmp_path, intent(NAME, (), pairs, clocks))
    out = tmp_path / "out"

    code = main(["connectivity", str(gds), "--schematic", str(cdl), "--intent", str(path), "--out", str(out)])

    error = capsys.readouterr().err
    if absent is None:
        assert code == 0, error
        return
    assert code == 2, error
    assert f"names {absent} of {NAME} as a clock or pair, and the layout has no such port" in error
    assert not out.exists()


def test_usable_intent_for_the_same_cell_passes(kit, tmp_path):
    gds = row_cell(kit, stages=2).write(tmp_path / "two.gds")
    cdl = write_schematic(tmp_path / "two.cdl", SCHEMATIC_TWO_STAGES)
    path = write_intent(tmp_path, intent(NAME))

    assert main(["connectivity", str(gds), "--schematic", str(cdl), "--intent", str(path),
                 "--out", str(tmp_path / "out")]) == 0


# capacitance of the dynamic nodes

@pytest.mark.parametrize("options, code", [
    pytest.param(["--schematic", str(REPOSITORY / "cells" / "tspc_div2_1.cdl")], 0, id="with a schematic"),
    pytest.param([], 2, id="without a schematic"),
    pytest.param(["--no-capacitance"], 0, id="without a schematic, capacitance off"),
])
def test_dynamic_nodes_need_a_schematic_for_their_capacitance(layouts, kpex, tmp_path, capsys, options, code):
    cell = "tspc_div2_1"
    out = tmp_path / "out"

    assert main(["connectivity", str(layouts[cell]), "--out", str(out), *options]) == code

    error = capsys.readouterr().err
    if code == 2:
        assert f"{cell} has dynamic nodes, and their capacitance from klayout-pex needs --schematic" in error
        # the rules that ran are still written, with the reason of the stop
        summary = json.loads((out / f"{cell}.json").read_text())
        assert summary["exit_code"] == 2 and "needs --schematic" in summary["stopped"]
        return
    summary = json.loads((out / f"{cell}.json").read_text())
    measured = summary["measured"]
    assert len(measured["dynamic"]) == 3
    assert judged(summary) == []
    if "--no-capacitance" in options:
        assert measured["capacitance_note"] == "not measured (capacitance turned off)"
        assert "capacitance_fF" not in measured
    else:
        assert sorted(measured["capacitance_fF"]) == ["n1", "n2", "n3"]
