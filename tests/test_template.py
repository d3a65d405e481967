import json
import os
from pathlib import Path

import klayout.db as kdb
import klayout.rdb as rdb
import pytest

from cases.kit_tree import GDS
from cases.template_cases import NAME, Pin, RowCase, nm, track_pins, write
from metalgridcheck.cli import main
from metalgridcheck.report import DeckInputError
from metalgridcheck.template import RULES, TemplateDeck

CLEAN = RowCase()
STEP = 5


@pytest.fixture(scope="module")
def deck(kit):
    return TemplateDeck(kit)


@pytest.fixture
def check(deck, template, kit, tmp_path):
    def run(case, cell=None):
        path = write(case, tmp_path / "case.gds", template, kit)
        return deck.check_file(path, cell)
    return run


def failed(report):
    return sorted({finding.rule for finding in report.failed})


def messages(report, rule):
    return [finding.message for finding in report.failed if finding.rule == rule]


def moved(pin, dx=0, dy=0, left=0, bottom=0, right=0, top=0):
    (x0, y0, x1, y1), = pin.boxes
    return Pin(pin.name, ((x0 + dx + left, y0 + dy + bottom, x1 + dx + right, y1 + dy + top),))


# clean case

def test_clean_case_passes_at_every_limit(check, template):
    report = check(CLEAN)
    assert report.findings == []
    assert report.exit_code == 0
    assert report.measured["height_um"] == template.row_height.value
    assert report.measured["rails_um"]["bottom"] == [-0.22, 0.22]
    assert set(report.measured["pins_um"]) == {"A", "B"}


# boundary

@pytest.mark.parametrize("shift", [-STEP, STEP])
def test_boundary_height_one_step_off_fails(check, shift):
    report = check(CLEAN.but(height=shift))
    assert failed(report) == ["boundary_height"]
    assert report.exit_code == 1


@pytest.mark.parametrize("shift", [-STEP, STEP])
def test_width_one_step_off_a_site_fails(check, shift):
    assert failed(check(CLEAN.but(width=shift))) == ["boundary_sites"]


def test_width_of_another_whole_site_count_passes(check, template):
    assert failed(check(CLEAN.but(width=nm(template.site_width.value)))) == []


# rails

@pytest.mark.parametrize("side", ["bottom", "top"])
@pytest.mark.parametrize("edges", [(-STEP, STEP), (STEP, -STEP)])
def test_rail_one_step_wider_or_narrower_fails(check, side, edges):
    report = check(CLEAN.but(rails={side: edges}))
    assert failed(report) == ["rail_width"]
    assert side in messages(report, "rail_width")[0]


@pytest.mark.parametrize("side", ["bottom", "top"])
@pytest.mark.parametrize("shift", [-STEP, STEP])
def test_rail_one_step_off_centre_fails(check, side, shift):
    report = check(CLEAN.but(rails={side: (shift, shift)}))
    assert failed(report) == ["rail_position"]
    assert side in messages(report, "rail_position")[0]


def test_rail_with_one_edge_moved_fails_width_and_position(check):
    assert failed(check(CLEAN.but(rails={"top": (0, STEP)}))) == ["rail_position", "rail_width"]


@pytest.mark.parametrize("side", ["bottom", "top"])
def test_rail_broken_by_one_step_fails(check, side):
    report = check(CLEAN.but(rail_gap=(side, 700, 700 + STEP)))
    assert failed(report) == ["rail_continuity"]
    assert report.failed[0].boxes[0].left == 700


def test_rail_ending_one_step_short_of_the_side_fails(check, template):
    width = 4 * nm(template.site_width.value)
    assert failed(check(CLEAN.but(rail_gap=("bottom", width - STEP, width)))) == ["rail_continuity"]


@pytest.mark.parametrize("bad, good", [("bottom", "top"), ("top", "bottom")])
def test_only_the_bad_rail_is_named(check, bad, good):
    report = check(CLEAN.but(rails={bad: (STEP, STEP), good: (0, 0)}))
    assert len(report.failed) == 1
    assert bad in report.failed[0].message and good not in report.failed[0].message


