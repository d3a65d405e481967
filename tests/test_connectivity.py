import json
import re
import shutil
import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb
import pytest

from cases.connectivity_cases import (
    ARM,
    NAME,
    SCHEMATIC_TWO_STAGES,
    TAP_BOTTOM,
    l_shaped,
    row_cell,
    straight_well,
    write_schematic,
)
from cases.spice_netlist import read_flat, spice_value
from metalgridcheck.cli import main
from metalgridcheck.connectivity import ConnectivityDeck
from metalgridcheck.report import DeckInputError

REPOSITORY = Path(__file__).resolve().parent.parent
STEP = 5
DIVIDER = "tspc_div2_1"
EXTRACTED = (DIVIDER, "sg13g2_dfrbp_1")


def nm(value):
    return int(round(value * 1000))


@pytest.fixture(scope="module")
def deck(kit):
    return ConnectivityDeck(kit, capacitance=False)


@pytest.fixture(scope="module")
def reach(kit):
    return {"pmos": nm(kit.rules["LU_a"]), "nmos": nm(kit.rules["LU_b"])}


@pytest.fixture
def check(deck, tmp_path):
    def run(sketch, schematic=None, cell=None):
        return deck.check_file(sketch.write(tmp_path / "case.gds"), cell, schematic)
    return run


def failed(report):
    return sorted({finding.rule for finding in report.failed})


def messages(report, rule):
    return [finding.message for finding in report.failed if finding.rule == rule]


def of_rule(report, rule):
    """Findings and notes of one rule."""
    return [finding for finding in report.findings if finding.rule == rule]


def command(*arguments):
    result = subprocess.run(list(arguments), cwd=REPOSITORY, capture_output=True, text=True)
    assert result.returncode == 0, \
        f"{' '.join(arguments)} stopped with {result.returncode}:\n{result.stdout}{result.stderr}"
    return result


# clean cell

def test_inverter_with_both_taps_is_clean(kit, tmp_path, capsys):
    gds = row_cell(kit).write(tmp_path / "inverter.gds")

    assert main(["connectivity", str(gds), "--out", str(tmp_path / "out")]) == 0
    assert f"connectivity {NAME}: clean" in capsys.readouterr().out
    summary = json.loads((tmp_path / "out" / f"{NAME}.json").read_text())
    assert summary["findings"] == []
    nets = summary["measured"]["nets"]
    assert set(nets) == {"A", "Y", "VDD", "VSS"}
    assert (nets["A"]["gates"], nets["Y"]["sources_drains"]) == (2, 2)
    assert (nets["VDD"]["ntaps"], nets["VSS"]["ptaps"]) == (1, 1)


# tap reach

def test_latch_up_distances_are_the_ones_the_cases_state(reach):
    assert reach == {"pmos": 20000, "nmos": 20000}


# Each row gives the tap distances in nm past the limit; None draws no tap on that side. The device
# Activ is (0, 0; 900, 500). A left tap's right edge lies at 900 - (20000 + left), so its farthest
# diffusion point is x 900; a right tap's left edge lies at 20000 + right, its farthest point x 0.
STRAIGHT = [
    pytest.param(0, None, True, id="left tap at 20000"),
    pytest.param(STEP, None, False, id="left tap at 20005"),
    pytest.param(None, 0, True, id="right tap at 20000"),
    pytest.param(None, STEP, False, id="right tap at 20005"),
    pytest.param(0, 10000, True, id="left at 20000, right at 30000"),
    pytest.param(10000, 0, True, id="left at 30000, right at 20000"),
    pytest.param(STEP, 10000, False, id="left at 20005, right at 30000"),
    pytest.param(10000, STEP, False, id="left at 30000, right at 20005"),
]


@pytest.mark.parametrize("kind", ["pmos", "nmos"])
@pytest.mark.parametrize("left, right, passes", STRAIGHT)
def test_tap_reach_along_a_straight_well(check, kit, reach, kind, left, right, passes):
    distance = reach[kind]
    report = check(straight_well(kit, kind,
                                 None if left is None else distance + left,
                                 None if right is None else distance + right))

    if passes:
        assert report.failed == []
        assert of_rule(report, "tap_reach") == []
        assert report.exit_code == 0
        return
    assert failed(report) == ["tap_reach"]
    assert report.exit_code == 1
    finding, = report.failed
    assert f"lies more than {distance / 1000:g} um" in finding.message
    box, = finding.boxes
    assert (box.width(), box.height()) == (STEP, 500)
    assert box.left == (900 - STEP if left == STEP else 0)


