SLEWS = (0.0186, 0.0966)
LOADS = (0.001, 0.004)

SMALL_LIBERTY = """/* two tables and a state, for the reader */
library (small) {
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1,pf);
  default_max_transition : 2.5074;
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966");
    index_2 ("0.001, 0.004");
  }
  cell (inv_small) {
    leakage_power () {
      value : 12.5;
      when : "!A";
    }
    pin (A) {
      direction : "input";
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : "output";
      max_capacitance : 0.004;
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (delay_2x2) {
          values ( \\
            "0.05, 0.07", \\
            "0.06, 0.08" \\
          );
        }
        rise_transition (delay_2x2) {
          index_1 ("0.0186, 0.0966");
          index_2 ("0.001, 0.004");
          values ("0.02, 0.04", "0.03, 0.05");
        }
      }
    }
  }
}
"""

# the pieces of SMALL_LIBERTY that the garbled cases replace, and what replaces them
GARBLED = {
    "unbalanced brace": ("  }\n}\n", "  }\n"),
    "extra brace": ("  }\n}\n", "  }\n}\n}\n"),
    "long values row": ('"0.06, 0.08" \\', '"0.06, 0.08, 0.09" \\'),
    "short values row": ('values ("0.02, 0.04", "0.03, 0.05");', 'values ("0.02, 0.04", "0.03");'),
    "missing values row": ('values ("0.02, 0.04", "0.03, 0.05");', 'values ("0.02, 0.04");'),
    "word in values": ('"0.05, 0.07"', '"0.05, fast"'),
    "falling index": ('index_1 ("0.0186, 0.0966");\n          index_2', 'index_1 ("0.0966, 0.0186");\n          index_2'),
    "open comment": ("for the reader */", "for the reader"),
    "missing semicolon": ('direction : "input";', 'direction : "input"'),
    "attribute twice": ('direction : "input";', 'direction : "input";\n      direction : "input";'),
    "unknown unit": ('time_unit : "1ns";', 'time_unit : "1fortnight";'),
    "stray character": ("max_capacitance : 0.004;", "max_capacitance = 0.004;"),
}

CELL_PINS = {
    "ckgen_1": {"inputs": ("CK",), "outputs": {"CKP": ("CK",), "CKN": ("CK",)}, "clock": "CK",
                "states": ("CK", "!CK")},
    "rzv_div2_1": {"inputs": ("CK", "CKB"), "outputs": {"Q": ("CK", "CKB"), "QB": ("CK", "CKB")}, "clock": "CK",
                   "states": ("!CK & CKB & !Q & !QB", "CK & !CKB & Q & !QB", "CK & !CKB & !Q & QB")},
    "tspc_dff_1": {"inputs": ("D", "CLK"), "outputs": {"Q": ("CLK",)}, "clock": "CLK", "data": "D", "pulse": True,
                   "states": ("!CLK & !D & !Q", "CLK & D & Q")},
    "tspc_div2_1": {"inputs": ("CLK",), "outputs": {"Q": ("CLK",)}, "clock": "CLK", "pulse": True,
                    "states": ("!CLK & !Q", "CLK & Q")},
}

# ckgen_1 figures that the switched stand-in below meets at 1.2 V: 5 fF charged on a rising CK, 12 fF on a falling
# one, and 1.44 uW in the 1 Mohm resistor in each state
STAND_IN_ENERGY = {("CKP", 1): 3.6, ("CKN", 0): 3.6, ("CKP", 0): 8.64, ("CKN", 1): 8.64}
STAND_IN_LEAKAGE = {"CK": 1.44e6, "!CK": 1.44e6}

SWITCHED_CKGEN = """* ckgen_1 stand-in: ideal switches charge known capacitors from VDD
.subckt ckgen_1 CK CKP CKN VDD VSS
.model close_high sw vt=0.5 vh=0 ron=5k roff=1e15
.model close_low sw vt=-0.5 vh=0 ron=5k roff=1e15
rleak VDD VSS 1meg
sp_up VDD CKP CK VSS close_high
sp_down CKP VSS VSS CK close_low
sn_up VDD CKN VSS CK close_low
sn_down CKN VSS CK VSS close_high
cp CKP VSS 5f
cn CKN VSS 12f
xidle VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u
.ends ckgen_1
"""

PORTS = {"ckgen_1": "CK CKP CKN VDD VSS", "rzv_div2_1": "CK CKB Q QB VDD VSS", "tspc_dff_1": "D CLK Q VDD VSS",
         "tspc_div2_1": "CLK Q VDD VSS"}

VERILOG = {
    "ckgen_1": ["(CK => CKP) = (0.0600, 0.0600);", "(CK => CKN) = (0.0600, 0.0600);"],
    "rzv_div2_1": ["(CK => Q) = (0.0600, 0.0600);", "(CKB => Q) = (0.0600, 0.0600);",
                   "(CK => QB) = (0.0600, 0.0600);", "(CKB => QB) = (0.0600, 0.0600);"],
    "tspc_dff_1": ["(posedge CLK => (Q : D)) = (0.0600, 0.0600);",
                   "$setuphold (posedge CLK, posedge D, 0.0200, 0.0200, notifier);",
                   "$setuphold (posedge CLK, negedge D, 0.0200, 0.0200, notifier);",
                   "$width (posedge CLK, 0.0800, 0, notifier);", "$width (negedge CLK, 0.0800, 0, notifier);"],
    "tspc_div2_1": ["(posedge CLK => (Q : 1'bx)) = (0.0600, 0.0600);", "$width (posedge CLK, 0.0800, 0, notifier);",
                    "$width (negedge CLK, 0.0800, 0, notifier);"],
}


