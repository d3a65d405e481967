import json

import klayout.db as kdb
import klayout.rdb as rdb
import pytest

from cases.connectivity_cases import NAME as CONNECTIVITY_NAME
from cases.connectivity_cases import SCHEMATIC_TWO_STAGES, row_cell, write_schematic
from cases.template_cases import NAME as TEMPLATE_NAME
from cases.template_cases import RowCase, write
from metalgridcheck import check
from metalgridcheck.cli import main
from metalgridcheck.connectivity import ConnectivityDeck
from metalgridcheck.connectivity import RULES as CONNECTIVITY_RULES
from metalgridcheck.template import RULES as TEMPLATE_RULES

INVERTER = "sg13g2_inv_1"
# the Cont that joins the Metal1 of pin A to the gate of the kit's inverter, in nm
GATE_CONTACT = kdb.Box(395, 1605, 555, 1765)


def kit_cell(kit, name=INVERTER):
    source = kdb.Layout()
    source.read(str(kit.gds_path))
    layout = kdb.Layout()
    layout.dbu = source.dbu
    top = layout.create_cell(name)
    top.copy_tree(source.cell(name))
    top.flatten(True)
    return layout, top


def inverter(kit, path, foreign_pin=False, open_gate=False, no_boundary=False):
    """The kit's inverter, with a shape on Metal3.pin (a template finding), its gate contact removed (a
    connectivity finding) or its prBoundary removed (the template deck cannot run)."""
    layout, top = kit_cell(kit)
    if foreign_pin:
        top.shapes(layout.layer(*kit.layer_names["Metal3.pin"])).insert(kdb.Box(300, 1000, 600, 1300))
    if open_gate:
        shapes = top.shapes(layout.find_layer(*kit.layer("Cont")))
        contact, = [shape for shape in shapes.each() if shape.box == GATE_CONTACT]
        shapes.erase(contact)
    if no_boundary:
        top.shapes(layout.find_layer(*kit.layer("prBoundary"))).clear()
    layout.write(str(path))
    return path


def run_command(capsys, *words):
    code = main(["check", *words])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


def categories(path):
    database = rdb.ReportDatabase("")
    database.load(str(path))
    return {category.name(): category.num_items() for category in database.each_category()}


# outcomes

def test_clean_cell_exits_zero_and_writes_both_marker_databases(kit, tmp_path, capsys):
    gds = inverter(kit, tmp_path / "inverter.gds")
    out = tmp_path / "out"
    code, lines, error = run_command(capsys, str(gds), "--schematic", str(kit.cdl_path), "--out", str(out))
    assert (code, error) == (0, "")
    assert lines == [f"check {INVERTER}: template clean, connectivity clean; exit 0; markers in {out}"]

    for deck, rules in (("template", TEMPLATE_RULES), ("connectivity", CONNECTIVITY_RULES)):
        assert categories(out / deck / f"{INVERTER}.lyrdb") == {rule: 0 for rule in rules}
        summary = json.loads((out / deck / f"{INVERTER}.json").read_text())
        assert (summary["deck"], summary["exit_code"], summary["findings"]) == (deck, 0, [])


def test_template_finding_exits_one(kit, tmp_path, capsys):
    gds = inverter(kit, tmp_path / "inverter.gds", foreign_pin=True)
    out = tmp_path / "out"
    code, lines, _ = run_command(capsys, str(gds), "--schematic", str(kit.cdl_path), "--out", str(out))
    assert code == 1
    assert lines[0].startswith(f"{INVERTER} pin_layer: a shape on Metal3.pin")
    assert lines[-1] == f"check {INVERTER}: template 1 finding (pin_layer), connectivity clean; exit 1; markers in {out}"
    assert categories(out / "template" / f"{INVERTER}.lyrdb")["pin_layer"] == 1
    assert json.loads((out / "connectivity" / f"{INVERTER}.json").read_text())["exit_code"] == 0


