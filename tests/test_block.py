import hashlib
import json
import os
import re
import subprocess
from pathlib import Path

import pytest

from cases.block_cases import DEF_TEXT, FINISH, ROUTE, ROUTED, block_gds, write_flow
from metalgridcheck import block
from metalgridcheck.block import BlockError

REPOSITORY = Path(__file__).resolve().parent.parent


# flow set-up

def flow_variable(name):
    flow_home = os.environ.get("FLOW_HOME")
    assert flow_home, "FLOW_HOME is not set, so the block's flow set-up cannot be read"
    result = subprocess.run(
        ["make", "--no-print-directory", "-s", "-f", f"{flow_home}/Makefile",
         f"DESIGN_CONFIG={REPOSITORY}/block/config.mk", f"print-{name}"],
        cwd=REPOSITORY, capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    match = re.search(rf"^{name}: ?(.*)$", result.stdout, re.M)
    assert match, result.stdout
    return match.group(1).split()


def test_flow_reads_the_typical_liberty_of_the_cells():
    files = flow_variable("LIB_FILES")
    assert f"{REPOSITORY}/build/lib/dividers_typ_1p20V_25C.lib" in files
    assert any(name.endswith("/sg13g2_stdcell_typ_1p20V_25C.lib") for name in files)
    assert not any("slow" in name or "fast" in name for name in files)


def test_flow_takes_no_liberty_from_additional_libs():
    assert flow_variable("ADDITIONAL_LIBS") == []


def test_flow_takes_the_views_of_this_build():
    cells = ("ckgen_1", "rzv_div2_1", "tspc_dff_1", "tspc_div2_1")
    assert flow_variable("ADDITIONAL_LEFS") == [f"{REPOSITORY}/build/lef/{cell}.lef" for cell in cells]
    assert flow_variable("ADDITIONAL_GDS") == [f"{REPOSITORY}/build/gds/{cell}.gds" for cell in cells]


def test_metal2_tracks_follow_the_pin_grid(template):
    text = (REPOSITORY / "block" / "make_tracks.tcl").read_text()
    match = re.search(r"^make_tracks Metal2 (.*)$", text, re.M)
    assert match
    options = dict(re.findall(r"-(\w+) (\S+)", match.group(1)))
    assert float(options["x_pitch"]) == pytest.approx(template.track_pitch.value)
    assert float(options["x_offset"]) == pytest.approx(template.track_offset.value)
    assert template.track_pitch.value == pytest.approx(0.48)


def test_tspc_div2_1_abuts_rzv_div2_1_in_one_row():
    assert flow_variable("FOOTPRINT_TCL") == [f"{REPOSITORY}/block/place_dividers.tcl"]
    text = (REPOSITORY / "block" / "place_dividers.tcl").read_text()
    x = float(re.search(r"^place_inst -name u_rzv -origin \[list (\S+) \$row_y\]", text, re.M).group(1))
    width = re.search(r"\[expr (\S+) \+ (\S+)\] \$row_y\] -orientation R0", text)
    size = re.search(r"SIZE (\S+) BY", (REPOSITORY / "lef" / "rzv_div2_1.lef").read_text())
    assert float(width.group(1)) == pytest.approx(x)
    assert float(width.group(2)) == pytest.approx(float(size.group(1)))


# components

def test_components_are_counted_by_master(tmp_path):
    (tmp_path / "a.def").write_text(DEF_TEXT)
    masters = block.read_components(tmp_path / "a.def")
    assert masters == {"tspc_div2_1": 1, "sg13g2_dfrbp_1": 1, "sg13g2_fill_1": 2}


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("COMPONENTS 4 ;", "COMPONENTS 5 ;"), "declares 5 components and lists 4"),
    (lambda text: text.replace("- u_ff sg13g2_dfrbp_1", "u_ff sg13g2_dfrbp_1"), "cannot read the DEF component"),
    (lambda text: text.replace("END COMPONENTS", "END COMPS"), "no COMPONENTS section"),
])
def test_garbled_components_fail(tmp_path, edit, message):
    (tmp_path / "a.def").write_text(edit(DEF_TEXT))
    with pytest.raises(BlockError, match=message):
        block.read_components(tmp_path / "a.def")


def test_missing_def_fails(tmp_path):
    with pytest.raises(BlockError, match="DEF .* is missing"):
        block.read_components(tmp_path / "a.def")


# flow metrics

def test_metric_that_is_not_a_number_fails(tmp_path):
    write_flow(tmp_path, finish={**FINISH, "finish__design__core__area": "N/A"})
    with pytest.raises(BlockError, match="no number for finish__design__core__area"):
        block.metric(block.flow_metrics(tmp_path, "6_report"), "finish__design__core__area", "6_report")


def test_missing_stage_fails(tmp_path):
    logs = write_flow(tmp_path)
    (logs / "5_2_route.json").unlink()
    with pytest.raises(BlockError, match="expected one 5_2_route.json"):
        block.flow_metrics(tmp_path, "5_2_route")


def test_two_runs_in_one_folder_fail(tmp_path):
    logs = write_flow(tmp_path)
    other = logs.parent / "other"
    other.mkdir()
    (other / "5_2_route.json").write_text(json.dumps(ROUTE))
    with pytest.raises(BlockError, match="found 2"):
        block.flow_metrics(tmp_path, "5_2_route")


def test_garbled_metrics_fail(tmp_path):
    logs = write_flow(tmp_path)
    (logs / "6_report.json").write_text('{"finish__design__core__area": ')
    with pytest.raises(BlockError, match="cannot read"):
        block.flow_metrics(tmp_path, "6_report")