def numbers(values):
    return ", ".join(f"{value:g}" for value in values)


def table(kind, template, rows, indent, axes=2, second=LOADS):
    pad = " " * indent
    lines = [f"{pad}{kind} ({template}) {{", f'{pad}  index_1 ("{numbers(SLEWS)}");']
    if axes == 2:
        lines.append(f'{pad}  index_2 ("{numbers(second)}");')
    lines.append(f"{pad}  values ({', '.join(chr(34) + numbers(row) + chr(34) for row in rows)});")
    return lines + [f"{pad}}}"]


def flat(value, axes=2):
    return [[value] * len(LOADS) for _ in SLEWS] if axes == 2 else [[value] * len(SLEWS)]


def cell_text(name, energy=None, leakage=None):
    """A cell group with every group and table that char.confirm reads, each table filled with one number."""
    pins = CELL_PINS[name]
    energy = energy or {}
    leakage = leakage or {}
    lines = [f"  cell ({name}) {{"]
    for when in pins["states"]:
        lines += ["    leakage_power () {", f"      value : {leakage.get(when, 100.0):g};", f'      when : "{when}";', "    }"]
    for pin in pins["inputs"]:
        lines += [f"    pin ({pin}) {{", '      direction : "input";', "      max_transition : 2.5074;"]
        if pin == pins["clock"] and pins.get("pulse"):
            lines += ["      timing () {", f'        related_pin : "{pin}";', "        timing_type : min_pulse_width;"]
            lines += table("rise_constraint", "pulse_2", flat(0.08, 1), 8, 1)
            lines += table("fall_constraint", "pulse_2", flat(0.08, 1), 8, 1)
            lines.append("      }")
        if pin == pins.get("data"):
            for kind in ("setup", "hold"):
                lines += ["      timing () {", f'        related_pin : "{pins["clock"]}";', f"        timing_type : {kind}_rising;"]
                lines += table("rise_constraint", "constraint_2x2", [[0.02, 0.02], [0.02, 0.02]], 8, second=SLEWS)
                lines += table("fall_constraint", "constraint_2x2", [[0.02, 0.02], [0.02, 0.02]], 8, second=SLEWS)
                lines.append("      }")
            lines += ["      internal_power () {", '        when : "!CLK";']
            lines += table("rise_power", "passive_2", flat(0.001, 1), 8, 1)
            lines += table("fall_power", "passive_2", flat(0.001, 1), 8, 1)
            lines.append("      }")
        lines.append("    }")
    for pin, related in pins["outputs"].items():
        lines += [f"    pin ({pin}) {{", '      direction : "output";', f"      max_capacitance : {LOADS[-1]:g};"]
        for source in related:
            lines += ["      timing () {", f'        related_pin : "{source}";', "        timing_type : combinational;"]
            for kind in ("cell_rise", "rise_transition", "cell_fall", "fall_transition"):
                lines += table(kind, "delay_2x2", flat(0.06), 8)
            lines.append("      }")
        lines += ["      internal_power () {", f'        related_pin : "{pins["clock"]}";']
        lines += table("rise_power", "energy_2x2", flat(energy.get((pin, 1), 4.0) / 1000), 8)
        lines += table("fall_power", "energy_2x2", flat(energy.get((pin, 0), 4.0) / 1000), 8)
        lines += ["      }", "    }"]
    return lines + ["  }"]


def library_text(name, drop=(), energy=None, leakage=None):
    """A library of the four cells, less those in drop; energy in fJ and leakage in pW set ckgen_1's figures."""
    lines = [f"library ({name}) {{", '  time_unit : "1ns";', '  voltage_unit : "1V";', '  leakage_power_unit : "1pW";',
             "  capacitive_load_unit (1,pf);", "  default_max_transition : 2.5074;"]
    for template, kind, second in (("delay_2x2", "lu_table_template", LOADS), ("energy_2x2", "power_lut_template", LOADS),
                                   ("passive_2", "power_lut_template", None), ("constraint_2x2", "lu_table_template", SLEWS),
                                   ("pulse_2", "lu_table_template", None)):
        lines += [f"  {kind} ({template}) {{", f'    index_1 ("{numbers(SLEWS)}");']
        lines += [f'    index_2 ("{numbers(second)}");'] if second else []
        lines.append("  }")
    for cell in CELL_PINS:
        if cell not in drop:
            lines += cell_text(cell, energy if cell == "ckgen_1" else None, leakage if cell == "ckgen_1" else None)
    return "\n".join(lines + ["}", ""])


def verilog_text(name):
    ports = PORTS[name].replace(" VDD VSS", "").split()
    return "\n".join(["`timescale 1ns/1ps", f"module {name} ({', '.join(ports)});", "  specify",
                      *(f"    {line}" for line in VERILOG[name]), "  endspecify", "endmodule", ""])


def netlist_text(name):
    return f".subckt {name} {PORTS[name]}\nm1 VSS VSS VSS VSS sg13_lv_nmos w=0.15u l=0.13u\n.ends {name}\n"


def write_inputs(root, corner_names, drop=()):
    """Liberty files of every corner, Verilog models and netlists of the four cells under root."""
    for folder in ("lib", "verilog", "extracted"):
        (root / folder).mkdir(parents=True, exist_ok=True)
    for corner in corner_names:
        (root / "lib" / f"dividers_{corner}.lib").write_text(library_text(f"dividers_{corner}", drop))
    for name in PORTS:
        (root / "verilog" / f"{name}.v").write_text(verilog_text(name))
        (root / "extracted" / f"{name}.spice").write_text(netlist_text(name))
    return ["--lib", str(root / "lib"), "--verilog", str(root / "verilog"), "--extracted", str(root / "extracted"),
            "--work", str(root / "work")]
