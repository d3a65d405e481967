import hashlib
import re
from fractions import Fraction
from pathlib import Path

import pytest

from cases.area_cases import HEIGHT, INVERTER, MIXED, write_cell, write_lef_without_size
from metalgridcheck import area
from metalgridcheck.cli import main

REPOSITORY = Path(__file__).resolve().parent.parent
CELLS = ("ckgen_1", "rzv_div2_1", "tspc_dff_1", "tspc_div2_1")


def run(capsys, *words):
    code = main(["area", *words])
    captured = capsys.readouterr()
    return code, captured.out, captured.err


def page_row(text, section, name):
    """The cells of one table row of a page section."""
    part = text.split(f"## {section}\n", 1)[1].split("\n## ", 1)[0]
    for line in part.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if line.startswith("|") and cells[0] == name:
            return cells
    raise AssertionError(f"no row {name} in {section}")


def um(value):
    return Fraction(value)


# reference

def test_reference_is_read_from_the_kit(kit, tmp_path):
    data = area.collect([write_cell(tmp_path, "cell_case")], kit, schematics=tmp_path / "cells", partners={})
    reference = data["reference"]
    assert (reference.width, reference.height, reference.area) == (um("13.92"), um("3.78"), um("52.6176"))
    assert data["site_width"] == um(str(kit.template().site_width.value))

    # transistors of the kit's CDL, counted apart
    text = kit.cdl_path.read_text()
    block = re.search(r"^\.SUBCKT sg13g2_dfrbp_1 .*?^\.ENDS", text, re.M | re.S).group(0)
    assert reference.transistors == len(re.findall(r"^M", block, re.M))
    hashed = dict(data["hashes"])
    assert f"{kit.name}/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef" in hashed
    assert f"{kit.name}/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl" in hashed


# goal

@pytest.mark.parametrize("sites, verdict", [(-1, "met"), (0, "missed"), (1, "missed")])
def test_one_site_under_equal_to_and_over_the_reference(kit, tmp_path, capsys, sites, verdict):
    site = um(str(kit.template().site_width.value))
    width = um("13.92") + sites * site
    lef = write_cell(tmp_path, "cell_case", width=f"{float(width):.3f}")
    out = tmp_path / "area.md"
    code, printed, _ = run(capsys, str(lef), "--schematics", str(tmp_path / "cells"), "--out", str(out))

    # a miss is listed, and the run still exits clean
    assert code == 0
    text = out.read_text()
    row = page_row(text, "Area", "cell_case")
    assert row[3] == str(29 + sites)
    assert row[6] == verdict
    if verdict == "met":
        assert "Every cell is smaller than sg13g2_dfrbp_1." in text
        assert "misses" not in printed
    else:
        assert f"cell_case misses the goal with {area.decimal(width * um(HEIGHT))} um2" in text
        assert "area: cell_case misses the goal" in printed


def test_only_the_cell_that_misses_is_named_in_either_order(kit, tmp_path, capsys):
    small = write_cell(tmp_path, "small_case", width="5.28")
    large = write_cell(tmp_path, "large_case", width="14.40")
    for order in ((small, large), (large, small)):
        out = tmp_path / "area.md"
        code, _, _ = run(capsys, *map(str, order), "--schematics", str(tmp_path / "cells"), "--out", str(out))
        assert code == 0
        text = out.read_text()
        assert page_row(text, "Area", "small_case")[6] == "met"
        assert page_row(text, "Area", "large_case")[6] == "missed"
        assert "large_case misses the goal" in text and "small_case misses" not in text


# pairs

@pytest.mark.parametrize("partners", [{"div_case": "drive_case"}, {"drive_case": "div_case"}])
@pytest.mark.parametrize("first", ["div_case", "drive_case"])
def test_pair_row_sums_both_cells_in_either_order(kit, tmp_path, partners, first):
    lefs = {"div_case": write_cell(tmp_path, "div_case", width="5.76", devices=MIXED),
            "drive_case": write_cell(tmp_path, "drive_case", width="4.32")}
    order = [lefs[first]] + [path for name, path in lefs.items() if name != first]
    data = area.collect(order, kit, schematics=tmp_path / "cells", partners=partners)
    cells = {cell.name: cell for cell in data["cells"]}
    pair, = data["pairs"]
    assert pair.width == um("10.08")
    assert pair.area == cells["div_case"].area + cells["drive_case"].area == um("10.08") * um(HEIGHT)
    assert pair.transistors == cells["div_case"].transistors + cells["drive_case"].transistors == 8
    assert pair.gate_area == cells["div_case"].gate_area + cells["drive_case"].gate_area