@pytest.mark.parametrize("text", ["", "95.5\n", "about a minute\n"])
def test_flow_time_that_is_not_whole_seconds_fails(tmp_path, text):
    write_flow(tmp_path, seconds=text)
    with pytest.raises(BlockError, match="flow time"):
        block.flow_seconds(tmp_path)


# Metal2 over the row cells

def test_routed_metal2_is_measured_inside_the_row_cells(tmp_path, kit):
    # ckgen_1 spans x from 2 to 6.32 um; the wire is 0.2 um wide and 1.0 um of it lies inside
    gds = block_gds(tmp_path / "b.gds", kit, [(5.32, 1.0, 7.32, 1.2)])
    drawn, over, footprint = block.metal2_figures(gds, kit)
    assert drawn == 0
    assert over == pytest.approx(0.2 * 1.0)
    assert footprint == pytest.approx((4.32 + 5.76 + 5.28 + 5.28) * 3.78)


def test_block_without_a_row_cell_fails(tmp_path, kit):
    gds = block_gds(tmp_path / "b.gds", kit, [])
    with pytest.raises(BlockError, match="holds no cell tspc_div2_2"):
        block.metal2_figures(gds, kit, cells=("ckgen_1", "tspc_div2_2"))


def test_block_without_metal2_has_none_over_the_row_cells(tmp_path, kit):
    drawn, over, _ = block.metal2_figures(block_gds(tmp_path / "b.gds", kit, []), kit)
    assert (drawn, over) == (0, 0)


def test_missing_block_gds_fails(tmp_path, kit):
    with pytest.raises(BlockError, match="block GDS .* is missing"):
        block.metal2_figures(tmp_path / "none.gds", kit)


def test_garbled_block_gds_fails(tmp_path, kit):
    (tmp_path / "b.gds").write_bytes(b"\x00\x06\x00\x02garbled")
    with pytest.raises(BlockError, match="cannot read block GDS"):
        block.metal2_figures(tmp_path / "b.gds", kit)


# routed check

def test_report_without_routed_check_fails(tmp_path):
    (tmp_path / "report.json").write_text(json.dumps({"checks": {}}))
    with pytest.raises(BlockError, match="holds no routed check"):
        block.routed_check(tmp_path / "report.json")


def test_routed_check_without_lvs_fails(tmp_path):
    report = json.loads(json.dumps(ROUTED))
    report["checks"]["routed"]["items"] = [item for item in report["checks"]["routed"]["items"]
                                           if item["name"] != "lvs"]
    (tmp_path / "report.json").write_text(json.dumps(report))
    with pytest.raises(BlockError, match="no routed item lvs"):
        block.routed_check(tmp_path / "report.json")


# page and drift

@pytest.fixture
def page(tmp_path, kit):
    work = tmp_path / "work"
    write_flow(work)
    block_gds(work / "6_final.gds", kit, [(5.32, 1.0, 7.32, 1.2)])
    (tmp_path / "report.json").write_text(json.dumps(ROUTED))
    root = tmp_path / "root"
    for name in block.SOURCES + block.VIEWS:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(name)
    return block.write_page(block.collect(work, tmp_path / "report.json", root=root, kit=kit))


def test_page_says_it_is_generated_and_names_its_run(page):
    lines = page.splitlines()
    assert "generated by `make block-report` (metalgridcheck/block.py)" in lines[2]
    digest = hashlib.sha256(b"block/divider_block.v").hexdigest()
    assert f"| block/divider_block.v | {digest} |" in page
    assert "| OpenROAD | OpenROAD 26Q2 |" in page
    figures = block.page_figures(page, "page")
    assert figures[("Figures", "utilisation")] == pytest.approx(28.611)
    assert figures[("Figures", "worst setup slack")] == pytest.approx(0.227)
    assert figures[("Figures", "routed wire length")] == 854
    assert figures[("Instances", "sg13g2_fill_1")] == 2


def test_page_equal_to_itself_holds(page):
    assert block.compare(page, page, "doc/block.md") == []


def test_changed_figure_is_named(page):
    changed = page.replace("| routed wire length | 854 |", "| routed wire length | 855 |")
    assert block.compare(changed, page, "doc/block.md") == [
        "doc/block.md: Figures routed wire length is 855 now and 854 on the page"]
    assert block.compare(page, changed, "doc/block.md") == [
        "doc/block.md: Figures routed wire length is 854 now and 855 on the page"]


def test_flow_time_is_not_compared(page):
    changed = page.replace("| flow time | 95 |", "| flow time | 300 |")
    assert changed != page
    assert block.compare(changed, page, "doc/block.md") == []


def test_instance_missing_from_the_page_is_named(page):
    committed = page.replace("| sg13g2_dfrbp_1 | 1 |\n", "")
    assert block.compare(page, committed, "doc/block.md") == [
        "doc/block.md: Instances sg13g2_dfrbp_1 is 1 now and absent from the page"]


def test_garbled_figure_line_fails(page):
    with pytest.raises(BlockError, match="cannot read the figure line"):
        block.compare(page, page.replace("| rows | 6 |", "| rows | six |"), "doc/block.md")


def test_page_without_figures_fails(page):
    with pytest.raises(BlockError, match="holds no Figures table"):
        block.compare(page, "# Routed block\n", "doc/block.md")


def test_missing_input_of_the_run_fails(tmp_path, kit):
    work = tmp_path / "work"
    write_flow(work)
    block_gds(work / "6_final.gds", kit, [])
    (tmp_path / "report.json").write_text(json.dumps(ROUTED))
    root = tmp_path / "root"
    for name in block.SOURCES:
        (root / name).parent.mkdir(parents=True, exist_ok=True)
        (root / name).write_text(name)
    with pytest.raises(BlockError, match="cannot read .*dividers_typ_1p20V_25C.lib"):
        block.collect(work, tmp_path / "report.json", root=root, kit=kit)
