import json
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

import confirm_pex  # noqa: E402
from confirm_pex import PexCompareError, capacitances, compare, lines  # noqa: E402
from metalgridcheck import pex  # noqa: E402

MAGIC = """* flat RC netlist
.subckt tspc_div2_1 CLK Q VDD VSS
R0 n1 n1__a_1t0 12.5
C0 n1 VSS__label0xt1 0.1f
C1 n1__a_1t0 VSS 0.1f
C2 n1 n2__b 0.2f
C3 n3__c VSS 0.5f
C4 n2 n3 0.3f
C5 n3 n3__c 0.4f
.ends
"""


def write_magic(path, text=MAGIC):
    path.write_text(text)
    return path


def test_ground_and_coupling_are_summed_over_sub_nodes(tmp_path):
    found = capacitances(write_magic(tmp_path / "magic.spice"), ("n1", "n2", "n3"))
    assert found["n1"].ground == pytest.approx(0.2e-15)
    assert found["n1"].coupling == pytest.approx(0.2e-15)
    assert found["n2"].coupling == pytest.approx(0.5e-15)
    # a capacitor between two sub-nodes of one net is not counted
    assert found["n3"].total == pytest.approx(0.8e-15)


def test_coupling_counts_for_both_nets_in_either_order(tmp_path):
    swapped = MAGIC.replace("C2 n1 n2__b 0.2f", "C2 n2__b n1 0.2f")
    first = capacitances(write_magic(tmp_path / "a.spice"), ("n1", "n2"))
    second = capacitances(write_magic(tmp_path / "b.spice", swapped), ("n1", "n2"))
    assert first["n1"].coupling == second["n1"].coupling == pytest.approx(0.2e-15)
    assert first["n2"].coupling == second["n2"].coupling


def test_layout_names_are_mapped_to_the_schematic(tmp_path):
    text = "C0 \\$2 VSS 0.3f\nC1 \\$2 \\$3 0.1f\n"
    found = capacitances(write_magic(tmp_path / "kpex.spice", text), ("n1", "n2"), {"$2": "n1", "$3": "n2"})
    assert found["n1"].total == pytest.approx(0.4e-15)
    assert found["n2"].coupling == pytest.approx(0.1e-15)


@pytest.mark.parametrize("text, message", [
    (MAGIC.replace("0.3f", "0.3x"), "cannot read the capacitance"),
    (MAGIC.replace("C4 n2 n3 0.3f", "C4 n2"), "cannot read the capacitor"),
    ("* nothing\n", "holds no capacitor"),
    (MAGIC.replace("C2 n1 n2__b 0.2f\n", "").replace("C4 n2 n3 0.3f\n", ""), "no capacitance for n2"),
])
def test_garbled_or_missing_capacitance_fails(tmp_path, text, message):
    with pytest.raises(PexCompareError, match=message):
        capacitances(write_magic(tmp_path / "bad.spice", text), ("n1", "n2", "n3"))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(PexCompareError, match="cannot read"):
        capacitances(tmp_path / "absent.spice", ("n1",))


def fake_run(monkeypatch, tmp_path, kpex_ff, magic_ff, deck_ff=None):
    """A klayout-pex result and a Magic netlist whose only capacitors are to ground."""
    work = tmp_path / "work"
    folder = work / "kpex" / "tspc_div2_1__tspc_div2_1"
    folder.mkdir(parents=True)
    (folder / "tspc_div2_1_k25d_pex_netlist.spice").write_text(
        "".join(f"C{index} \\$L{net} VSS {value}f\n" for index, (net, value) in enumerate(kpex_ff.items())))
    monkeypatch.setattr(pex, "read_run", lambda path, cell, nets: {
        net: pex.NetCapacitance(net, kpex_ff[net] * 1e-15, f"$L{net}", "Metal1", 0.0, 0.0) for net in nets})
    summary = tmp_path / "tspc_div2_1.json"
    summary.write_text(json.dumps({"measured": {"capacitance_fF": deck_ff or kpex_ff}}))
    magic = write_magic(tmp_path / "magic.spice",
                        "".join(f"C{index} {net} VSS {value}f\n" for index, (net, value) in enumerate(magic_ff.items())))
    return compare(magic, summary, work, version="8.3.629")


@pytest.mark.parametrize("kpex_value, magic_value, holds", [
    (0.5, 1.0, True), (0.499, 1.0, False), (1.0, 0.5, True), (1.0, 0.499, False),
])
def test_ratio_band_is_a_factor_of_two_either_way(monkeypatch, tmp_path, kpex_value, magic_value, holds):
    kpex_ff = {"n1": 1.0, "n2": 1.0, "n3": kpex_value}
    magic_ff = {"n1": 1.0, "n2": 1.0, "n3": magic_value}
    rows, _ = fake_run(monkeypatch, tmp_path, kpex_ff, magic_ff)
    assert [row["holds"] for row in rows] == [True, True, holds]


def test_deck_value_that_differs_from_its_own_netlist_fails(monkeypatch, tmp_path):
    with pytest.raises(PexCompareError, match="differs from its klayout-pex netlist"):
        fake_run(monkeypatch, tmp_path, {"n1": 1.0, "n2": 1.0, "n3": 1.0}, {"n1": 1.0, "n2": 1.0, "n3": 1.0},
                 deck_ff={"n1": 1.0, "n2": 1.1, "n3": 1.0})


def test_summary_without_a_node_fails(monkeypatch, tmp_path):
    with pytest.raises(PexCompareError, match="no capacitance for n3"):
        fake_run(monkeypatch, tmp_path, {"n1": 1.0, "n2": 1.0, "n3": 1.0}, {"n1": 1.0, "n2": 1.0, "n3": 1.0},
                 deck_ff={"n1": 1.0, "n2": 1.0})


def test_page_gives_the_range_of_ratios(monkeypatch, tmp_path):
    rows, version = fake_run(monkeypatch, tmp_path, {"n1": 0.7, "n2": 0.8, "n3": 0.75}, {"n1": 1.0, "n2": 1.0, "n3": 1.0})
    text = "\n".join(lines(rows, version, tmp_path / "magic.spice"))
    assert "klayout-pex gives 0.70 to 0.80 of Magic's total" in text
    assert "Magic 8.3.629" in text
