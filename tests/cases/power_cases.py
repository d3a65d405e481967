from pathlib import Path

CORNER_PARAMETERS = {
    "mos_tt": {"toxo": 1.0, "cjorbot": 1.0},
    "mos_ss": {"toxo": 1.04, "cjorbot": 1.08},
}

CARD = {
    "swgeo": "1.0", "swjuncap": "3.0", "swjunasym": "0.0",
    "lvaro": "0.0", "lvarl": "0.0", "lvarw": "0.0", "wvaro": "0.0", "wvarl": "0.0", "wvarw": "0.0",
    "lap": "1e-08", "wot": "0.0", "dlq": "'-1e-08 -((1-pre_layout)*1e-08 )'", "dwq": "0.0",
    "toxo": "'2e-09*sg13g2_lv_{kind}_toxo'", "epsroxo": "3.9", "toxovo": "'2e-09*sg13g2_lv_{kind}_toxo'",
    "lov": "2e-08", "cfrw": "'1e-16 / ng'", "cgbovl": "0.0",
    "trj": "21.0", "cjorbot": "'0.001*sg13g2_lv_{kind}_cjorbot'", "cjorsti": "3e-11", "cjorgat": "3e-11",
    "vbirbot": "0.7", "vbirsti": "0.8", "vbirgat": "1.0", "pbot": "0.3", "psti": "0.3", "pgat": "0.5",
    "phigbot": "1.16", "phigsti": "1.16", "phiggat": "1.16",
}

# the devices of cells/tspc_div2_1.cdl with extracted diffusion sizes and Magic's subnode names
CELL_DEVICES = [
    "X0 s3 CLK__t0 n3__a_98_60t1 VSS__t7 sg13_lv_nmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0",
    "X1 n3__a_98_60t0 n2 VDD__t1 VDD__t0 sg13_lv_pmos ad=0.195p pd=1.78u as=80f ps=0.88u w=0.5u l=0.13u pre_layout=0",
    "X2 s2 CLK__t0 VSS__t6 VSS__t5 sg13_lv_nmos ad=37.8f pd=0.6u as=73.8f ps=0.82u w=0.42u l=0.13u pre_layout=0",
    "X3 n2__t1 n1 s2 VSS__t0 sg13_lv_nmos ad=0.3654p pd=2.58u as=37.8f ps=0.6u w=0.42u l=0.13u pre_layout=0",
    "X4 Q__t1 n3__a_98_60t2 VSS__t4 VSS__t3 sg13_lv_nmos ad=0.1428p pd=1.52u as=0.1428p ps=1.52u w=0.42u l=0.13u "
    "pre_layout=0",
    "X5 n1__t0 CLK__t0 s1 VDD__t0 sg13_lv_pmos ad=0.1428p pd=1.52u as=84f ps=0.82u w=0.42u l=0.13u pre_layout=0",
    "X6 VSS__t6 n3 n1__t1 VSS__t8 sg13_lv_nmos ad=73.8f pd=0.82u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0",
    "X7 VDD__t1 CLK__t0 n2__t0 VDD__t0 sg13_lv_pmos ad=80f pd=0.88u as=0.102p ps=1.28u w=0.3u l=0.13u pre_layout=0",
    "X8 Q__t0 n3__a_98_60t2 VDD__t2 VDD__t0 sg13_lv_pmos ad=0.1428p pd=1.52u as=0.1428p ps=1.52u w=0.42u l=0.13u "
    "pre_layout=0",
    "X9 VSS__t2 n2 s3 VSS__t1 sg13_lv_nmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.13u pre_layout=0",
    "X10 s1 n3 VDD__t4 VDD__t0 sg13_lv_pmos ad=84f pd=0.82u as=0.1428p ps=1.52u w=0.42u l=0.13u pre_layout=0",
]

CELL_WIRING = [
    "Rw0 Q Q__t0 17.6",
    "Rw1 n3 n3__a_98_60t2 15.4",
    "Cw0 CLK__t0 n1__t1 1.3e-16",
    "Cw1 Q__t0 VSS 1.6e-16",
    "Cw2 n2__t0 n3__a_98_60t0 5.3e-16",
    "Cw3 n1__t0 n3__a_98_60t2 2.1e-16",
    "Cw4 VSS s2 3.4e-18",
]