def test_connectivity_finding_exits_one(kit, tmp_path, capsys):
    gds = inverter(kit, tmp_path / "inverter.gds", open_gate=True)
    out = tmp_path / "out"
    code, lines, _ = run_command(capsys, str(gds), "--out", str(out))
    assert code == 1
    rules = {line.split()[1] for line in lines[:-1]}
    assert {"undriven_gate:", "single_terminal:"} <= rules
    assert lines[-1].startswith(f"check {INVERTER}: template clean, connectivity 2 findings "
                                "(single_terminal, undriven_gate); exit 1")
    assert json.loads((out / "template" / f"{INVERTER}.json").read_text())["exit_code"] == 0


def test_template_cannot_read_and_connectivity_lines_still_appear(kit, tmp_path, capsys):
    gds = inverter(kit, tmp_path / "inverter.gds", open_gate=True, no_boundary=True)
    out = tmp_path / "out"
    code, lines, _ = run_command(capsys, str(gds), "--out", str(out))
    assert code == 2
    assert lines[0].startswith(f"template {INVERTER}: cannot run: {INVERTER} has no shapes on prBoundary")
    assert any(line.startswith(f"{INVERTER} undriven_gate:") for line in lines)
    assert lines[-1].startswith(f"check {INVERTER}: template cannot run, connectivity 2 findings")
    assert lines[-1].endswith(f"exit 2; markers in {out}")

    # the deck that ran leaves its markers, the other one its reason
    assert categories(out / "connectivity" / f"{INVERTER}.lyrdb")["undriven_gate"] == 1
    summary = json.loads((out / "template" / f"{INVERTER}.json").read_text())
    assert summary["exit_code"] == 2 and "prBoundary" in summary["error"]
    assert not (out / "template" / f"{INVERTER}.lyrdb").exists()


def test_connectivity_cannot_read_and_template_lines_still_appear(kit, tmp_path, capsys):
    gds = inverter(kit, tmp_path / "inverter.gds", foreign_pin=True)
    schematic = write_schematic(tmp_path / "other.cdl", SCHEMATIC_TWO_STAGES)
    out = tmp_path / "out"
    code, lines, _ = run_command(capsys, str(gds), "--schematic", str(schematic), "--out", str(out))
    assert code == 2
    assert lines[0].startswith(f"{INVERTER} pin_layer:")
    assert lines[1] == f"connectivity {INVERTER}: cannot run: schematic {schematic} holds no subcircuit {INVERTER}"
    assert lines[-1].startswith(f"check {INVERTER}: template 1 finding (pin_layer), connectivity cannot run; exit 2")


def test_stale_markers_of_a_deck_that_cannot_run_are_removed(kit, tmp_path, capsys):
    gds = inverter(kit, tmp_path / "inverter.gds")
    out = tmp_path / "out"
    assert run_command(capsys, str(gds), "--out", str(out))[0] == 0
    assert (out / "connectivity" / f"{INVERTER}.lyrdb").is_file()

    code, _, _ = run_command(capsys, str(gds), "--schematic", str(tmp_path / "missing.cdl"), "--out", str(out))
    assert code == 2
    assert not (out / "connectivity" / f"{INVERTER}.lyrdb").exists()
    assert json.loads((out / "connectivity" / f"{INVERTER}.json").read_text())["exit_code"] == 2
    assert json.loads((out / "template" / f"{INVERTER}.json").read_text())["exit_code"] == 0


# worst code

VARIANTS = {
    (0, 0): {},
    (1, 0): {"foreign_pin": True},
    (0, 1): {"open_gate": True},
    (2, 0): {"no_boundary": True},
    (2, 1): {"no_boundary": True, "open_gate": True},
    (0, 2): {"schematic": "missing"},
    (1, 2): {"foreign_pin": True, "schematic": "missing"},
}


@pytest.mark.parametrize("order", ["template first", "connectivity first"])
@pytest.mark.parametrize("codes", list(VARIANTS))
def test_worst_code_wins_in_either_order(kit, tmp_path, codes, order):
    options = dict(VARIANTS[codes])
    schematic = str(tmp_path / "missing.cdl") if options.pop("schematic", None) else str(kit.cdl_path)
    gds = inverter(kit, tmp_path / "inverter.gds", **options)
    decks = check.DECKS if order == "template first" else tuple(reversed(check.DECKS))
    outcomes = check.run(gds, schematic=schematic, out=tmp_path / "out", kit=kit, decks=decks)
    found = {outcome.deck: outcome.code for outcome in outcomes}
    assert (found["template"], found["connectivity"]) == codes
    assert check.worst(outcomes) == max(codes)


