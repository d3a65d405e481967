from pathlib import Path

HEIGHT = "3.78"

# one inverter: 420 nm and 640 nm wide, 130 nm long
INVERTER = (
    "MN1 Y A VSS VSS sg13_lv_nmos m=1 w=420.00n l=130.00n ng=1",
    "MP1 Y A VDD VDD sg13_lv_pmos m=1 w=640.00n l=130.00n ng=1",
)

# m= and unit suffixes, a continuation line, upper case, a value in metres and a diode that is no transistor
MIXED = (
    "MN1 Y A VSS VSS sg13_lv_nmos m=2 w=0.5u l=130n ng=2",
    "MP1 Y A VDD VDD sg13_lv_pmos w=1e-6",
    "+ l=0.13u m=3",
    "MN2 Y B VSS VSS SG13_LV_NMOS M=1 W=420.00N L=130.00N",
    "DD1 VSS A dantenna m=1 w=780n l=780n a=608.4f p=3.12u",
)


def lef_text(name, size=None, macro=None):
    """A LEF abstract of one macro; size is the whole SIZE line, or None to leave it out."""
    macro = macro or name
    lines = ["VERSION 5.7 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "", f"MACRO {macro}", "  CLASS CORE ;",
             "  ORIGIN 0 0 ;", f"  FOREIGN {macro} 0 0 ;"]
    if size is not None:
        lines.append(f"  {size}")
    lines += ["  SYMMETRY X Y ;", "  SITE CoreSite ;", "  PIN A", "    DIRECTION INPUT ;", "    USE SIGNAL ;",
              "  END A", f"END {macro}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def schematic_text(name, devices=INVERTER, ends=True):
    lines = [f".SUBCKT {name} A Y VDD VSS", "*.PININFO A:I Y:O VDD:B VSS:B"] + list(devices)
    if ends:
        lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def write_cell(folder, name, width="5.28", height=HEIGHT, size=None, macro=None, devices=INVERTER,
               schematic=True, ends=True):
    """folder/lef/NAME.lef and folder/cells/NAME.cdl; returns the LEF path."""
    folder = Path(folder)
    (folder / "lef").mkdir(parents=True, exist_ok=True)
    (folder / "cells").mkdir(parents=True, exist_ok=True)
    lef = folder / "lef" / f"{name}.lef"
    lef.write_text(lef_text(name, size or f"SIZE {width} BY {height} ;", macro))
    if schematic:
        (folder / "cells" / f"{name}.cdl").write_text(schematic_text(name, devices, ends))
    return lef


def write_lef_without_size(folder, name):
    lef = write_cell(folder, name)
    lef.write_text(lef_text(name, None))
    return lef