# NWell side edge

@pytest.mark.parametrize("shift", [-STEP, STEP])
def test_nwell_edge_one_step_off_at_both_sides_fails(check, template, shift):
    report = check(CLEAN.but(nwell_bottom=(shift, shift)))
    assert failed(report) == ["nwell_side"]
    edge = round(template.nwell_bottom.value + shift / 1000, 3)
    assert [f"{edge:g} um" in message for message in messages(report, "nwell_side")] == [True, True]


@pytest.mark.parametrize("shifts, side", [((-STEP, 0), "left"), ((0, -STEP), "right"),
                                          ((STEP, 0), "left"), ((0, STEP), "right")])
def test_nwell_edge_off_at_one_side_names_that_side(check, shifts, side):
    report = check(CLEAN.but(nwell_bottom=shifts))
    assert failed(report) == ["nwell_side"]
    assert len(report.failed) == 1
    assert f"the {side} side" in report.failed[0].message


def test_nwell_interior_low_point_is_reported_not_judged(check, template):
    report = check(CLEAN.but(nwell_notch=(STEP, 4 * nm(template.site_width.value) - STEP, 1600)))
    assert report.exit_code == 0
    assert [finding.rule for finding in report.notes] == ["nwell_interior"]
    assert "1.6 um" in report.notes[0].message


def test_nwell_low_point_reaching_the_side_fails(check):
    report = check(CLEAN.but(nwell_notch=(0, 600, 1600)))
    assert failed(report) == ["nwell_side"]
    assert "left" in report.failed[0].message


# pSD side edges

@pytest.mark.parametrize("edge", [0, 1, 2, 3])
@pytest.mark.parametrize("shift", [-STEP, STEP])
def test_psd_edge_one_step_off_fails(check, template, edge, shift):
    shifts = tuple(shift if index == edge else 0 for index in range(4))
    report = check(CLEAN.but(psd_edges=(shifts, shifts)))
    assert failed(report) == ["psd_side"]
    value = round(template.psd_edges.value[edge] + shift / 1000, 3)
    assert all(f"{value:g}" in message for message in messages(report, "psd_side"))


@pytest.mark.parametrize("shifts, side", [(((0, 0, STEP, 0), (0, 0, 0, 0)), "left"),
                                          (((0, 0, 0, 0), (0, 0, STEP, 0)), "right")])
def test_psd_edge_off_at_one_side_names_that_side(check, shifts, side):
    report = check(CLEAN.but(psd_edges=shifts))
    assert len(report.failed) == 1
    assert f"the {side} side" in report.failed[0].message


def test_psd_interior_edge_is_reported_not_judged(check, template):
    report = check(CLEAN.but(psd_notch=(600, 1200, 1660)))
    assert report.exit_code == 0
    assert [finding.rule for finding in report.notes] == ["psd_interior"]


# pins on tracks

@pytest.fixture
def pins(template, kit):
    return track_pins(template, kit)


def test_pin_landings_are_at_the_via_enclosure_limit(pins, kit):
    tall, wide = pins
    width = nm(kit.rules["V1_a"]) + 2 * nm(kit.rules["V1_c"])
    height = nm(kit.rules["V1_a"]) + 2 * nm(kit.rules["V1_c1"])
    (x0, y0, x1, y1), = tall.boxes
    assert (x1 - x0, y1 - y0) == (width, height)
    (x0, y0, x1, y1), = wide.boxes
    assert (x1 - x0, y1 - y0) == (height, width)


@pytest.mark.parametrize("which", [0, 1])
@pytest.mark.parametrize("edge", ["left", "bottom", "right", "top"])
def test_pin_one_step_short_of_the_landing_fails(check, pins, which, edge):
    sign = 1 if edge in ("left", "bottom") else -1
    changed = list(pins)
    changed[which] = moved(pins[which], **{edge: sign * STEP})
    report = check(CLEAN.but(pins=tuple(changed)))
    assert failed(report) == ["pin_track"]
    assert messages(report, "pin_track")[0].startswith(f"pin {pins[which].name} ")


