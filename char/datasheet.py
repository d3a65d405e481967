import argparse
import csv
import hashlib
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from char.confirm import InputError, read_library
from char.liberty import LibertyError, lef_area
from metalgridcheck.corners import CornerError, corners
from metalgridcheck.kit import Kit, KitError

COMMAND = "make datasheets"
REFERENCE = "sg13g2_dfrbp_1"
SLEW_NS = 0.1
LOADS_PF = (0.004, 0.015, 0.06)
TIME_FLOOR_PS = 0.5
SHARE = 0.01
# signoff measures no binding row on a bench of kit cells alone, so these stretch
# rows carry the reference's locked rows and are judged here
STAND_INS = {"ref_dfrbp_ratio_record": "ref_dfrbp_ratio", "ref_dfrbp_fmax_record": "ref_dfrbp_fmax"}
CELL_COMMENT = re.compile(r"cell \((\w+)\) \{\s*/\* clock-slew limit (\S+) ns")


GLITCH_NOTE = ("At the typical Liberty's CLK max_transition (2.21 ns) the row fails at typ_1p20V_25C: "
               "`signoff sim signoff/dividers.toml glitch_tspc_dff_1 --corner typ_1p20V_25C --at tr_slow=3.687n "
               "--at per=20n` gives 0.25.")
RZV_FMAX_NOTE = ("fmax is with one sg13g2_inv_1 on each output. With tspc_div2_1 clocked from Q, as in "
                 "divider_block, the chain is specified at 1 GHz only, and no bench finds its top frequency.")
CORNERS_NOTE = ("The cells are specified and characterised at typ_1p20V_25C and slow_1p08V_125C only. At fast corners, "
                "which the specification does not hold, tspc_div2_1, tspc_dff_1 and rzv_div2_1 fail at clock slews "
                "below the typical Liberty's max_transition (seen in runs outside the project's benches, which hold "
                "no fast corner).")
TOGGLE_NOTE = ("In the toggle, Q drives the sg13g2_inv_1 back to D and one more as its load.")
FMAX_EDGE_NOTE = "The fmax benches use edges of 50 ps or a tenth of the period, the shorter."
LOAD_NOTE = ("The rows rzv_div2_1_load_* run the bench of rzv_div2_1_ratio with a capacitor cq added to the "
             "sg13g2_inv_1 on Q and cqb to the one on QB. Their largest setting is the max_capacitance of Q and QB "
             "in the Liberty.")


class DatasheetError(Exception):
    pass


@dataclass(frozen=True)
class Figure:
    label: str
    row: str
    unit: str
    note: str = ""


@dataclass(frozen=True)
class Ratio:
    label: str
    rows: tuple
    reference: str
    unit: str


@dataclass(frozen=True)
class Sheet:
    name: str
    title: str
    design: str
    function: tuple
    use: str
    figures: tuple
    ratios: tuple
    reference_note: str
    partner: str = ""
    clock_slew: bool = False