LOAD = """* sg13g2_inv_1, extracted by Magic
.subckt sg13g2_inv_1 Y A VDD VSS
X0 Y A VSS VSS sg13_lv_nmos ad=0.2516p pd=2.16u as=0.2516p ps=2.16u w=0.74u l=0.13u pre_layout=0
X1 Y A VDD VDD sg13_lv_pmos ad=0.3808p pd=2.92u as=0.3808p ps=2.92u w=1.12u l=0.13u pre_layout=0
Cw0 A VDD 1.1e-16
Cw1 A Y 7.2e-17
.ends sg13g2_inv_1
"""


def card(kind, leave_out=()):
    pairs = [f"{name} = {value.format(kind=kind)}" for name, value in CARD.items() if name not in leave_out]
    lines = [f".model sg13g2_lv_{kind}_psp psp103va type = {'+1' if kind == 'nmos' else '-1'}"]
    lines += ["+ " + "  ".join(pairs[index:index + 3]) for index in range(0, len(pairs), 3)]
    return "\n".join(lines) + "\n"


def subcircuit(kind):
    return (
        f".subckt sg13_lv_{kind} d g s b\n"
        "+ w=0.35u l=0.34u ng=1 m=1 as=0 ad=0 pd=0 ps=0 rfmode=0 pre_layout=1\n"
        ".include sg13g2_moslv_parm.lib\n"
        ".if (rfmode == 0)\n"
        f"    Nsg13_lv_{kind} d g s b sg13g2_lv_{kind}_psp\n"
        "    + w=w l=l as='as' ad='ad' pd='pd' ps='ps' nf='ng' mult='m'\n"
        ".else\n"
        f"    Nsg13_lv_{kind} d g s b sg13g2_lv_{kind}_psp_rf\n"
        "    + w=w l=l\n"
        ".endif\n"
        ".ends\n"
    )


def write_models(root, leave_out=()):
    """A kit tree with cornerMOSlv.lib, its model subcircuits and two model cards, as the kit lays them out."""
    models = Path(root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    sections = []
    for section, parameters in CORNER_PARAMETERS.items():
        lines = [f".LIB {section}"]
        for kind in ("nmos", "pmos"):
            lines += [f"  .param sg13g2_lv_{kind}_{name} = {value:.4f}" for name, value in parameters.items()]
        lines += ["  .include sg13g2_moslv_mod.lib", f".ENDL {section}", ""]
        sections.append("\n".join(lines))
    (models / "cornerMOSlv.lib").write_text("* corners\n" + "\n".join(sections))
    (models / "sg13g2_moslv_mod.lib").write_text(subcircuit("nmos") + "\n" + subcircuit("pmos"))
    (models / "sg13g2_moslv_parm.lib").write_text(card("nmos", leave_out) + "\n" + card("pmos", leave_out))
    return Path(root)


def write_cell(path, extra=(), drop=()):
    lines = [line for line in CELL_DEVICES + CELL_WIRING if line.split()[0] not in drop] + list(extra)
    path.write_text("* tspc_div2_1, extracted by Magic\n.subckt tspc_div2_1 CLK Q VDD VSS\n"
                    + "\n".join(lines) + "\n.ends tspc_div2_1\n")
    return path


def write_load(path):
    path.write_text(LOAD)
    return path


def write_bench(folder, period="1n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "div_tspc_div2_1.sp").write_text(
        f"div_tspc_div2_1 divide by two\n.param per={period} tr=50p t0=0.5n settle=8 cycles=16\n.end\n"
    )
    return folder


def write_power_values(path, typ, slow, unit=""):
    lines = ["row,where,value,unit,netlist"]
    if typ is not None:
        lines.append(f"tspc_div2_1_power,typ_1p20V_25C,{typ},{unit},layout")
    if slow is not None:
        lines.append(f"tspc_div2_1_power,slow_1p08V_125C,{slow},{unit},layout")
    path.write_text("\n".join(lines) + "\n")
    return path
