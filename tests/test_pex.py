import subprocess
import sys
from pathlib import Path

import klayout.db as kdb
import pytest

from cases.pex_cases import (
    CELL,
    COPYING,
    FAILING,
    HANGING,
    LARGE_STRIP,
    SCHEMATIC_EXTRA_NET,
    SILENT,
    SMALL_STRIP,
    write_command,
    write_run,
)
from metalgridcheck.connectivity import DECK, RULES, ConnectivityDeck
from metalgridcheck import pex
from metalgridcheck.pex import KPEX, PexError, net_capacitance, read_run
from metalgridcheck.report import DeckInputError, Report

REPOSITORY = Path(__file__).resolve().parent.parent
DIVIDER = "tspc_div2_1"
DYNAMIC = ("n1", "n2", "n3")


def femto(value):
    return value * 1e15


def command(*arguments):
    result = subprocess.run(list(arguments), cwd=REPOSITORY, capture_output=True, text=True)
    assert result.returncode == 0, \
        f"{' '.join(arguments)} stopped with {result.returncode}:\n{result.stdout}{result.stderr}"
    return result


def stub(tmp_path, text="x", **fields):
    """A GDS and a schematic file for runs whose command is a stand-in."""
    gds = tmp_path / "case.gds"
    gds.write_bytes(b"")
    schematic = tmp_path / "case.cdl"
    schematic.write_text(text)
    return gds, schematic


# reader

def test_ground_and_coupling_are_summed(tmp_path):
    write_run(tmp_path, [
        "Cext_1 A {n1} 0.2f",
        "Cext_2 {n1} {n2} 0.05f",
        "Cext_3 {n1} VSS 0.3f",
        "Cext_4 {n2} B 0.125f",
        "Cext_5 {n2} VSS 1e-16",
        "Cext_6 B A 1f",
    ])

    result = read_run(tmp_path, CELL, ["n1", "n2", "A"])
    assert femto(result["n1"].farads) == pytest.approx(0.2 + 0.05 + 0.3)
    assert femto(result["n2"].farads) == pytest.approx(0.05 + 0.125 + 0.1)
    assert femto(result["A"].farads) == pytest.approx(0.2 + 1.0)
    assert result["n1"].layout_net.startswith("$")


@pytest.mark.parametrize("pair", ["{n1} {n2}", "{n2} {n1}"])
def test_coupling_counts_for_both_nets_in_either_order(tmp_path, pair):
    write_run(tmp_path, [f"Cext_1 {pair} 0.07f", "Cext_2 {n1} VSS 0.4f", "Cext_3 {n2} VSS 0.9f"])

    result = read_run(tmp_path, CELL, ["n1", "n2"])
    assert femto(result["n1"].farads) == pytest.approx(0.47)
    assert femto(result["n2"].farads) == pytest.approx(0.97)


def test_both_orders_of_one_pair_are_added(tmp_path):
    write_run(tmp_path, ["Cext_1 {n1} {n2} 0.07f", "Cext_2 {n2} {n1} 0.02f"])

    result = read_run(tmp_path, CELL, ["n1", "n2"])
    assert femto(result["n1"].farads) == pytest.approx(0.09)
    assert femto(result["n2"].farads) == pytest.approx(0.09)


def test_schematic_names_are_matched_without_case(tmp_path):
    write_run(tmp_path, ["Cext_1 {n1} VSS 0.4f"])

    assert set(read_run(tmp_path, CELL, ["N1"])) == {"N1"}


@pytest.mark.parametrize("line, garbled", [
    ("Cext_2 {n1} 0.05f", "capacitor"),
    ("Cext_2 {n1} {n2} 0.05xf", "capacitance"),
    ("Cext_2 {n1} {n2} -0.05f", "capacitance"),
    ("Rext_1 {n1} {n2} 12.5", "cannot read"),
    (".include models.lib", "cannot read"),
])
def test_garbled_line_fails(tmp_path, line, garbled):
    write_run(tmp_path, ["Cext_1 {n1} VSS 0.3f", line])

    with pytest.raises(PexError, match=garbled) as error:
        read_run(tmp_path, CELL, ["n1"])
    assert f"{CELL}_k25d_pex_netlist.spice:" in str(error.value)


def test_requested_net_without_capacitance_fails(tmp_path):
    write_run(tmp_path, ["Cext_1 {n1} VSS 0.3f"])

    with pytest.raises(PexError, match=r"holds no capacitance on net n2 \(\$"):
        read_run(tmp_path, CELL, ["n1", "n2"])