SHEETS = {
    "tspc_dff_1": Sheet(
        "tspc_dff_1", "positive-edge TSPC flip-flop",
        "tspc_dff_1 is a true single-phase clock flip-flop of nine transistors and a two-transistor output "
        "inverter. It samples D on the rising edge of CLK and holds Q while CLK is high or low. Its inner nodes "
        "hold their level as charge, so CLK must keep toggling (see the clock-slew limit below).",
        (("CLK", "D", "Q next"), ("rising edge", "0", "0"), ("rising edge", "1", "1"),
         ("low, high or falling", "any", "Q")),
        "In a clock path tspc_dff_1 retimes a signal to a divided clock, or divides by two with an inverter from Q "
        "to D. The bench figures below are of that toggle, with the inverter supplied apart.",
        (Figure("input over output frequency at 1 GHz, wired as a toggle", "tspc_dff_1_ratio", "", TOGGLE_NOTE),
         Figure("Q high level at 1 GHz, share of the supply", "tspc_dff_1_high", ""),
         Figure("Q low level at 1 GHz, share of the supply", "tspc_dff_1_low", ""),
         Figure("highest Q with D held low, share of the supply, CLK slews of 10 ps and 0.5 ns, Q unloaded",
                "tspc_dff_1_q_low_glitch", "", GLITCH_NOTE),
         Figure("supply power at 1 GHz input", "tspc_dff_1_power", "uW"),
         Figure("supply energy per input cycle at 1 GHz", "tspc_dff_1_energy", "fJ")),
        (Ratio("supply power at 1 GHz input", ("tspc_dff_1_power",), "ref_dfrbp_power", "uW"),
         Ratio("supply energy per input cycle", ("tspc_dff_1_energy",), "ref_dfrbp_energy", "fJ")),
        "Both flip-flops are wired as toggles and driven and loaded alike. No bench searches the top frequency of "
        "the tspc_dff_1 toggle, so only power and area are compared.",
        clock_slew=True,
    ),
    "tspc_div2_1": Sheet(
        "tspc_div2_1", "TSPC divide-by-2",
        "tspc_div2_1 is a true single-phase clock flip-flop whose inverted output is fed back, so that Q toggles "
        "on every rising edge of CLK. It has no reset, and its power-up state is set by the start state of "
        "signoff/dividers.toml (n3 high, Q low). Its inner nodes hold their level as charge.",
        (("CLK", "Q next"), ("rising edge", "not Q"), ("low, high or falling", "Q")),
        "tspc_div2_1 halves a rail-to-rail clock. In the chain it is clocked by rzv_div2_1, whose low level lies "
        "above VSS (see the rzv_div2_1 datasheet).",
        (Figure("input over output frequency at 1 GHz", "tspc_div2_1_ratio", ""),
         Figure("Q high level at 1 GHz, share of the supply", "tspc_div2_1_high", ""),
         Figure("Q low level at 1 GHz, share of the supply", "tspc_div2_1_low", ""),
         Figure("fmax", "tspc_div2_1_fmax", "GHz", FMAX_EDGE_NOTE),
         Figure("longest held clock phase", "tspc_div2_1_hold", "ns"),
         Figure("largest CLK slew, 20 to 80 %, at which it divides", "tspc_div2_1_clock_slew", "ns"),
         Figure("chain ratio with ckgen_1 and rzv_div2_1 at 1 GHz", "chain_ratio", ""),
         Figure("supply power at 1 GHz input", "tspc_div2_1_power", "uW"),
         Figure("supply energy per input cycle at 1 GHz", "tspc_div2_1_energy", "fJ")),
        (Ratio("fmax", ("tspc_div2_1_fmax",), "ref_dfrbp_fmax_record", "GHz"),
         Ratio("supply power at 1 GHz input", ("tspc_div2_1_power",), "ref_dfrbp_power", "uW"),
         Ratio("supply energy per input cycle", ("tspc_div2_1_energy",), "ref_dfrbp_energy", "fJ")),
        "The reference is driven and loaded as tspc_div2_1 is.",
    ),
    "rzv_div2_1": Sheet(
        "rzv_div2_1", "Razavi divide-by-2 on a complementary clock",
        "rzv_div2_1 holds two Razavi latches of six transistors each, a master with its pull-ups on CK and a "
        "slave with its pull-ups on CKB. A latch stores while its pull-ups are on, and can only pull an output "
        "low while they are off. While a latch stores, its pull-up fights the cross-coupled NMOS that holds the "
        "other output low, which draws a static current and lifts that low level. The paper's table gives ten "
        "devices for this divider and its text names twelve (M1 to M12), which is the count built.",
        (("CK, CKB", "IQ next", "Q", "QB"), ("CK rises (CKB falls)", "not IQ", "CK and not IQ", "CK and IQ"),
         ("CK low (CKB high)", "IQ", "0", "0")),
        "rzv_div2_1 needs complementary clocks, which ckgen_1 makes from one clock. Q and QB are each high for "
        "one CK phase in four and do not swing from rail to rail (see the swing of the pins). In the chain, Q "
        "clocks tspc_div2_1.",
        (Figure("input over output frequency at 1 GHz, driven by ckgen_1", "rzv_div2_1_ratio", ""),
         Figure("Q and QB high level at 1 GHz, share of the supply", "rzv_div2_1_high", ""),
         Figure("Q and QB low level at 1 GHz, share of the supply", "rzv_div2_1_low", ""),
         Figure("input over output frequency at 1 GHz, capacitors added", "rzv_div2_1_load_ratio", "",
                LOAD_NOTE),
         Figure("Q and QB high level at 1 GHz, capacitors added, share of the supply", "rzv_div2_1_load_high", "",
                LOAD_NOTE),
         Figure("Q and QB low level at 1 GHz, capacitors added, share of the supply", "rzv_div2_1_load_low", "",
                LOAD_NOTE),
         Figure("fmax, one sg13g2_inv_1 on each output", "rzv_div2_1_fmax", "GHz",
                f"{FMAX_EDGE_NOTE} {RZV_FMAX_NOTE}"),
         Figure("high level at fmax, share of the supply", "rzv_div2_1_fmax_high", ""),
         Figure("low level at fmax, share of the supply", "rzv_div2_1_fmax_low", ""),
         Figure("longest held clock phase", "rzv_div2_1_hold", "ns"),
         Figure("supply power at 1 GHz input", "rzv_div2_1_power", "uW"),
         Figure("supply energy per input cycle at 1 GHz", "rzv_div2_1_energy", "fJ")),
        (Ratio("fmax", ("rzv_div2_1_fmax",), "ref_dfrbp_fmax_record", "GHz"),
         Ratio("supply power at 1 GHz input, with ckgen_1", ("rzv_div2_1_power", "ckgen_1_power"),
               "ref_dfrbp_power", "uW"),
         Ratio("supply energy per input cycle, with ckgen_1", ("rzv_div2_1_energy", "ckgen_1_energy"),
               "ref_dfrbp_energy", "fJ")),
        "rzv_div2_1 is compared together with the ckgen_1 that drives it, because it cannot run from one clock.",
        partner="ckgen_1", clock_slew=True,
    ),
    "ckgen_1": Sheet(
        "ckgen_1", "complementary clock generator",
        "ckgen_1 buffers CK through two inverters into ckbuf. CKN is ckbuf inverted, and CKP is ckbuf through a "
        "pass gate whose gates are tied on, with an NMOS gate load on CKP, so that the two phases cross together.",
        (("CK", "CKP", "CKN"), ("0", "0", "1"), ("1", "1", "0")),
        "ckgen_1 drives the CK and CKB inputs of rzv_div2_1 from one clock. The skew figure below is its "
        "crossing skew while it drives rzv_div2_1.",
        (Figure("CKP and CKN crossing skew, worse of the two CK edges", "ckgen_1_skew", "ps"),
         Figure("supply power at 1 GHz input, driving rzv_div2_1", "ckgen_1_power", "uW"),
         Figure("supply energy per input cycle at 1 GHz", "ckgen_1_energy", "fJ")),
        (Ratio("supply power at 1 GHz input, with rzv_div2_1", ("rzv_div2_1_power", "ckgen_1_power"),
               "ref_dfrbp_power", "uW"),
         Ratio("supply energy per input cycle, with rzv_div2_1", ("rzv_div2_1_energy", "ckgen_1_energy"),
               "ref_dfrbp_energy", "fJ")),
        "ckgen_1 is compared together with the rzv_div2_1 that it drives.",
        partner="rzv_div2_1",
    ),
}
REFERENCE_FIGURES = (
    Figure("input over output frequency at 1 GHz", "ref_dfrbp_ratio_record", ""),
    Figure("Q high level at 1 GHz, share of the supply", "ref_dfrbp_high", ""),
    Figure("Q low level at 1 GHz, share of the supply", "ref_dfrbp_low", ""),
    Figure("fmax", "ref_dfrbp_fmax_record", "GHz"),
    Figure("supply power at 1 GHz input", "ref_dfrbp_power", "uW"),
    Figure("supply energy per input cycle at 1 GHz", "ref_dfrbp_energy", "fJ"),
)