@pytest.mark.parametrize("kind", ["pmos", "nmos"])
@pytest.mark.parametrize("extra, passes", [(0, True), (STEP, False)], ids=["at the limit", "5 nm further"])
def test_tap_reach_around_an_inner_corner(check, kit, reach, kind, extra, passes):
    # path inside the L: 11000 nm from the tap's lower edge to the corner (3000, 3000), then far - 3000;
    # far is 12000 nm at the limit
    to_corner = TAP_BOTTOM - ARM
    far = ARM + reach[kind] - to_corner + extra
    assert to_corner % 100 == 0

    # straight distance from the tap's corner (2000, 14000) to the device's (far, 1500)
    assert max(far - 2000, TAP_BOTTOM - 1500) < reach[kind]

    report = check(l_shaped(kit, kind, far))

    if passes:
        assert report.failed == []
        assert of_rule(report, "tap_reach") == []
        return
    assert failed(report) == ["tap_reach"]
    finding, = report.failed
    box, = finding.boxes
    assert (box.left, box.right) == (far - STEP, far)


@pytest.mark.parametrize("kind, text", [("pmos", "holds PMOS diffusion and no ntap on VDD"),
                                        ("nmos", "holds NMOS diffusion and no ptap on VSS")])
def test_a_well_with_a_device_and_no_tap_fails(check, kit, kind, text):
    report = check(straight_well(kit, kind))
    assert failed(report) == ["tap_reach"]
    assert text in messages(report, "tap_reach")[0]


@pytest.mark.parametrize("kind, text", [("pmos", "no ntap on VDD"), ("nmos", "no ptap on VSS")])
def test_a_tap_on_a_signal_net_does_not_count(check, kit, kind, text):
    # the tap's edge 5000 nm from the device, tied to its own labelled net B
    report = check(straight_well(kit, kind, 5000, tap_net="B"))
    assert failed(report) == ["tap_reach"]
    assert text in messages(report, "tap_reach")[0]


# undriven gates

def test_two_chained_stages_pass(check, kit):
    report = check(row_cell(kit, stages=2))
    assert report.findings == []


def test_second_stage_cut_from_the_first_fails(check, kit):
    report = check(row_cell(kit, stages=2, cut_link=True))
    assert failed(report) == ["undriven_gate"]
    message, = messages(report, "undriven_gate")
    assert "reaches 2 MOS gates and no source, drain or port" in message


# single-terminal nets and ports

def test_drain_stub_cut_from_the_output_fails(check, kit):
    report = check(row_cell(kit, cut_drain=True))
    assert failed(report) == ["single_terminal"]
    message, = messages(report, "single_terminal")
    assert "reaches one device terminal, tap or diode and no port" in message


def test_signal_port_that_reaches_nothing_fails(check, kit):
    report = check(row_cell(kit, floating=("B",)))
    assert failed(report) == ["single_terminal"]
    assert messages(report, "single_terminal") == ["port B reaches no device terminal, tap or diode"]


@pytest.mark.parametrize("supply", ["VDD", "VSS"])
def test_supply_label_that_reaches_nothing_is_not_judged(check, kit, supply):
    report = check(row_cell(kit, floating=(supply,)))
    assert report.findings == []


def test_kit_fill_cell_is_clean(deck, kit):
    report = deck.check_file(kit.gds_path, "sg13g2_fill_1")
    assert report.findings == []
    assert report.exit_code == 0
    nets = report.measured["nets"]
    assert (nets["VDD"]["ntaps"], nets["VSS"]["ptaps"]) == (1, 1)
    assert nets["VDD"]["port"] and nets["VSS"]["port"]


# naming by the schematic

@pytest.fixture(scope="module")
def divider_gds(tmp_path_factory):
    path = tmp_path_factory.mktemp("divider") / f"{DIVIDER}.gds"
    command(sys.executable, "-m", "cells.layout.tspc", DIVIDER, str(path))
    return path