def test_empty_netlist_fails(tmp_path):
    write_run(tmp_path, [], devices=False)

    with pytest.raises(PexError, match="no capacitance on net n1"):
        read_run(tmp_path, CELL, ["n1"])


def test_netlist_of_another_cell_fails(tmp_path):
    write_run(tmp_path, ["Cext_1 {n1} VSS 0.3f"])
    spice = tmp_path / f"{CELL}_k25d_pex_netlist.spice"
    spice.write_text(spice.read_text().replace(f".SUBCKT {CELL}", ".SUBCKT other_cell"))

    with pytest.raises(PexError, match="cannot read '.SUBCKT other_cell"):
        read_run(tmp_path, CELL, ["n1"])


def test_unended_subcircuit_fails(tmp_path):
    write_run(tmp_path, ["Cext_1 {n1} VSS 0.3f"])
    spice = tmp_path / f"{CELL}_k25d_pex_netlist.spice"
    spice.write_text(spice.read_text().replace(f".ENDS {CELL}", ""))

    with pytest.raises(PexError, match="never ends it"):
        read_run(tmp_path, CELL, ["n1"])


def test_schematic_net_that_kpex_does_not_pair_fails(tmp_path):
    write_run(tmp_path, ["Cext_1 {n1} VSS 0.3f"], schematic=SCHEMATIC_EXTRA_NET)

    with pytest.raises(PexError, match="pairs no layout net with the schematic net N9"):
        read_run(tmp_path, CELL, ["n1"])


def test_net_missing_from_schematic_fails(tmp_path):
    write_run(tmp_path, ["Cext_1 {n1} VSS 0.3f"])

    with pytest.raises(PexError, match="holds no schematic net n7"):
        read_run(tmp_path, CELL, ["n1", "n7"])


@pytest.mark.parametrize("missing", [f"{CELL}.lvsdb.gz", f"{CELL}_k25d_pex_netlist.spice"])
def test_missing_output_file_fails(tmp_path, missing):
    write_run(tmp_path, ["Cext_1 {n1} VSS 0.3f"])
    (tmp_path / missing).unlink()

    with pytest.raises(PexError, match=f"kpex wrote no .*{missing}"):
        read_run(tmp_path, CELL, ["n1"])


def test_garbled_lvs_database_fails(tmp_path):
    write_run(tmp_path, ["Cext_1 {n1} VSS 0.3f"])
    (tmp_path / f"{CELL}.lvsdb.gz").write_text("#%lvsdb-klayout\nJ(\n")

    with pytest.raises(PexError, match="cannot read kpex's LVS database"):
        read_run(tmp_path, CELL, ["n1"])


# probe point

@pytest.mark.parametrize("strip, point", [(None, (2.5, 0.5)), (SMALL_STRIP, (2.5, 0.5)), (LARGE_STRIP, (2.5, 2.5))])
def test_point_lies_in_the_largest_piece_of_the_net(tmp_path, strip, point):
    write_run(tmp_path, ["Cext_1 {n1} VSS 0.3f"], strip=strip)

    result = read_run(tmp_path, CELL, ["n1"])["n1"]
    assert (result.layer, result.x, result.y) == ("Metal1", *point)


def test_net_without_probe_layer_shapes_fails(tmp_path):
    write_run(tmp_path, ["Cext_1 {n1} VSS 0.3f"], metal="metal3_con")

    with pytest.raises(PexError, match="has no shapes on metal1_con"):
        read_run(tmp_path, CELL, ["n1"])


# command

def test_stand_in_run_passes_the_engine_and_reads_its_results(tmp_path):
    source = tmp_path / "prepared"
    write_run(source, ["Cext_1 {n1} VSS 0.3f", "Cext_2 {n1} {n2} 0.1f"])
    arguments = tmp_path / "arguments"
    kpex = write_command(tmp_path / "kpex", COPYING, arguments=arguments, cell=CELL, source=source)
    gds, schematic = stub(tmp_path)

    result = net_capacitance(gds, CELL, schematic, ["n1"], tmp_path / "work", command=kpex)
    assert femto(result["n1"].farads) == pytest.approx(0.4)
    passed = arguments.read_text().split()
    assert passed[:3] == ["extract", "--pdk", "ihp-sg13g2"]
    assert {"--2.5D", "--cell", CELL, "--mode", "CC"} <= set(passed)