@pytest.mark.parametrize("which", [0, 1])
@pytest.mark.parametrize("shift", [-STEP, STEP])
def test_pin_one_step_off_its_track_fails(check, pins, which, shift):
    changed = list(pins)
    changed[which] = moved(pins[which], dx=shift)
    assert failed(check(CLEAN.but(pins=tuple(changed)))) == ["pin_track"]


@pytest.mark.parametrize("which", [0, 1])
def test_pin_moved_along_its_track_passes(check, pins, which):
    changed = list(pins)
    changed[which] = moved(pins[which], dy=STEP)
    assert failed(check(CLEAN.but(pins=tuple(changed)))) == []


@pytest.mark.parametrize("order", [("A", "B"), ("B", "A")])
def test_only_the_pin_off_track_is_named_in_either_order(check, pins, order):
    named = {pin.name: pin for pin in pins}
    bad = Pin(order[0], moved(named[order[0]], dx=STEP).boxes)
    good = Pin(order[1], named[order[1]].boxes)
    report = check(CLEAN.but(pins=(bad, good)))
    assert [message.split()[1] for message in messages(report, "pin_track")] == [order[0]]


def test_landing_across_two_pin_shapes_passes(check, pins):
    (x0, y0, x1, y1), = pins[0].boxes
    middle = (y0 + y1) // 2
    split = Pin("A", ((x0, y0, x1, middle), (x0, middle, x1, y1)))
    assert failed(check(CLEAN.but(pins=(split, pins[1])))) == []


def test_landing_that_needs_both_halves_of_an_l_fails_when_one_is_short(check, pins):
    (x0, y0, x1, y1), = pins[0].boxes
    middle = (y0 + y1) // 2
    split = Pin("A", ((x0, y0, x1, middle), (x0 + STEP, middle, x1, y1)))
    assert failed(check(CLEAN.but(pins=(split, pins[1])))) == ["pin_track"]


def test_wide_pin_between_tracks_fails(check, template, pins):
    pitch = nm(template.track_pitch.value)
    between = Pin("A", ((2 * pitch + 110, 1500, 3 * pitch - 110, 1900),))
    assert failed(check(CLEAN.but(pins=(between, pins[1])))) == ["pin_track"]


def test_pin_shape_without_metal_fails(deck, template, kit, tmp_path, pins):
    layout = write(CLEAN, tmp_path / "case.gds", template, kit)
    read = kdb.Layout()
    read.read(str(layout))
    cell = read.cell(NAME)
    metal = read.find_layer(*kit.layer("Metal1"))
    (x0, y0, x1, y1), = pins[0].boxes
    cell.shapes(metal).clear()
    for y in (0, nm(template.row_height.value)):
        half = nm(template.rail_width.value) // 2
        cell.shapes(metal).insert(kdb.Box(0, y - half, 4 * nm(template.site_width.value), y + half))
    cell.shapes(metal).insert(kdb.Box(*pins[1].boxes[0]))
    assert failed(deck.check(read, NAME, "case")) == ["pin_track"]


# labels

def test_pin_shape_without_label_fails(check, pins):
    unlabelled = Pin("A", pins[0].boxes, label=())
    report = check(CLEAN.but(pins=(unlabelled, pins[1])))
    assert failed(report) == ["pin_label"]
    assert len(report.failed) == 1
    assert report.failed[0].message.endswith("carries no label")


def test_label_on_a_rail_as_well_fails(check, pins):
    report = check(CLEAN.but(stray_labels=(("A", 300, 0),)))
    assert failed(report) == ["pin_label"]
    assert "labels A, VSS" in report.failed[0].message