# inputs

def read_toml(path):
    path = Path(path)
    try:
        return tomllib.loads(path.read_text(encoding="utf-8"))
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error


def read_rows(paths):
    """Each specification row by name, from the limits file and the project's bench file."""
    rows, goals = {}, []
    for path in paths:
        table = read_toml(path)
        for row in table.get("spec", []):
            if "name" not in row or "figure" not in row:
                raise DatasheetError(f"{path}: a [[spec]] row lacks a name or a figure")
            rows[row["name"]] = row
        goals += table.get("goal", [])
    return rows, goals


def read_pending(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    keys = {}
    for line in text.splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            keys[key] = reason.strip()
    return keys


def read_values(path, corner_names):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"the signoff figures {path} are missing")
    try:
        with open(path, newline="", encoding="utf-8") as handle:
            reader = csv.DictReader(handle)
            columns = reader.fieldnames or []
            records = list(reader)
    except (OSError, UnicodeDecodeError, csv.Error) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    missing = [name for name in ("row", "where", "value", "unit", "netlist") if name not in columns]
    if missing:
        raise DatasheetError(f"{path} has no column {', '.join(missing)}")

    values = {}
    for number, record in enumerate(records, 2):
        if None in record or any(record[name] is None for name in columns):
            raise DatasheetError(f"{path} line {number}: cannot read {record}")
        if record["where"].split(" ")[0] not in corner_names:
            raise DatasheetError(f"{path} line {number}: {record['where']!r} is not a corner of the specification")
        try:
            value = float(record["value"])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise DatasheetError(f"{path} line {number}: row {record['row']} holds the value {record['value']!r}")
        if record["netlist"] != "layout":
            raise DatasheetError(f"{path} line {number}: row {record['row']} comes from the "
                                 f"{record['netlist']!r} netlist, not from the layout")
        key = (record["row"], record["where"])
        if key in values:
            raise DatasheetError(f"{path} gives row {record['row']} at {record['where']} twice")
        values[key] = value
    return values


def clock_slew_limits(path):
    path = Path(path)
    try:
        text = path.read_text(encoding="utf-8")
    except (OSError, UnicodeDecodeError) as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error
    limits = {}
    for name, value in CELL_COMMENT.findall(text):
        try:
            limits[name] = float(value)
        except ValueError:
            raise DatasheetError(f"{path}: cannot read the clock-slew limit {value!r} of {name}") from None
    return limits


def lef_size(path, name):
    area = lef_area(path, name)
    text = Path(path).read_text(encoding="utf-8")
    macro = re.search(rf"(?ms)^MACRO\s+{re.escape(name)}\s*$(.*?)^END\s+{re.escape(name)}\s*$", text)
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro[1], re.M)
    return float(size[1]), float(size[2]), area


# liberty lookup

def lookup(table, *points):
    if len(points) != len(table.indices):
        raise DatasheetError(f"a table of {len(table.indices)} axes is read at {len(points)} points")
    for axis, point in zip(table.indices, points):
        if not axis[0] - 1e-12 <= point <= axis[-1] + 1e-12:
            raise DatasheetError(f"{point} lies outside the table axis {axis[0]} to {axis[-1]}")
    if len(points) == 1:
        return float(np.interp(points[0], table.indices[0], table.values))
    column = np.array([np.interp(points[1], table.indices[1], row) for row in table.values])
    return float(np.interp(points[0], table.indices[0], column))