def measured_nets(gds, out, *arguments):
    assert main(["connectivity", str(gds), "--out", str(out), "--no-capacitance", *arguments]) == 0
    return json.loads((out / f"{DIVIDER}.json").read_text())["measured"]["nets"]


def test_internal_nets_take_the_schematic_names(divider_gds, tmp_path):
    schematic = REPOSITORY / "cells" / f"{DIVIDER}.cdl"
    assert not {"n1", "n2", "n3"} & set(measured_nets(divider_gds, tmp_path / "bare"))
    assert {"n1", "n2", "n3"} <= set(measured_nets(divider_gds, tmp_path / "named", "--schematic", str(schematic)))


def test_renamed_schematic_net_renames_the_layout_net(divider_gds, tmp_path):
    text = (REPOSITORY / "cells" / f"{DIVIDER}.cdl").read_text()
    schematic = write_schematic(tmp_path / "renamed.cdl", re.sub(r"\bn2\b", "hold2", text))
    nets = measured_nets(divider_gds, tmp_path / "out", "--schematic", str(schematic))
    assert {"n1", "hold2", "n3"} <= set(nets)
    assert "n2" not in nets
    assert nets["hold2"]["gates"] == 2


def test_matching_schematic_names_the_link_between_stages(check, kit, tmp_path):
    schematic = write_schematic(tmp_path / "two.cdl", SCHEMATIC_TWO_STAGES)
    report = check(row_cell(kit, stages=2), schematic)
    assert report.findings == []
    assert set(report.measured["nets"]) == {"A", "mid", "Y", "VDD", "VSS"}


def test_schematic_that_does_not_match_is_a_note_and_the_rules_still_judge(check, kit, tmp_path):
    schematic = write_schematic(tmp_path / "two.cdl", SCHEMATIC_TWO_STAGES)
    report = check(row_cell(kit, stages=2, cut_link=True), schematic)
    note, = of_rule(report, "schematic")
    assert not note.judged
    assert "does not match" in note.message
    assert failed(report) == ["undriven_gate"]
    assert report.exit_code == 1


def test_divider_schematic_with_a_moved_gate_is_a_note(deck, divider_gds, tmp_path):
    text = (REPOSITORY / "cells" / f"{DIVIDER}.cdl").read_text()
    moved = text.replace("MN6 Q n3 VSS", "MN6 Q n2 VSS")
    assert moved != text
    report = deck.check_file(divider_gds, None, write_schematic(tmp_path / "moved.cdl", moved))
    note, = of_rule(report, "schematic")
    assert not note.judged
    assert "does not match" in note.message
    assert report.failed == []
    assert report.exit_code == 0


# inputs that stop the deck

def bad_input(case, kit, folder):
    """The command-line arguments of one unusable input, and a text that the message must hold."""
    good = row_cell(kit).write(folder / "good.gds")
    if case == "missing GDS":
        return [str(folder / "absent.gds")], str(folder / "absent.gds")
    if case == "zero-byte GDS":
        (folder / "empty.gds").write_bytes(b"")
        return [str(folder / "empty.gds")], str(folder / "empty.gds")
    if case == "garbled stream":
        stream = good.read_bytes()
        (folder / "garbled.gds").write_bytes(stream[:40] + bytes(range(256)) * 4)
        return [str(folder / "garbled.gds")], str(folder / "garbled.gds")
    if case == "wrong cell":
        return [str(good), "--cell", "nothere"], "nothere"
    if case == "no Activ":
        return [str(row_cell(kit, drop=("Activ",)).write(folder / "bare.gds"))], "Activ"
    if case == "unknown kit":
        return [str(good), "--kit", "nokit"], "nokit"
    if case == "missing schematic":
        return [str(good), "--schematic", str(folder / "absent.cdl")], str(folder / "absent.cdl")
    if case == "binary schematic":
        (folder / "binary.cdl").write_bytes(bytes(range(128, 256)) * 4)
        return [str(good), "--schematic", str(folder / "binary.cdl")], str(folder / "binary.cdl")
    if case == "garbled schematic":
        (folder / "garbled.cdl").write_text(f".SUBCKT {NAME} A Y VDD VSS\nMN1 Y A\n.ENDS\n")
        return [str(good), "--schematic", str(folder / "garbled.cdl")], str(folder / "garbled.cdl")
    if case == "zero-byte schematic":
        (folder / "empty.cdl").write_text("")
        return [str(good), "--schematic", str(folder / "empty.cdl")], str(folder / "empty.cdl")
    if case == "truncated schematic":
        text = SCHEMATIC_TWO_STAGES.splitlines(keepends=True)
        (folder / "truncated.cdl").write_text("".join(text[:3]))
        return [str(good), "--schematic", str(folder / "truncated.cdl")], str(folder / "truncated.cdl")
    if case == "schematic without the cell":
        other = write_schematic(folder / "other.cdl", SCHEMATIC_TWO_STAGES.replace(NAME, "other_cell"))
        return [str(good), "--schematic", str(other)], str(other)
    raise ValueError(case)