def test_label_off_every_pin_shape_fails(check):
    report = check(CLEAN.but(stray_labels=(("C", 300, 1000),)))
    assert failed(report) == ["pin_label"]
    assert "label C" in report.failed[0].message


def test_two_names_on_one_pin_shape_fail(check, pins):
    (x0, y0, x1, y1), = pins[0].boxes
    report = check(CLEAN.but(stray_labels=(("C", (x0 + x1) // 2, y0 + 10),)))
    assert failed(report) == ["pin_label"]
    assert "A, C" in report.failed[0].message


@pytest.mark.parametrize("foreign, says", [
    (("Metal2.pin", (300, 900, 600, 1200)), "a shape on Metal2.pin"),
    (("Metal2.text", "C"), "label C lies on Metal2.text"),
    (("Metal1.label", "C"), "label C lies on Metal1.label"),
])
def test_pin_or_label_on_another_layer_fails(check, foreign, says):
    report = check(CLEAN.but(foreign=(foreign,)))
    assert failed(report) == ["pin_layer"]
    assert report.failed[0].message.startswith(says)


# missing input stops the deck

@pytest.mark.parametrize("dropped, named", [
    ("NWell", "NWell"), ("pSD", "pSD"), ("prBoundary", "prBoundary"), ("pin", "Metal1.pin"),
    ("label", "Metal1.text"),
])
def test_layout_without_a_layer_stops(check, dropped, named):
    with pytest.raises(DeckInputError, match=named):
        check(CLEAN.but(drop=(dropped,)))


@pytest.mark.parametrize("side", ["bottom", "top"])
def test_missing_rail_stops(check, side):
    with pytest.raises(DeckInputError, match=f"no Metal1 rail on its {side}"):
        check(CLEAN.but(drop=(side,)))


def test_boundary_in_two_pieces_stops(check):
    with pytest.raises(DeckInputError, match="not one rectangle"):
        check(CLEAN.but(split_boundary=True))


def test_wrong_cell_name_stops(check):
    with pytest.raises(DeckInputError, match="no cell row_case_9"):
        check(CLEAN, cell="row_case_9")


def test_empty_gds_stops(deck, tmp_path):
    path = tmp_path / "empty.gds"
    kdb.Layout().write(str(path))
    with pytest.raises(DeckInputError, match="holds no cells"):
        deck.check_file(path)


def test_garbled_gds_stops(deck, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + bytes(range(256)) * 4)
    with pytest.raises(DeckInputError, match="cannot read GDS"):
        deck.check_file(path)


def test_missing_gds_stops(deck, tmp_path):
    with pytest.raises(DeckInputError, match="not found"):
        deck.check_file(tmp_path / "none.gds")


def test_two_top_cells_without_a_name_stop(deck, template, kit, tmp_path):
    layout = kdb.Layout()
    path = write(CLEAN, tmp_path / "case.gds", template, kit)
    layout.read(str(path))
    layout.create_cell("other")
    with pytest.raises(DeckInputError, match="2 top cells"):
        deck.check(layout, None, "case")
    assert deck.check(layout, NAME, "case").exit_code == 0


# command

def run_command(capsys, *words):
    code = main(["template", *words])
    captured = capsys.readouterr()
    return code, captured.out.splitlines(), captured.err


def test_command_on_clean_case(template, kit, tmp_path, capsys):
    path = write(CLEAN, tmp_path / "case.gds", template, kit)
    code, lines, _ = run_command(capsys, str(path), "--out", str(tmp_path / "out"))
    assert code == 0
    assert lines == [f"template {NAME}: clean; markers in {tmp_path / 'out' / (NAME + '.lyrdb')}"]
    summary = json.loads((tmp_path / "out" / f"{NAME}.json").read_text())
    assert summary["exit_code"] == 0 and summary["findings"] == []


def test_command_prints_a_line_per_finding_and_writes_markers(template, kit, tmp_path, capsys):
    case = CLEAN.but(nwell_bottom=(-STEP, STEP), rails={"top": (STEP, STEP)})
    path = write(case, tmp_path / "case.gds", template, kit)
    code, lines, _ = run_command(capsys, str(path), "--cell", NAME, "--out", str(tmp_path / "out"))
    assert code == 1
    assert len(lines) == 4
    assert [line.split()[1] for line in lines[:3]] == ["rail_position:", "nwell_side:", "nwell_side:"]
    assert lines[3].startswith(f"template {NAME}: 3 findings (nwell_side, rail_position)")

    database = rdb.ReportDatabase("")
    database.load(str(tmp_path / "out" / f"{NAME}.lyrdb"))
    categories = {category.name(): category for category in database.each_category()}
    assert set(categories) == set(RULES)
    assert categories["nwell_side"].num_items() == 2
    assert categories["rail_position"].num_items() == 1
    item = next(database.each_item_per_category(categories["nwell_side"].rdb_id()))
    values = [value for value in item.each_value()]
    assert values[0].is_string() and "left" in values[0].string()
    assert values[1].is_box()

    summary = json.loads((tmp_path / "out" / f"{NAME}.json").read_text())
    assert summary["exit_code"] == 1
    assert [finding["rule"] for finding in summary["findings"]] == ["rail_position", "nwell_side", "nwell_side"]


@pytest.mark.parametrize("case, words", [
    ("empty", []), ("missing", []), ("layer", []), ("cell", ["--cell", "nothing"]),
])
def test_command_stops_with_exit_code_two(template, kit, tmp_path, capsys, case, words):
    path = tmp_path / "case.gds"
    if case == "empty":
        kdb.Layout().write(str(path))
    elif case == "layer":
        write(CLEAN.but(drop=("NWell",)), path, template, kit)
    elif case == "cell":
        write(CLEAN, path, template, kit)
    code, lines, error = run_command(capsys, str(path), "--out", str(tmp_path / "out"), *words)
    assert code == 2
    assert lines == []
    assert error.startswith("metalgridcheck: ")
    assert not (tmp_path / "out").exists()


def test_command_with_kit_nokit_stops(template, kit, tmp_path, capsys):
    path = write(CLEAN, tmp_path / "case.gds", template, kit)
    code, lines, error = run_command(capsys, str(path), "--kit", "nokit")
    assert code == 2
    assert "nokit" in error


# the kit's own cells

def test_kit_inverter_is_clean(deck):
    report = deck.check_file(Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / GDS, "sg13g2_inv_1")
    assert report.findings == []


# the deck picks the narrowest band and the lowest side edge

@pytest.mark.parametrize("side", ["bottom", "top"])
@pytest.mark.parametrize("depths", [(STEP, 2 * STEP), (2 * STEP, STEP)])
def test_rail_width_is_read_at_the_deepest_notch_in_either_order(check, template, side, depths):
    notches = ((side, 200, 400, depths[0]), (side, 1000, 1200, depths[1]))
    report = check(CLEAN.but(rail_notches=notches))
    assert failed(report) == ["rail_position", "rail_width"]
    width = round(template.rail_width.value - 2 * STEP / 1000, 3)
    assert f"{width:g} um wide" in messages(report, "rail_width")[0]


@pytest.mark.parametrize("sides", [(-STEP, STEP), (STEP, -STEP)])
def test_interior_low_point_is_judged_against_the_lower_side_in_either_order(check, template, sides):
    width = 4 * nm(template.site_width.value)
    lower = nm(template.nwell_bottom.value) - STEP
    level = check(CLEAN.but(nwell_bottom=sides, nwell_notch=(600, width - 600, lower)))
    assert [finding.rule for finding in level.notes] == []
    below = check(CLEAN.but(nwell_bottom=sides, nwell_notch=(600, width - 600, lower - STEP)))
    assert [finding.rule for finding in below.notes] == ["nwell_interior"]
    assert failed(below) == ["nwell_side"]