def constraint_point(library, group, constrained, related):
    template = library.templates.get(group.names[0]) if group.names else None
    variables = [template.attributes.get(f"variable_{number}") for number in (1, 2)] if template else []
    order = {"constrained_pin_transition": constrained, "related_pin_transition": related}
    points = [order.get(variable) for variable in variables if variable]
    if not points or None in points:
        raise DatasheetError(f"{library.path}: line {group.line}: {group.title} has axes {variables}, "
                             f"not constrained_pin_transition and related_pin_transition")
    return points


def liberty_figures(library, name):
    cell = library.cell(name)
    time_ps = library.time * 1e12
    load_ff = library.capacitance * 1e15
    pins, arcs, constraints = [], [], []
    for pin in cell.children("pin"):
        pin_name = pin.names[0]
        direction = pin.attributes.get("direction")
        if direction not in ("input", "output"):
            raise DatasheetError(f"{library.path}: pin {pin_name} of {name} has direction {direction!r}")
        if direction == "input":
            limit = library.number(pin, "max_transition") * time_ps / 1e3
        else:
            limit = library.number(pin, "max_capacitance") * load_ff
        capacitance = library.number(pin, "capacitance") * load_ff if direction == "input" else None
        pins.append((pin_name, direction, capacitance, limit, pin.attributes.get("function", "")))

        for timing in pin.children("timing"):
            kind = timing.attributes.get("timing_type")
            related = timing.attributes.get("related_pin")
            if kind in ("combinational", "rising_edge", "falling_edge"):
                figures = {}
                for table_kind in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                    table = library.table(timing, table_kind)
                    figures[table_kind] = [lookup(table, SLEW_NS / library.time * 1e-9, load / library.capacitance
                                                  * 1e-12) * time_ps for load in LOADS_PF]
                sense = timing.attributes.get("timing_sense", "")
                arcs.append((related, pin_name, kind, sense, figures))
            elif kind in ("setup_rising", "hold_rising", "setup_falling", "hold_falling"):
                slew = SLEW_NS / library.time * 1e-9
                values = []
                for table_kind in ("rise_constraint", "fall_constraint"):
                    group = timing.children(table_kind)
                    if len(group) != 1:
                        raise DatasheetError(f"{library.path}: {kind} of {pin_name} has no single {table_kind}")
                    point = constraint_point(library, group[0], slew, slew)
                    values.append(lookup(library.table(timing, table_kind), *point) * time_ps)
                constraints.append((kind.split("_")[0], pin_name, related, values))
            elif kind == "min_pulse_width":
                slew = SLEW_NS / library.time * 1e-9
                values = [lookup(library.table(timing, table_kind), slew) * time_ps
                          for table_kind in ("rise_constraint", "fall_constraint")]
                constraints.append(("pulse", pin_name, related, values))
            else:
                raise DatasheetError(f"{library.path}: pin {pin_name} of {name} has a {kind} timing group, "
                                     f"which the datasheet does not read")
    leakage = library.number(cell, "cell_leakage_power") * library.leakage * 1e9
    return {"pins": pins, "arcs": arcs, "constraints": constraints, "leakage_nw": leakage}


def stand_in_misses(figures):
    """A line for each corner where a stand-in row misses the bounds of the locked row it carries."""
    misses = []
    for name, locked in STAND_INS.items():
        row, bounds = figures.rows.get(name), figures.rows.get(locked)
        if row is None or bounds is None:
            raise DatasheetError(f"the specification has no row {name if row is None else locked}")
        for key in ("min", "max"):
            if row.get(key) != bounds.get(key):
                raise DatasheetError(f"row {name} gives {key} {row.get(key)}, where {locked} gives {bounds.get(key)}")
        for corner in figures.corners:
            value = figures.values.get((name, corner))
            if value is None:
                raise DatasheetError(f"values.csv has no row {name} at {corner}, which stands in for {locked}")
            if verdict(bounds, value) != "met":
                misses.append(f"{name} is {value:g} at {corner}, outside the bounds of {locked} "
                              f"({limit_text(bounds)})")
    return misses


# page

def number(value, digits=4):
    if value is None:
        return "-"
    if value == 0:
        return "0"
    if abs(value) < 1e-3:
        return f"{value:.3e}"
    magnitude = math.floor(math.log10(abs(value)))
    decimals = max(0, digits - 1 - magnitude)
    return f"{value:.{decimals}f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return lines


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    text = " and ".join(parts) if parts else "none"
    return f"{text} (stretch)" if row.get("stretch") and parts else text


def verdict(row, value):
    if value is None:
        return "not measured"
    met = ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])
    if "min" not in row and "max" not in row:
        return "recorded"
    return "met" if met else "missed"