def test_pair_equal_to_the_reference_misses_while_each_cell_meets(kit, tmp_path):
    # 14 and 15 sites make the reference's 29 exactly, which floating point would not
    lefs = [write_cell(tmp_path, "div_case", width="6.72"), write_cell(tmp_path, "drive_case", width="7.20")]
    data = area.collect(lefs, kit, schematics=tmp_path / "cells", partners={"div_case": "drive_case"})
    assert [cell.name for cell in area.misses(data)] == ["div_case with drive_case"]
    text = area.write_page(data, "metalgridcheck area")
    assert page_row(text, "Area", "div_case with drive_case")[3:] == ["29", "52.6176", "1.000", "missed"]
    assert page_row(text, "Area", "div_case")[6] == page_row(text, "Area", "drive_case")[6] == "met"


def test_project_pair_is_a_row_of_the_page(kit, tmp_path, capsys):
    lefs = [write_cell(tmp_path, "rzv_div2_1", width="5.76"), write_cell(tmp_path, "ckgen_1", width="4.32")]
    out = tmp_path / "area.md"
    code, _, _ = run(capsys, *map(str, lefs), "--schematics", str(tmp_path / "cells"), "--out", str(out))
    assert code == 0
    row = page_row(out.read_text(), "Area", "rzv_div2_1 with ckgen_1")
    assert row[1:7] == ["10.08", HEIGHT, "21", "38.1024", "0.724", "met"]


# devices

def test_transistors_and_gate_area_with_multipliers_and_suffixes(kit, tmp_path, capsys):
    lef = write_cell(tmp_path, "mixed_case", devices=MIXED)
    out = tmp_path / "area.md"
    code, _, _ = run(capsys, str(lef), "--schematics", str(tmp_path / "cells"), "--out", str(out))
    assert code == 0

    # m=2 of 0.5 um, m=3 of 1 um, one of 0.42 um, all 0.13 um long; ng= and the diode count nothing
    gate_area = (2 * um("0.5") + 3 * um("1") + um("0.42")) * um("0.13")
    data = area.collect([lef], kit, schematics=tmp_path / "cells", partners={})
    assert (data["cells"][0].transistors, data["cells"][0].gate_area) == (6, gate_area)
    row = page_row(out.read_text(), "Devices", "mixed_case")
    assert row[1:3] == ["6", "0.5746"]


def test_gate_area_share_of_the_reference(kit, tmp_path):
    data = area.collect([write_cell(tmp_path, "inverter_case")], kit, schematics=tmp_path / "cells", partners={})
    cell, reference = data["cells"][0], data["reference"]
    assert cell.gate_area == (um("0.42") + um("0.64")) * um("0.13")
    row = page_row(area.write_page(data, "metalgridcheck area"), "Devices", "inverter_case")
    assert row == ["inverter_case", "2", "0.1378", f"{float(cell.gate_area / reference.gate_area):.3f}"]


# inputs that stop the run

def stop(capsys, tmp_path, lef, *words):
    out = tmp_path / "out" / "area.md"
    code, printed, error = run(capsys, str(lef), "--schematics", str(tmp_path / "cells"), "--out", str(out), *words)
    assert code == 2
    assert printed == ""
    assert error.startswith("metalgridcheck: ")
    assert not out.exists()
    return error


def test_lef_without_size_stops(tmp_path, capsys):
    lef = write_lef_without_size(tmp_path, "cell_case")
    assert f"LEF {lef} gives no SIZE for MACRO cell_case" in stop(capsys, tmp_path, lef)


@pytest.mark.parametrize("size", ["SIZE 5.28 BY ;", "SIZE 5.28 3.78 ;", "SIZE five BY 3.78 ;", "SIZE 5.28 BY 3.78",
                                  "SIZE 0 BY 3.78 ;", "SIZE 5.28 BY 3.78 ; SIZE"])
def test_garbled_size_line_stops(tmp_path, capsys, size):
    lef = write_cell(tmp_path, "cell_case", size=size)
    error = stop(capsys, tmp_path, lef)
    assert "SIZE line" in error and "cell_case" in error and str(lef) in error