@pytest.mark.parametrize("case", [
    "missing GDS",
    "zero-byte GDS",
    "garbled stream",
    "wrong cell",
    "no Activ",
    "unknown kit",
    "missing schematic",
    "binary schematic",
    "garbled schematic",
    "zero-byte schematic",
    "truncated schematic",
    "schematic without the cell",
])
def test_unusable_input_stops_with_exit_code_2(kit, tmp_path, capsys, case):
    arguments, named = bad_input(case, kit, tmp_path)
    out = tmp_path / "out"

    code = main(["connectivity", *arguments, "--out", str(out)])

    error = capsys.readouterr().err
    assert code == 2, error
    assert error.startswith("metalgridcheck: ")
    assert named in error
    assert not out.exists()


# marker database

def test_markers_and_summary_name_each_rule(kit, tmp_path, capsys):
    gds = row_cell(kit, stages=2, cut_link=True, floating=("B",), taps=("ptap",)).write(tmp_path / "faults.gds")
    out = tmp_path / "out"

    assert main(["connectivity", str(gds), "--out", str(out), "--no-capacitance"]) == 1

    printed = capsys.readouterr().out.splitlines()
    summary = json.loads((out / f"{NAME}.json").read_text())
    findings = [(finding["rule"], finding["message"]) for finding in summary["findings"]]
    judged = [(finding["rule"], finding["message"]) for finding in summary["findings"] if finding["judged"]]
    notes = [(finding["rule"], finding["message"]) for finding in summary["findings"] if not finding["judged"]]
    assert sorted(rule for rule, _ in judged) == ["single_terminal", "tap_reach", "undriven_gate"]
    # the cut link floats at every vector, and undriven_gate judges it rather than dynamic_node
    assert notes == []
    assert summary["exit_code"] == 1
    for rule, message in judged:
        assert f"{NAME} {rule}: {message}" in printed
    for rule, message in notes:
        assert f"{NAME} note {rule}: {message}" in printed

    database = rdb.ReportDatabase("")
    database.load(str(out / f"{NAME}.lyrdb"))
    assert database.top_cell_name == NAME
    items = []
    for item in database.each_item():
        category = database.category_by_id(item.category_id())
        values = list(item.each_value())
        texts = [value.string() for value in values if value.is_string()]
        boxes = [value.box() for value in values if value.is_box()]
        assert boxes, f"{category.name()} marker holds no box"
        items.append((category.name(), texts[0]))
    assert sorted(items) == sorted(findings)


# second extraction

@pytest.fixture(scope="module")
def magic_netlists():
    assert shutil.which("signoff"), "signoff is not on PATH, so the second extraction cannot run"
    command("make", f"build/gds/{DIVIDER}.gds", f"build/extracted/{DIVIDER}.spice")
    for cell in EXTRACTED:
        if not (REPOSITORY / "build" / "extracted" / f"{cell}.spice").is_file():
            command("signoff", "extract", "signoff/dividers.toml", cell)
    return {cell: REPOSITORY / "build" / "extracted" / f"{cell}.spice" for cell in EXTRACTED}


@pytest.fixture(scope="module")
def layouts(kit, magic_netlists):
    divider = kdb.Layout()
    divider.read(str(REPOSITORY / "build" / "gds" / f"{DIVIDER}.gds"))
    cells = kdb.Layout()
    cells.read(str(kit.gds_path))
    return {DIVIDER: divider, "sg13g2_dfrbp_1": cells}