class Figures:
    def __init__(self, values, rows, pending, corner_names):
        self.values, self.rows, self.pending, self.corners = values, rows, pending, corner_names

    def value(self, row, corner, setting=""):
        if row not in self.rows:
            raise DatasheetError(f"no specification row {row} in the limits or the bench file")
        found = self.values.get((row, f"{corner} {setting}" if setting else corner))
        if found is not None:
            return found
        if f"dividers:spec:{row}" in self.pending or f"library:stretch:{row}" in self.pending:
            return None
        raise DatasheetError(f"values.csv has no row {row} at {corner}, and signoff/pending lists neither "
                             f"dividers:spec:{row} nor library:stretch:{row}")

    def combinations(self, row):
        """The parameter settings of a row with `at`, as signoff writes them after the corner (cq=4f cqb=0)."""
        found = []
        for name, where in self.values:
            corner, _, setting = where.partition(" ")
            if name == row and setting and setting not in found:
                found.append(setting)
        if not found and f"dividers:spec:{row}" not in self.pending:
            raise DatasheetError(f"values.csv has no setting of row {row}, whose bench runs at several settings")
        return found

    def total(self, rows, corner):
        found = [self.value(row, corner) for row in rows]
        return None if None in found else sum(found)


def ratio(value, reference):
    if value is None or reference is None:
        return None
    return value / reference