def test_failing_command_fails(tmp_path):
    kpex = write_command(tmp_path / "kpex", FAILING)
    gds, schematic = stub(tmp_path)

    with pytest.raises(PexError, match="(?s)exit code 3.*LVS deck of nokit"):
        net_capacitance(gds, CELL, schematic, ["n1"], tmp_path / "work", command=kpex)


def test_command_that_writes_nothing_fails(tmp_path):
    kpex = write_command(tmp_path / "kpex", SILENT)
    gds, schematic = stub(tmp_path)

    with pytest.raises(PexError, match="wrote 0 netlists"):
        net_capacitance(gds, CELL, schematic, ["n1"], tmp_path / "work", command=kpex)


def test_command_past_its_time_out_fails(tmp_path):
    kpex = write_command(tmp_path / "kpex", HANGING)
    gds, schematic = stub(tmp_path)

    with pytest.raises(PexError, match="did not finish within 1 s"):
        net_capacitance(gds, CELL, schematic, ["n1"], tmp_path / "work", command=kpex, timeout=1)


def test_missing_command_fails(tmp_path):
    gds, schematic = stub(tmp_path)

    with pytest.raises(PexError, match="cannot run kpex"):
        net_capacitance(gds, CELL, schematic, ["n1"], tmp_path / "work", command=tmp_path / "nokpex")


def test_missing_layout_fails(tmp_path):
    kpex = write_command(tmp_path / "kpex", SILENT)
    _, schematic = stub(tmp_path)

    with pytest.raises(PexError, match="GDS .*absent.gds not found"):
        net_capacitance(tmp_path / "absent.gds", CELL, schematic, ["n1"], tmp_path / "work", command=kpex)


def test_error_is_a_deck_input_error():
    assert issubclass(PexError, DeckInputError)


# real run

def test_dynamic_nodes_of_tspc_div2_1(kit, tmp_path):
    if not KPEX.exists():
        command("make", "venv")
    gds = tmp_path / f"{DIVIDER}.gds"
    command(sys.executable, "-m", "cells.layout.tspc", DIVIDER, str(gds))
    schematic = REPOSITORY / "cells" / f"{DIVIDER}.cdl"

    result = net_capacitance(gds, DIVIDER, schematic, DYNAMIC, tmp_path / "pex")
    assert set(result) == set(DYNAMIC)
    for value in result.values():
        assert value.farads > 0

    # each point lies on the net of the same schematic name in the connectivity deck's own extraction
    deck = ConnectivityDeck(kit)
    layout = kdb.Layout()
    layout.read(str(gds))
    extraction = deck.extract(layout, layout.cell(DIVIDER))
    names = deck.schematic_names(extraction, schematic, Report(DECK, DIVIDER, gds, layout.dbu, RULES))
    for net, value in result.items():
        probed = extraction.l2n.probe_net(extraction.l2n.layer_by_name(value.layer), kdb.DPoint(value.x, value.y))
        assert probed is not None, f"no {value.layer} net at ({value.x}, {value.y}) for {net}"
        assert names.get(probed.cluster_id) == net


def test_fingers_are_written_as_devices_of_one_finger():
    text = (".SUBCKT inv Z A VDD VSS\n"
            "MN1 Z A VSS VSS sg13_lv_nmos m=1 w=1.48u l=130.00n\n+ ng=2\n"
            "MP1 Z A VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1\n.ENDS\n")
    lines = pex.split_fingers(text, "inv.cdl").splitlines()
    assert "MN1_f0 Z A VSS VSS sg13_lv_nmos m=1 w=7.4e-07 l=130.00n ng=1" in lines
    assert "MN1_f1 Z A VSS VSS sg13_lv_nmos m=1 w=7.4e-07 l=130.00n ng=1" in lines
    assert "MP1 Z A VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1" in lines


@pytest.mark.parametrize("line", ["MN1 Z A VSS VSS sg13_lv_nmos w=1.48x l=0.13u ng=2",
                                  "MN1 Z A VSS VSS sg13_lv_nmos l=0.13u ng=2",
                                  "MN1 Z A VSS VSS sg13_lv_nmos w=1u l=0.13u ng=two"])
def test_unreadable_finger_line_fails(line):
    with pytest.raises(pex.PexError):
        pex.split_fingers(line + "\n", "bad.cdl")