def prepared(netlist, top_pins):
    netlist = netlist.dup()
    if top_pins:
        netlist.make_top_level_pins()
    netlist.combine_devices()
    for device_class in netlist.each_device_class():
        device_class.equal_parameters = (
            kdb.EqualDeviceParameters(kdb.DeviceClassMOS4Transistor.PARAM_W, 0.0, 1e-6)
            + kdb.EqualDeviceParameters(kdb.DeviceClassMOS4Transistor.PARAM_L, 0.0, 1e-6))
    return netlist


def devices(netlist, cell):
    circuit = netlist.circuit_by_name(cell)
    return sorted((device.device_class().name, round(device.parameter("W"), 4), round(device.parameter("L"), 4))
                  for device in circuit.each_device())


def differences(first, second):
    """Nets and devices that the comparer left unmatched, for the assertion message."""
    crossing = kdb.NetlistCrossReference()
    same = kdb.NetlistComparer().compare(first, second, crossing)
    lines = []
    for pair in crossing.each_circuit_pair():
        for nets in crossing.each_net_pair(pair):
            if nets.status() != kdb.NetlistCrossReference.Match:
                lines.append(f"net {nets.first() and nets.first().expanded_name()} / "
                             f"{nets.second() and nets.second().expanded_name()}")
        for pair_of_devices in crossing.each_device_pair(pair):
            if pair_of_devices.status() != kdb.NetlistCrossReference.Match:
                lines.append(f"device {pair_of_devices.first() and pair_of_devices.first().expanded_name()} / "
                             f"{pair_of_devices.second() and pair_of_devices.second().expanded_name()}")
    return same, lines


@pytest.mark.parametrize("cell", EXTRACTED)
def test_deck_netlist_equals_the_second_extraction(deck, layouts, magic_netlists, cell):
    layout = layouts[cell]
    # the extraction keeps its LayoutToNetlist, which owns the netlist, until dup() has run
    extraction = deck.extract(layout, layout.cell(cell))
    ours = prepared(extraction.netlist, top_pins=True)
    theirs = prepared(read_flat(magic_netlists[cell], cell), top_pins=False)

    assert devices(ours, cell) == devices(theirs, cell)
    assert {name for name, _, _ in devices(ours, cell)} == {"sg13_lv_nmos", "sg13_lv_pmos"}
    same, lines = differences(ours, theirs)
    assert same, "\n".join(lines)


@pytest.mark.parametrize("change", ["gate and drain swapped", "width 1% wider"])
def test_comparison_sees_a_changed_device(deck, layouts, magic_netlists, tmp_path, change):
    lines = magic_netlists[DIVIDER].read_text().splitlines()
    first = next(index for index, line in enumerate(lines) if line.startswith("X"))
    words = lines[first].split()
    if change == "gate and drain swapped":
        words[1], words[2] = words[2], words[1]
    else:
        index = next(index for index, word in enumerate(words) if word.startswith("w="))
        words[index] = f"w={spice_value(words[index][2:]) * 1.01e6:.4f}u"
    lines[first] = " ".join(words)
    changed = tmp_path / f"{DIVIDER}.spice"
    changed.write_text("\n".join(lines) + "\n")

    layout = layouts[DIVIDER]
    extraction = deck.extract(layout, layout.cell(DIVIDER))
    ours = prepared(extraction.netlist, top_pins=True)
    theirs = prepared(read_flat(changed, DIVIDER), top_pins=False)
    same, _ = differences(ours, theirs)
    assert not same


def test_findings_are_printed_before_a_capacitance_stop(kit, tmp_path, capsys, monkeypatch):
    gds = row_cell(kit, stages=2, cut_link=True).write(tmp_path / "cut.gds")
    schematic = write_schematic(tmp_path / "cut.cdl", SCHEMATIC_TWO_STAGES)

    def no_value(self, report, extraction, found, source, schematic):
        raise DeckInputError("klayout-pex gives no capacitance for the dynamic node mid")

    monkeypatch.setattr(ConnectivityDeck, "_capacitance", no_value)
    code = main(["connectivity", str(gds), "--schematic", str(schematic), "--out", str(tmp_path / "out")])
    captured = capsys.readouterr()
    assert code == 2
    assert any(" undriven_gate: " in line for line in captured.out.splitlines())
    assert "klayout-pex gives no capacitance for the dynamic node mid" in captured.err
    assert json.loads((tmp_path / "out" / f"{NAME}.json").read_text())["stopped"].startswith("klayout-pex")