def test_two_size_lines_stop(tmp_path, capsys):
    lef = write_cell(tmp_path, "cell_case", size="SIZE 5.28 BY 3.78 ;\n  SIZE 4.8 BY 3.78 ;")
    assert "gives MACRO cell_case 2 SIZE lines" in stop(capsys, tmp_path, lef)


def test_cell_not_in_its_lef_stops(tmp_path, capsys):
    lef = write_cell(tmp_path, "cell_case", macro="other_case")
    assert f"LEF {lef} holds no MACRO cell_case" in stop(capsys, tmp_path, lef)


def test_missing_lef_stops(tmp_path, capsys):
    lef = tmp_path / "lef" / "cell_case.lef"
    assert f"LEF {lef} is missing" in stop(capsys, tmp_path, lef)


def test_missing_schematic_stops(tmp_path, capsys):
    lef = write_cell(tmp_path, "cell_case", schematic=False)
    assert f"schematic {tmp_path / 'cells' / 'cell_case.cdl'} is missing" in stop(capsys, tmp_path, lef)


@pytest.mark.parametrize("line, reason", [
    ("MN2 Y A VSS", "words without '='"),
    ("MN2 Y A VSS VSS sg13_lv_nmos w=abc l=130n", "w=abc"),
    ("MN2 Y A VSS VSS sg13_lv_nmos w=420n", "no l="),
    ("MN2 Y A VSS VSS sg13_lv_nmos w=420n l=130n m=0.5", "m=0.5"),
    ("MN2 Y A VSS VSS sg13_lv_nmos w=420n l=130n w=300n", "parameter 'w=300n'"),
    ("MN2 Y A VSS VSS sg13_lv_nmos w=420nm l=130n", "w=420nm"),
    ("Q1 Y A VSS npn", "not a transistor"),
    ("XI1 Y A VDD VSS sg13g2_inv_1", "does not expand"),
    (".param w=1u", "not a transistor"),
])
def test_garbled_schematic_line_stops(tmp_path, capsys, line, reason):
    lef = write_cell(tmp_path, "cell_case", devices=INVERTER + (line,))
    error = stop(capsys, tmp_path, lef)
    assert f"cannot read line 5 of schematic {tmp_path / 'cells' / 'cell_case.cdl'}" in error
    assert reason in error and line in error


def test_schematic_without_the_subcircuit_or_its_end_stops(tmp_path, capsys):
    lef = write_cell(tmp_path, "cell_case")
    (tmp_path / "cells" / "cell_case.cdl").write_text(".SUBCKT other_case A\n.ENDS\n")
    assert "holds no subcircuit cell_case" in stop(capsys, tmp_path, lef)
    write_cell(tmp_path, "cell_case", ends=False)
    assert "opens the subcircuit cell_case and never ends it" in stop(capsys, tmp_path, lef)


def test_kit_nokit_stops(tmp_path, capsys):
    lef = write_cell(tmp_path, "cell_case")
    assert "nokit" in stop(capsys, tmp_path, lef, "--kit", "nokit")


def test_reference_not_in_the_kit_lef_stops(kit, tmp_path, capsys):
    lef = write_cell(tmp_path, "cell_case")
    assert f"LEF {kit.lef_path} holds no MACRO nocell" in stop(capsys, tmp_path, lef, "--reference", "nocell")


def test_reference_without_transistors_stops(kit, tmp_path, capsys):
    lef = write_cell(tmp_path, "cell_case")
    error = stop(capsys, tmp_path, lef, "--reference", "sg13g2_fill_1")
    assert f"the subcircuit sg13g2_fill_1 of schematic {kit.cdl_path} holds no transistor" in error


def test_reference_given_as_a_cell_stops(tmp_path, capsys):
    lef = write_cell(tmp_path, "sg13g2_dfrbp_1", width="13.92")
    assert "the reference sg13g2_dfrbp_1 is given as a cell as well" in stop(capsys, tmp_path, lef)


def test_divider_without_its_partner_stops(tmp_path, capsys):
    lef = write_cell(tmp_path, "rzv_div2_1")
    assert "rzv_div2_1 runs only with ckgen_1" in stop(capsys, tmp_path, lef)