def write_sheet(sheet, data):
    figures, libraries, corner_names = data["figures"], data["libraries"], data["corners"]
    width, height, area = data["sizes"][sheet.name]
    ref_width, ref_height, ref_area = data["sizes"][REFERENCE]
    site = data["site"]
    levels = data["levels"].get(sheet.name, {})

    lines = [f"Generated by `{COMMAND}` (char/datasheet.py) from the committed Liberty and LEF and the figures of "
             f"the signoff run with inputs {data['run']} (listed under Run). Do not edit.",
             "", f"# {sheet.name}, {sheet.title}", "", sheet.design, "", "## Function", ""]
    lines += table(sheet.function[0], sheet.function[1:])
    lines += ["", sheet.use, "", "## Pins", ""]

    rows = []
    typical = libraries[corner_names[0]]
    for pin_name, direction, _, _, function in typical["pins"]:
        swing = "rail to rail"
        if pin_name in levels:
            low, high = levels[pin_name]
            swing = f"low at most {low}, high at least {high}"
        cells = [pin_name, direction, function or "-"]
        for corner in corner_names:
            found = [pin for pin in libraries[corner]["pins"] if pin[0] == pin_name]
            if len(found) != 1:
                raise DatasheetError(f"the Liberty at {corner} has no single pin {pin_name} of {sheet.name}")
            _, _, capacitance, limit, _ = found[0]
            if direction == "input":
                cells += [number(capacitance), number(limit), "-"]
            else:
                cells += ["-", "-", number(limit)]
        rows.append(cells + [swing])
    header = ["pin", "direction", "function"]
    for corner in corner_names:
        header += [f"capacitance {corner} (fF)", f"max transition {corner} (ns)", f"max capacitance {corner} (fF)"]
    lines += table(header + ["swing"], rows)
    lines += ["", "Capacitance, max_transition and max_capacitance are the Liberty's. A swing that is not rail to "
              "rail is the level stated for the pin in signoff/dividers.toml. " + CORNERS_NOTE]

    # delays
    lines += ["", "## Delay and output transition", "",
              f"Read from the Liberty tables at an input slew of {SLEW_NS:g} ns (20 to 80 %), interpolated "
              "linearly between the slews of the table, at three loads of the table.", ""]
    rows = []
    for arc_index, arc in enumerate(typical["arcs"]):
        related, pin_name, kind, sense, _ = arc
        for corner in corner_names:
            corner_arc = libraries[corner]["arcs"][arc_index]
            if corner_arc[:4] != arc[:4]:
                raise DatasheetError(f"the arcs of {sheet.name} differ between the corners")
            for position, load in enumerate(LOADS_PF):
                cells = [f"{related} to {pin_name}", " ".join(word for word in (kind, sense) if word), corner,
                         number(load * 1e3)]
                cells += [number(corner_arc[4][name][position])
                          for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")]
                rows.append(cells)
    lines += table(["arc", "kind", "corner", "load (fF)", "rise delay (ps)", "fall delay (ps)",
                    "rise transition (ps)", "fall transition (ps)"], rows)

    # constraints
    lines += ["", "## Setup, hold and pulse width", ""]
    rows = []
    for index, constraint in enumerate(typical["constraints"]):
        kind, pin_name, related, _ = constraint
        for corner in corner_names:
            found = libraries[corner]["constraints"][index]
            if found[:3] != constraint[:3]:
                raise DatasheetError(f"the constraints of {sheet.name} differ between the corners")
            if kind == "pulse":
                name = f"minimum pulse width of {pin_name}"
            else:
                name = f"{kind} of {pin_name} to {related} rising"
            rows.append([name, corner, number(found[3][0]), number(found[3][1])])
    if rows:
        lines += [f"Read at {SLEW_NS:g} ns on the data and the clock pin.", ""]
        lines += table(["constraint", "corner", "first (ps)", "second (ps)"], rows)
        lines += ["", "For setup and hold the first column is for rising data and the second for falling data. For "
                  "pulse width the first is the high pulse and the second the low pulse."]
    else:
        lines.append(f"{sheet.name} has no setup, hold or pulse-width constraint.")

    # bench figures
    lines += ["", "## Bench figures", "",
              "From signoff's benches on the netlists that it extracts from the layout, with wire resistance and "
              "capacitance. Each output drives one sg13g2_inv_1, and the clock comes from an ideal source with 50 ps "
              "edges, unless the row or the note under the table says otherwise.", ""]
    rows, notes = [], []
    for figure in sheet.figures:
        row = figures.rows[figure.row]
        unit = f" ({figure.unit})" if figure.unit else ""
        for setting in figures.combinations(figure.row) if "at" in row else [""]:
            found = [figures.value(figure.row, corner, setting) for corner in corner_names]
            label = f"{figure.label}, {setting}" if setting else figure.label
            rows.append([f"{label}{unit}", figure.row] + [number(value) if value is not None else "not measured"
                                                          for value in found]
                        + [limit_text(row), ", ".join(verdict(row, value) for value in found)])
        if figure.note and figure.note not in notes:
            notes.append(figure.note)
    if sheet.clock_slew:
        rows.append(["clock-slew limit of the characteriser, 20 to 80 % (ns)", "Liberty header", *[
            number(data["clock_slew"][corner][sheet.name]) for corner in corner_names], "none", "recorded"])
    rows.append(["leakage, Liberty cell_leakage_power (nW)", "Liberty", *[
        number(libraries[corner]["leakage_nw"]) for corner in corner_names], "none", "recorded"])
    lines += table(["figure", "row"] + list(corner_names) + ["limit", "status by corner"], rows)
    if notes:
        lines += [""] + [" ".join(notes)]

    # reference
    lines += ["", f"## Beside {REFERENCE}", "",
              f"The reference is {REFERENCE} wired as a toggle (Q_N to D, RESET_B high), on the extraction of "
              f"the kit's own layout. {sheet.reference_note}", ""]
    rows = []
    for figure in REFERENCE_FIGURES:
        unit = f" ({figure.unit})" if figure.unit else ""
        found = [figures.value(figure.row, corner) for corner in corner_names]
        rows.append([f"{figure.label}{unit}", figure.row]
                    + [number(value) if value is not None else "not measured" for value in found])
    lines += table(["reference figure", "row"] + list(corner_names), rows)
    lines.append("")

    rows = []
    for item in sheet.ratios:
        unit = f" ({item.unit})" if item.unit else ""
        cells = [f"{item.label}{unit}"]
        for corner in corner_names:
            own = figures.total(item.rows, corner)
            reference = figures.value(item.reference, corner)
            cells += [number(own) if own is not None else "not measured",
                      number(reference) if reference is not None else "not measured",
                      number(ratio(own, reference)) if ratio(own, reference) is not None else "-"]
        rows.append(cells)
    own_area = area + (data["sizes"][sheet.partner][2] if sheet.partner else 0)
    label = f"area with {sheet.partner} (um2)" if sheet.partner else "area (um2)"
    rows.append([label] + [number(own_area), number(ref_area), number(own_area / ref_area)] * len(corner_names))
    header = ["figure"]
    for corner in corner_names:
        header += [f"{sheet.name} {corner}", f"reference {corner}", f"ratio {corner}"]
    lines += table(header, rows)

    # dynamic nodes
    lines += ["", "## Dynamic nodes", ""]
    found = data["dynamic"][sheet.name]
    if found["dynamic"]:
        lines += [f"The connectivity deck (`metalgridcheck connectivity` with the schematic and cells/intent.toml) "
                  f"finds these nets of {sheet.name} joined to neither rail at some input vector, so they hold their "
                  "level as charge there. The capacitance is the total of each net, to ground and to every other "
                  "net, from the 2.5D engine of klayout-pex, wiring only.", ""]
        rows = [[net, ", ".join(vectors), number(found["capacitance_fF"][net])]
                for net, vectors in sorted(found["dynamic"].items())]
        lines += table(["net", "holds its level as charge at", "capacitance (fF)"], rows)
    else:
        lines.append(f"The connectivity deck finds no net of {sheet.name} that holds its level as charge.")
    if found["ratioed"]:
        lines += ["", "These nets are joined to both rails at some input vector and take the level of the stronger "
                  "side: " + ", ".join(f"{net} ({'; '.join(vectors)})" for net, vectors in
                                       sorted(found["ratioed"].items())) + "."]

    # area and goals
    lines += ["", "## Area", ""]
    lines += table(["view", "width (um)", "height (um)", "sites", "area (um2)"],
                   [[sheet.name, number(width), number(height), number(width / site), number(area)],
                    [REFERENCE, number(ref_width), number(ref_height), number(ref_width / site), number(ref_area)]])
    lines += ["", "## Goals", ""]
    rows, misses = goals(sheet, data)
    lines += table(["goal", "limit"] + list(corner_names) + ["status"], rows)
    lines += [""] + (misses if misses else [f"{sheet.name} meets every measured goal of the specification that "
                                            "names it."])

    lines += ["", "## Run", "", f"The figures come from `{COMMAND}` after `signoff run signoff/dividers.toml`, "
              f"on the kit {data['kit']}. The inputs of that signoff run (its report.json) and the views read "
              "here are:", ""]
    lines += table(["input", "sha256"], data["hashes"])
    lines.append("")
    return "\n".join(lines)


def goals(sheet, data):
    """The table rows of the goals that name the cell, and a sentence for each one missed."""
    rows, misses = [], []
    figures, corner_names = data["figures"], data["corners"]
    for row_name, row in sorted(figures.rows.items()):
        if not row.get("stretch") or ("min" not in row and "max" not in row) or not row_name.startswith(sheet.name):
            continue
        found = [figures.value(row_name, corner) for corner in corner_names]
        states = [verdict(row, value) for value in found]
        rows.append([f"stretch row {row_name}", limit_text(row).removesuffix(" (stretch)")]
                    + [number(value) if value is not None else "not measured" for value in found]
                    + [", ".join(states)])
        missed = [f"{number(value)} at {corner}" for corner, value, state in zip(corner_names, found, states)
                  if state == "missed"]
        if missed:
            misses.append(f"{sheet.name} misses the stretch goal {row_name} ({limit_text(row).removesuffix(' (stretch)')}) "
                          f"with {' and '.join(missed)}.")
    for goal in data["goals"]:
        names = re.findall(r"(\w+)\.area_um2", goal.get("value", goal["figure"]))
        if sheet.name not in names or "max" not in goal:
            continue
        total = sum(data["sizes"][name][2] for name in names)
        state = "met" if total <= goal["max"] else "missed"
        rows.append([f"area of {' and '.join(names)} (um2)", f"at most {goal['max']:g}"]
                    + [number(total)] * len(corner_names) + [state])
        if state == "missed":
            misses.append(f"{' and '.join(names)} miss the area goal with {number(total)} um2, where the goal is at "
                          f"most {goal['max']:g} um2, the area of {REFERENCE}.")
    return rows, misses


# drift

KEY_CELLS = {"Function": None, "Delay and output transition": 4, "Setup, hold and pulse width": 2,
             "Bench figures": 2}


def page_tables(text, source):
    """Each table cell of a page by (section, the cells that name its row, column)."""
    tables, section, header = {}, None, None
    for line in text.splitlines():
        if line.startswith("## "):
            section, header = line[3:].strip(), None
            continue
        if not line.startswith("|"):
            header = None
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if header is None:
            header = cells
            continue
        if set(line.replace("|", "").strip()) <= {"-"}:
            continue
        if len(cells) != len(header):
            raise DatasheetError(f"{source}: the table line {line!r} has {len(cells)} cells for {len(header)} columns")
        count = KEY_CELLS.get(section, 1) or len(cells)
        name = " ".join(cells[:count])
        if count == len(cells):
            tables[(section, name, "")] = ""
        for column, cell in zip(header[count:], cells[count:]):
            key = (section, name, column)
            if key in tables:
                raise DatasheetError(f"{source}: {section} names the row {name} twice")
            tables[key] = cell
    return tables


def agrees(old, new, column):
    try:
        old_value, new_value = float(old), float(new)
    except ValueError:
        return old == new
    if math.isclose(old_value, new_value, rel_tol=SHARE, abs_tol=0):
        return True
    unit = re.search(r"\((\w+)\)", column)
    floor = {"ps": TIME_FLOOR_PS, "ns": TIME_FLOOR_PS / 1e3}.get(unit[1] if unit else "", 0)
    return abs(old_value - new_value) <= floor


def compare(built, committed, page):
    new, old = page_tables(built, f"the rebuilt {page}"), page_tables(committed, page)
    differences = []
    for key in sorted(set(new) | set(old)):
        section, name, column = key
        if section == "Run":
            continue
        where = f"{section}, {name}, {column}"
        if key not in old:
            differences.append(f"{page}: {where} is {new[key]} now and absent from the page")
        elif key not in new:
            differences.append(f"{page}: {where} is on the page ({old[key]}) and absent now")
        elif not agrees(old[key], new[key], column):
            differences.append(f"{page}: {where} is {new[key]} now and {old[key]} on the page")
    return differences


# run

def sha256(path):
    try:
        return hashlib.sha256(Path(path).read_bytes()).hexdigest()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error}") from error


