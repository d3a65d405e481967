import csv
import json
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parents[2]
CORNERS = ("typ_1p20V_25C", "slow_1p08V_125C")

# figures at typ and slow; rows left out are pending
VALUES = {
    "tspc_div2_1_ratio": (2.0, 2.0), "rzv_div2_1_ratio": (2.0, 2.0), "ref_dfrbp_ratio_record": (2.0, 2.0),
    "chain_ratio": (4.0, 4.0), "tspc_div2_1_high": (1.0, 1.0), "tspc_div2_1_low": (0.0, 0.0),
    "rzv_div2_1_high": (0.9996, 0.993), "rzv_div2_1_low": (0.0467, 0.0463),
    "tspc_div2_1_fmax": (5.147, 2.922), "tspc_div2_1_fmax_stretch": (5.147, 2.922), "ref_dfrbp_fmax_record": (3.2, 1.9),
    "tspc_div2_1_hold": (115478.0, 14590.0), "tspc_div2_1_hold_stretch": (115478.0, 14590.0),
    "tspc_div2_1_clock_slew": (2.524, 5.14), "ckgen_1_skew": (2.862, 6.406), "ckgen_1_skew_stretch": (2.862, 6.406),
    "tspc_dff_1_q_low_glitch": (0.0167, 0.0158), "ref_dfrbp_high": (1.0, 1.0), "ref_dfrbp_low": (0.0, 0.0),
    "tspc_dff_1_ratio": (2.0, 2.0), "tspc_dff_1_high": (1.0, 1.0), "tspc_dff_1_low": (0.0, 0.0),
    "tspc_div2_1_power": (9.0, 5.0), "tspc_div2_1_energy": (9.0, 5.0),
    "rzv_div2_1_power": (90.1, 48.9), "rzv_div2_1_energy": (90.1, 48.9),
    "ckgen_1_power": (12.0, 8.0), "ckgen_1_energy": (12.0, 8.0),
    "tspc_dff_1_power": (10.0, 6.0), "tspc_dff_1_energy": (10.0, 6.0),
    "ref_dfrbp_power": (30.0, 20.0), "ref_dfrbp_energy": (30.0, 20.0),
    # rows with `at`: one pair of corners for each setting
    "rzv_div2_1_load_ratio": {"cq=0 cqb=4f": (2.0, 2.0), "cq=4f cqb=4f": (2.0, 2.0)},
    "rzv_div2_1_load_high": {"cq=0 cqb=4f": (0.9945, 0.9136), "cq=4f cqb=4f": (0.9947, 0.9085)},
    "rzv_div2_1_load_low": {"cq=0 cqb=4f": (0.0478, 0.0611), "cq=4f cqb=4f": (0.0488, 0.0647)},
}
# dynamic nodes as the connectivity deck writes them, with klayout-pex capacitance in fF
DYNAMIC = {
    "tspc_div2_1": {"dynamic": {"n1": ["CLK=1"], "n2": ["CLK=1"], "n3": ["CLK=0"]}, "ratioed": {},
                    "capacitance_fF": {"n1": 0.5957, "n2": 0.8099, "n3": 1.4978}},
    "tspc_dff_1": {"dynamic": {"n1": ["CLK=1 D=0"], "n2": ["CLK=1 D=0"], "n3": ["CLK=0 D=0"]}, "ratioed": {},
                   "capacitance_fF": {"n1": 0.61, "n2": 0.82, "n3": 1.51}},
    "rzv_div2_1": {"dynamic": {"x1": ["CK=1 CKB=0"]}, "ratioed": {"x1": ["CK=0 CKB=1 (low)"]},
                   "capacitance_fF": {"x1": 0.7988}},
    "ckgen_1": {"dynamic": {}, "ratioed": {}},
}
PENDING = ("rzv_div2_1_fmax", "rzv_div2_1_fmax_high", "rzv_div2_1_fmax_low", "rzv_div2_1_hold",
           "rzv_div2_1_fmax_stretch")


def write_inputs(folder, values=VALUES, pending=PENDING, edit_csv=None, dynamic=None):
    folder.mkdir(parents=True, exist_ok=True)
    lines = [["row", "where", "value", "unit", "netlist"]]
    for name, pairs in values.items():
        for setting, pair in (pairs.items() if isinstance(pairs, dict) else [("", pairs)]):
            for corner, value in zip(CORNERS, pair):
                lines.append([name, f"{corner} {setting}" if setting else corner, repr(value), "", "layout"])
    with open(folder / "values.csv", "w", newline="") as handle:
        csv.writer(handle).writerows(lines)
    if edit_csv:
        path = folder / "values.csv"
        path.write_text(edit_csv(path.read_text()))

    (folder / "pending").write_text("# open items\n" + "".join(
        f"{'library:stretch' if name.endswith('_stretch') else 'dividers:spec'}:{name}    not measured yet\n"
        for name in pending))
    (folder / "report.json").write_text(json.dumps({"inputs": {"cells/tspc_div2_1.cdl": "ab" * 32}}))
    connectivity = folder / "connectivity"
    connectivity.mkdir(exist_ok=True)
    for cell, measured in (dynamic if dynamic is not None else DYNAMIC).items():
        (connectivity / f"{cell}.json").write_text(json.dumps({"deck": "connectivity", "cell": cell,
                                                                "measured": measured}))
    return folder


def arguments(folder, out, *extra):
    return ["--lib", str(REPOSITORY / "lib"), "--lef", str(REPOSITORY / "lef"),
            "--values", str(folder / "values.csv"), "--report", str(folder / "report.json"),
            "--limits", str(REPOSITORY / "signoff" / "dividers.limits.toml"),
            "--benches", str(REPOSITORY / "signoff" / "benches.toml"), "--config", str(REPOSITORY / "signoff" / "dividers.toml"),
            "--pending", str(folder / "pending"), "--connectivity", str(folder / "connectivity"),
            "--out", str(out), *extra]