def test_missing_or_tableless_committed_page_stops(tmp_path, capsys):
    lef = write_cell(tmp_path, "cell_case")
    page = tmp_path / "committed.md"
    assert f"the committed page {page} is missing" in stop(capsys, tmp_path, lef, "--compare", str(page))

    page.write_text("This page holds no tables.\n")
    code, _, error = run(capsys, str(lef), "--schematics", str(tmp_path / "cells"), "--out",
                         str(tmp_path / "area.md"), "--compare", str(page))
    assert code == 2
    assert f"{page} holds no Area table" in error


# compare

@pytest.fixture
def committed(kit, tmp_path, capsys):
    lefs = [write_cell(tmp_path, name, width=width) for name, width in (("one_case", "5.28"), ("two_case", "4.32"))]
    page = tmp_path / "doc" / "area.md"
    code, _, _ = run(capsys, *map(str, lefs), "--schematics", str(tmp_path / "cells"), "--out", str(page))
    assert code == 0
    return lefs, page


def compare(capsys, tmp_path, lefs, page):
    return run(capsys, *map(str, lefs), "--schematics", str(tmp_path / "cells"), "--out",
               str(tmp_path / "build" / "area.md"), "--compare", str(page))


def test_unchanged_page_holds(tmp_path, capsys, committed):
    lefs, page = committed
    code, printed, _ = compare(capsys, tmp_path, lefs, page)
    assert code == 0
    assert f"area: the figures of {page} hold" in printed
    assert (tmp_path / "build" / "area.md").read_text() == page.read_text()


def test_changed_size_names_the_cell_and_the_figure(tmp_path, capsys, committed):
    lefs, page = committed
    write_cell(tmp_path, "two_case", width="4.80")
    code, printed, _ = compare(capsys, tmp_path, lefs, page)
    assert code == 1
    assert f"{page}: two_case area (um2) is 18.144 now and 16.3296 on the page" in printed
    assert f"{page}: two_case sites is 10 now and 9 on the page" in printed
    assert "one_case area" not in printed
    assert re.search(rf"Run .*lef/two_case.lef sha256 is \w+ now and \w+ on the page", printed)


def test_changed_figure_on_the_page_is_named(tmp_path, capsys, committed):
    lefs, page = committed
    text = page.read_text()
    row = "| one_case | 2 | 0.1378 |"
    assert row in text
    page.write_text(text.replace(row, "| one_case | 3 | 0.1378 |"))
    code, printed, _ = compare(capsys, tmp_path, lefs, page)
    assert code == 1
    assert f"{page}: one_case transistors is 2 now and 3 on the page" in printed


def test_changed_schematic_hash_is_named(tmp_path, capsys, committed):
    lefs, page = committed
    path = tmp_path / "cells" / "one_case.cdl"
    path.write_text("* the same devices\n" + path.read_text())
    code, printed, _ = compare(capsys, tmp_path, lefs, page)
    assert code == 1
    assert re.search(r"Run .*cells/one_case.cdl sha256 is \w+ now and \w+ on the page", printed)
    assert printed.count(f"{page}:") == 1


def test_page_names_its_run_by_command_kit_and_hashes(kit, tmp_path, capsys, committed):
    lefs, page = committed
    text = page.read_text()
    assert text.splitlines()[0].startswith("This page is generated by metalgridcheck/area.py")
    assert f"`metalgridcheck area {lefs[0]} {lefs[1]} --reference sg13g2_dfrbp_1 --schematics {tmp_path / 'cells'}` " \
           f"on the kit {kit.name}" in text
    run_part = text.split("## Run\n", 1)[1]
    hashes = dict(re.findall(r"^\| (\S+) \| ([0-9a-f]+) \|$", run_part, re.M))
    assert set(hashes) == {str(lefs[0]), str(lefs[1]), str(tmp_path / "cells" / "one_case.cdl"),
                           str(tmp_path / "cells" / "two_case.cdl"),
                           f"{kit.name}/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef",
                           f"{kit.name}/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl"}
    assert hashes[str(lefs[0])] == hashlib.sha256(lefs[0].read_bytes()).hexdigest()[:12]
    assert not re.search(r"\bcommit\b", text)


def test_committed_page_holds_for_the_committed_lef(tmp_path, capsys, monkeypatch):
    monkeypatch.chdir(REPOSITORY)
    lefs = [f"lef/{name}.lef" for name in CELLS]
    code, printed, error = run(capsys, *lefs, "--out", str(tmp_path / "area.md"), "--compare", "doc/area.md")
    assert (code, error) == (0, ""), printed