def test_deck_that_crashes_counts_as_two_and_the_other_still_runs(kit, tmp_path):
    def crash(*arguments):
        raise ValueError("no such figure")

    gds = inverter(kit, tmp_path / "inverter.gds", foreign_pin=True)
    for decks in ((("crash", crash), check.DECKS[0]), (check.DECKS[0], ("crash", crash))):
        outcomes = {outcome.deck: outcome for outcome in check.run(gds, out=tmp_path / "out", kit=kit, decks=decks)}
        assert outcomes["crash"].code == 2
        assert outcomes["crash"].lines == [f"crash {INVERTER}: cannot run: ValueError: no such figure"]
        assert outcomes["template"].code == 1
        assert check.worst(outcomes.values()) == 2


def test_kit_nokit_stops_both_decks(kit, tmp_path, capsys):
    gds = inverter(kit, tmp_path / "inverter.gds")
    code, lines, _ = run_command(capsys, str(gds), "--cell", INVERTER, "--kit", "nokit", "--out", str(tmp_path))
    assert code == 2
    assert [line.split(":")[0] for line in lines[:2]] == [f"template {INVERTER}", f"connectivity {INVERTER}"]
    assert all("nokit" in line for line in lines[:2])
    assert "template cannot run, connectivity cannot run; exit 2" in lines[2]


def test_missing_gds_stops_both_decks(tmp_path, capsys):
    code, lines, _ = run_command(capsys, str(tmp_path / "absent.gds"), "--out", str(tmp_path / "out"))
    assert code == 2
    assert len(lines) == 3
    assert all(f"GDS {tmp_path / 'absent.gds'} not found" in line for line in lines[:2])


# the project's test layouts

def test_row_case_without_devices_passes_template_and_stops_connectivity(kit, template, tmp_path, capsys):
    gds = write(RowCase(), tmp_path / "row.gds", template, kit)
    code, lines, _ = run_command(capsys, str(gds), "--out", str(tmp_path / "out"))
    assert code == 2
    assert lines[0].startswith(f"connectivity {TEMPLATE_NAME}: cannot run: {TEMPLATE_NAME} has no shapes on Activ")
    assert "template clean, connectivity cannot run" in lines[-1]


def test_schematic_is_passed_to_the_connectivity_deck(kit, tmp_path, capsys):
    gds = row_cell(kit, stages=2).write(tmp_path / "two_stages.gds")
    schematic = write_schematic(tmp_path / "two_stages.cdl", SCHEMATIC_TWO_STAGES)
    out = tmp_path / "out"
    code, lines, _ = run_command(capsys, str(gds), "--schematic", str(schematic), "--out", str(out))

    # the drawn row has no prBoundary, so the template deck cannot run
    assert code == 2
    assert lines[0].startswith(f"template {CONNECTIVITY_NAME}: cannot run")
    nets = json.loads((out / "connectivity" / f"{CONNECTIVITY_NAME}.json").read_text())["measured"]["nets"]
    assert "mid" in nets


def test_connectivity_deck_that_stops_after_its_findings_counts_as_two(kit, tmp_path, capsys):
    gds = inverter(kit, tmp_path / "inverter.gds", open_gate=True)
    out = tmp_path / "out"

    def stopping(kit, gds, cell, schematic, intent):
        report = ConnectivityDeck(kit, capacitance=False).check_file(gds, cell, schematic, intent)
        report.stopped = "klayout-pex gives no capacitance for the dynamic node Y"
        return report

    outcomes = check.run(gds, out=out, kit=kit, decks=(("connectivity", stopping),))
    assert outcomes[0].code == 2
    assert any("undriven_gate" in line for line in outcomes[0].lines)
    assert outcomes[0].lines[-1] == f"connectivity {INVERTER}: stopped: klayout-pex gives no capacitance for the dynamic node Y"
    assert outcomes[0].verdict() == "connectivity stopped after 2 findings"
    assert json.loads((out / "connectivity" / f"{INVERTER}.json").read_text())["exit_code"] == 2