def shown(path):
    try:
        return str(Path(path).resolve().relative_to(Path.cwd()))
    except ValueError:
        return str(path)


def collect(arguments):
    corner_list = corners(arguments.limits)
    corner_names = tuple(corner.name for corner in corner_list)
    rows, goals = read_rows([arguments.limits, arguments.benches])
    pending = read_pending(arguments.pending)
    values = read_values(arguments.values, corner_names)

    libraries, clock_slew, lib_paths = {}, {}, []
    for corner in corner_names:
        path = Path(arguments.lib) / f"dividers_{corner}.lib"
        lib_paths.append(path)
        library = read_library(path)
        libraries[corner] = {name: liberty_figures(library, name) for name in SHEETS}
        clock_slew[corner] = clock_slew_limits(path)
        for name, sheet in SHEETS.items():
            if sheet.clock_slew and name not in clock_slew[corner]:
                raise DatasheetError(f"{path} states no clock-slew limit for {name}")

    kit = Kit(arguments.pdk_root, arguments.kit)
    site = kit.template().site_width.value
    sizes = {name: lef_size(Path(arguments.lef) / f"{name}.lef", name) for name in SHEETS}
    sizes[REFERENCE] = lef_size(kit.lef_path, REFERENCE)

    try:
        report = json.loads(Path(arguments.report).read_text(encoding="utf-8"))
        inputs = report["inputs"]
    except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
        raise DatasheetError(f"cannot read the inputs of {arguments.report}: {error}") from error
    if not isinstance(inputs, dict) or not inputs:
        raise DatasheetError(f"{arguments.report} lists no inputs")
    run = hashlib.sha256(json.dumps(inputs, sort_keys=True).encode()).hexdigest()[:12]
    hashes = dict(inputs)
    for path in lib_paths + [Path(arguments.values)]:
        name, digest = shown(path), sha256(path)
        if hashes.setdefault(name, digest) != digest:
            raise DatasheetError(f"{name} has changed since the signoff run of {arguments.report}")

    dynamic = {}
    for name in SHEETS:
        path = Path(arguments.connectivity) / f"{name}.json"
        try:
            measured = json.loads(path.read_text(encoding="utf-8"))["measured"]
            dynamic[name] = {key: measured[key] for key in ("dynamic", "ratioed")}
            dynamic[name]["capacitance_fF"] = measured.get("capacitance_fF", {})
        except (OSError, UnicodeDecodeError, json.JSONDecodeError, KeyError, TypeError) as error:
            raise DatasheetError(f"cannot read the dynamic nodes of {path}: {error}") from error
        missing = sorted(set(dynamic[name]["dynamic"]) - set(dynamic[name]["capacitance_fF"]))
        if missing:
            raise DatasheetError(f"{path} gives no capacitance for the dynamic nodes {', '.join(missing)}")
        name_shown, digest = shown(path), sha256(path)
        hashes[name_shown] = digest

    levels = {}
    for cell in read_toml(arguments.config).get("cell", []):
        if "levels" in cell:
            levels[cell["name"]] = {pin: tuple(pair) for pin, pair in cell["levels"].items()}

    hashes = sorted(hashes.items())
    return {"figures": Figures(values, rows, pending, corner_names), "goals": goals, "corners": corner_names,
            "libraries": {corner: None for corner in corner_names}, "by_cell": libraries,
            "clock_slew": clock_slew, "sizes": sizes, "site": site, "levels": levels, "run": run, "dynamic": dynamic,
            "hashes": hashes, "kit": kit.name}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m char.datasheet", description="write one datasheet page a cell")
    parser.add_argument("--lib", default="lib", help="folder of the committed Liberty files")
    parser.add_argument("--lef", default="lef", help="folder of the committed LEF files")
    parser.add_argument("--values", default="build/signoff/dividers/spec/values.csv", help="signoff's figures")
    parser.add_argument("--report", default="build/signoff/dividers/report.json", help="signoff's report")
    parser.add_argument("--limits", default="signoff/dividers.limits.toml")
    parser.add_argument("--benches", default="signoff/benches.toml")
    parser.add_argument("--config", default="signoff/dividers.toml")
    parser.add_argument("--pending", default="signoff/pending")
    parser.add_argument("--connectivity", default="build/connectivity",
                        help="folder of the connectivity deck's CELL.json with the dynamic nodes")
    parser.add_argument("--out", default="doc/datasheets", help="folder for CELL.md")
    parser.add_argument("--compare", help="folder of committed pages whose figures must agree with the run")
    parser.add_argument("--pdk-root", help="PDK root (default: $PDK_ROOT)")
    parser.add_argument("--kit", default="ihp-sg13g2")
    arguments = parser.parse_args(argv)

    try:
        data = collect(arguments)
        misses = stand_in_misses(data["figures"])
        pages = {}
        for name, sheet in SHEETS.items():
            data["libraries"] = {corner: data["by_cell"][corner][name] for corner in data["corners"]}
            pages[name] = write_sheet(sheet, data)
        out = Path(arguments.out)
        out.mkdir(parents=True, exist_ok=True)
        for name, text in pages.items():
            (out / f"{name}.md").write_text(text, encoding="utf-8")
        print(f"datasheet: wrote {len(pages)} pages in {out}")
        differences = []
        if arguments.compare is not None:
            for name, text in pages.items():
                path = Path(arguments.compare) / f"{name}.md"
                if not path.is_file():
                    raise DatasheetError(f"the committed page {path} is missing")
                differences += compare(text, path.read_text(encoding="utf-8"), str(path))
    except (DatasheetError, InputError, LibertyError, CornerError, KitError, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 2

    for line in misses + differences:
        print(f"datasheet: {line}")
    if misses:
        print(f"datasheet: {len(misses)} figure(s) of the reference miss the bounds of its rows")
    if differences:
        print(f"datasheet: {len(differences)} figure(s) of the committed pages differ from the run by more than "
              f"{SHARE:.0%} and {TIME_FLOOR_PS} ps")
    if misses or differences:
        return 1
    if arguments.compare is not None:
        print(f"datasheet: the figures of the pages in {arguments.compare} hold")
    return 0


if __name__ == "__main__":
    sys.exit(main())
