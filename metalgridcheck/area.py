import hashlib
import re
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

from metalgridcheck.kit import Kit

REFERENCE = "sg13g2_dfrbp_1"
SCHEMATICS = "cells"
# a divider that cannot run alone, with the cell that drives it
PARTNERS = {"rzv_div2_1": "ckgen_1"}
HASH_DIGITS = 12
SECTIONS = ("Area", "Devices", "Run")

DECIMAL = re.compile(r"[+-]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?")
SPICE_VALUE = re.compile(r"((?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][+-]?[0-9]+)?)(meg|[tgkmunpfa]?)", re.I)
SCALES = {
    "t": Fraction(10**12), "g": Fraction(10**9), "meg": Fraction(10**6), "k": Fraction(10**3), "": Fraction(1),
    "m": Fraction(1, 10**3), "u": Fraction(1, 10**6), "n": Fraction(1, 10**9), "p": Fraction(1, 10**12),
    "f": Fraction(1, 10**15), "a": Fraction(1, 10**18),
}
# elements that are read and are no transistor
PASSIVE = ("c", "d", "r")


class AreaError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    name: str
    width: Fraction
    height: Fraction
    area: Fraction
    transistors: int
    gate_area: Fraction


class Inputs:
    """Every file read for the page, with its shown name and hash."""

    def __init__(self, kit=None):
        self.kit = kit
        self.hashes = {}

    def shown(self, path):
        path = Path(path)
        if self.kit is not None:
            try:
                return f"{self.kit.name}/{path.resolve().relative_to(self.kit.root.resolve())}"
            except ValueError:
                pass
        try:
            return str(path.resolve().relative_to(Path.cwd()))
        except ValueError:
            return str(path)

    def read(self, path, what):
        path = Path(path)
        if not path.is_file():
            raise AreaError(f"{what} {path} is missing")
        try:
            data = path.read_bytes()
            text = data.decode("utf-8")
        except (OSError, UnicodeDecodeError) as error:
            raise AreaError(f"cannot read {what} {path}: {error}") from error
        self.hashes[self.shown(path)] = hashlib.sha256(data).hexdigest()[:HASH_DIGITS]
        return text


# lef

def lef_block(text, keyword, name, path):
    """The text between `KEYWORD name` and `END name`, or None when the LEF does not open it."""
    start = re.search(rf"^[ \t]*{keyword}[ \t]+{re.escape(name)}[ \t]*$", text, re.M)
    if start is None:
        return None
    end = re.compile(rf"^[ \t]*END[ \t]+{re.escape(name)}[ \t]*$", re.M).search(text, start.end())
    if end is None:
        raise AreaError(f"LEF {path} opens {keyword} {name} and never ends it")
    return text[start.end():end.start()]


def lef_size(block, what, path):
    lines = [line.strip() for line in block.splitlines() if re.match(r"[ \t]*SIZE\b", line)]
    if not lines:
        raise AreaError(f"LEF {path} gives no SIZE for {what}")
    if len(lines) > 1:
        raise AreaError(f"LEF {path} gives {what} {len(lines)} SIZE lines")
    match = re.fullmatch(r"SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", lines[0])
    if match is None or not all(DECIMAL.fullmatch(word) for word in match.groups()):
        raise AreaError(f"cannot read the SIZE line {lines[0]!r} of {what} in LEF {path}")
    width, height = Fraction(match[1]), Fraction(match[2])
    if width <= 0 or height <= 0:
        raise AreaError(f"the SIZE line {lines[0]!r} of {what} in LEF {path} gives no area")
    return width, height


def strip_comments(text):
    return re.sub(r"#.*$", "", text, flags=re.M)


def macro(text, name, path):
    block = lef_block(text, "MACRO", name, path)
    if block is None:
        raise AreaError(f"LEF {path} holds no MACRO {name}")
    return block


def site_width(text, macro_block, name, path, inputs, kit):
    """Width of the site that the reference's macro names, from the kit's cell LEF or its technology LEF."""
    match = re.search(r"^[ \t]*SITE[ \t]+(\S+)[ \t]*;", macro_block, re.M)
    if match is None:
        raise AreaError(f"LEF {path} names no SITE for MACRO {name}")
    site = match.group(1)
    block = lef_block(text, "SITE", site, path)
    source = path
    if block is None:
        source = kit.tech_lef_path
        block = lef_block(strip_comments(inputs.read(source, "LEF")), "SITE", site, source)
    if block is None:
        raise AreaError(f"SITE {site} is defined in neither {path} nor {source}")
    return site, lef_size(block, f"SITE {site}", source)[0]


# schematic

def spice_number(text):
    match = SPICE_VALUE.fullmatch(text)
    if match is None:
        return None
    return Fraction(match[1]) * SCALES[match[2].lower()]


def joined_lines(text):
    """(line number, text) of each line with its continuation lines joined; comment lines are dropped."""
    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                lines.append((number, line))
                continue
            first, joined = lines[-1]
            lines[-1] = (first, f"{joined} {line[1:]}")
            continue
        lines.append((number, line))
    return lines


def transistor(words):
    """(m, W times L in m2) of one MOS line, or a reason why it cannot be read."""
    positional = [word for word in words if "=" not in word]
    if len(positional) != 6 or words[:6] != positional:
        return f"a MOS line needs name, drain, gate, source, bulk and model before its parameters, and has " \
               f"{len(positional)} words without '='"
    values = {}
    for word in words[6:]:
        key, _, value = word.partition("=")
        key = key.lower()
        if not key or key in values:
            return f"parameter {word!r}"
        values[key] = value
    for key in ("w", "l"):
        if key not in values:
            return f"no {key}="
    width, length = spice_number(values["w"]), spice_number(values["l"])
    count = spice_number(values.get("m", "1"))
    if width is None or width <= 0:
        return f"w={values['w']}"
    if length is None or length <= 0:
        return f"l={values['l']}"
    if count is None or count < 1 or count.denominator != 1:
        return f"m={values['m']}"
    return int(count), width * length


def element(words, cell):
    """(m, W times L in m2) of a transistor line, (0, 0) of a passive element, or a reason why it cannot be read."""
    head = words[0].lower()
    if head.startswith("m"):
        return transistor(words)
    if head.startswith("x"):
        return f"an instance of a subcircuit inside {cell}, which the count does not expand"
    if head.startswith(PASSIVE):
        return (0, Fraction(0)) if len(words) >= 3 else "an element needs two nodes at least"
    return "not a transistor, diode, resistor or capacitor"


def read_devices(path, cell, inputs):
    """Transistor count and active gate area (um2) of one subcircuit; m= multiplies both."""
    text = inputs.read(path, "schematic")
    inside = ended = False
    transistors, gate_area = 0, Fraction(0)
    for number, line in joined_lines(text):
        words = line.split()
        head = words[0].lower()
        if not inside:
            if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
                inside = True
            continue
        if head == ".ends":
            ended = True
            break
        found = element(words, cell)
        if isinstance(found, str):
            raise AreaError(f"cannot read line {number} of schematic {path} ({found}): {line.strip()!r}")
        count, area = found
        transistors += count
        gate_area += count * area
    if not inside:
        raise AreaError(f"schematic {path} holds no subcircuit {cell}")
    if not ended:
        raise AreaError(f"schematic {path} opens the subcircuit {cell} and never ends it")
    return transistors, gate_area * 10**12


# figures

def read_cell(lef, schematics, inputs):
    path = Path(lef)
    name = path.stem
    text = strip_comments(inputs.read(path, "LEF"))
    width, height = lef_size(macro(text, name, path), f"MACRO {name}", path)
    transistors, gate_area = read_devices(Path(schematics) / f"{name}.cdl", name, inputs)
    return Cell(name, width, height, width * height, transistors, gate_area)


def pair(divider, partner):
    height = divider.height if divider.height == partner.height else None
    return Cell(f"{divider.name} with {partner.name}", divider.width + partner.width, height,
                divider.area + partner.area, divider.transistors + partner.transistors,
                divider.gate_area + partner.gate_area)


def collect(lefs, kit, reference=REFERENCE, schematics=SCHEMATICS, partners=None):
    partners = PARTNERS if partners is None else partners
    inputs = Inputs(kit)
    cells = {}
    for lef in lefs:
        cell = read_cell(lef, schematics, inputs)
        if cell.name in cells:
            raise AreaError(f"the LEF of {cell.name} is given twice")
        cells[cell.name] = cell
    if not cells:
        raise AreaError("no LEF is given")
    if reference in cells:
        raise AreaError(f"the reference {reference} is given as a cell as well")

    pairs = []
    for divider, partner in sorted(partners.items()):
        if divider not in cells:
            continue
        if partner not in cells:
            raise AreaError(f"{divider} runs only with {partner}, and no LEF of {partner} is given")
        pairs.append(pair(cells[divider], cells[partner]))

    # reference and site from the kit
    path = kit.lef_path
    text = strip_comments(inputs.read(path, "LEF"))
    block = macro(text, reference, path)
    width, height = lef_size(block, f"MACRO {reference}", path)
    site, site_size = site_width(text, block, reference, path, inputs, kit)
    transistors, gate_area = read_devices(kit.cdl_path, reference, inputs)
    if not gate_area:
        raise AreaError(f"the subcircuit {reference} of schematic {kit.cdl_path} holds no transistor, so no share "
                        "of its gate area can be given")
    reference_cell = Cell(reference, width, height, width * height, transistors, gate_area)

    return {"cells": [cells[name] for name in sorted(cells)], "pairs": pairs, "reference": reference_cell,
            "site": site, "site_width": site_size, "kit": kit.name, "hashes": sorted(inputs.hashes.items())}


def meets(cell, reference):
    return cell.area < reference.area


def misses(data):
    reference = data["reference"]
    return [cell for cell in data["cells"] + data["pairs"] if not meets(cell, reference)]


# page

def decimal(value, places=6):
    text = f"{float(value):.{places}f}"
    return text.rstrip("0").rstrip(".") if "." in text else text


def sites(width, site):
    count = width / site
    return str(count.numerator) if count.denominator == 1 else f"{float(count):.2f}"


def table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


def command_text(lefs, reference, schematics, kit_name, inputs=None):
    inputs = inputs or Inputs()
    words = ["metalgridcheck", "area"] + [inputs.shown(lef) for lef in lefs] + ["--reference", reference]
    if str(schematics) != SCHEMATICS:
        words += ["--schematics", inputs.shown(schematics)]
    if kit_name != "ihp-sg13g2":
        words += ["--kit", kit_name]
    return " ".join(words)


def write_page(data, command):
    reference = data["reference"]
    site = data["site_width"]
    rows = data["cells"] + data["pairs"]
    pair_names = [cell.name for cell in data["pairs"]]

    lines = [
        "This page is generated by metalgridcheck/area.py (`make area`) from the LEF and schematic files named "
        "under Run. Do not edit it by hand.",
        "",
        f"# Area and devices against {reference.name}",
        "",
        f"The specification compares each divider with {reference.name} wired as a toggle, and its area goal is "
        "less area than that reference. The area of a cell is the SIZE of its LEF macro, width by height, and "
        f"the reference is read from the kit's sg13g2_stdcell LEF. Sites are the width over the {decimal(site)} um "
        f"site of the kit ({data['site']}).",
    ]
    if pair_names:
        lines[-1] += (" A divider that cannot run alone is judged once more together with the cell that drives "
                      f"it ({', '.join(pair_names)}).")

    # area
    header = ["cell", "width (um)", "height (um)", "sites", "area (um2)", "share of the reference", "goal"]
    body = []
    for cell in rows + [reference]:
        goal = "reference" if cell is reference else ("met" if meets(cell, reference) else "missed")
        body.append([cell.name, decimal(cell.width), "-" if cell.height is None else decimal(cell.height),
                     sites(cell.width, site), decimal(cell.area), f"{float(cell.area / reference.area):.3f}", goal])
    lines += ["", "## Area", ""] + table(header, body) + [""]
    missed = misses(data)
    if not missed:
        sentence = f"Every cell is smaller than {reference.name}"
        lines.append(sentence + (f", and so is {' and '.join(pair_names)}." if pair_names else "."))
    else:
        lines.append(" ".join(
            f"{cell.name} misses the goal with {decimal(cell.area)} um2, which is "
            f"{float(cell.area / reference.area):.3f} of the {decimal(reference.area)} um2 of {reference.name}."
            for cell in missed))

    # devices
    lines += [
        "",
        "## Devices",
        "",
        "Two cells of equal sites can differ in the area that switches, so each schematic is also given by its "
        "transistors and its active gate area, the sum of W times L over the transistors. A device with m= "
        "counts m times, and ng= splits its width into fingers without changing it. Each cell is read from its "
        "schematic (CELL.cdl) and the reference from the kit's sg13g2_stdcell CDL.",
        "",
    ]
    body = [[cell.name, cell.transistors, decimal(cell.gate_area), f"{float(cell.gate_area / reference.gate_area):.3f}"]
            for cell in rows + [reference]]
    lines += table(["cell", "transistors", "gate area (um2)", "share of the reference"], body)

    # run
    lines += [
        "",
        "## Run",
        "",
        f"The page was written by `{command}` on the kit {data['kit']}, from the files below (SHA-256, first "
        f"{HASH_DIGITS} hex digits).",
        "",
    ]
    lines += table(["input", "sha256"], [list(item) for item in data["hashes"]])
    lines.append("")
    return "\n".join(lines)


# drift

def page_tables(text, source):
    """Each table cell of the compared sections by (section, row name, column)."""
    tables, section, header = {}, None, None
    for line in text.splitlines():
        if line.startswith("## "):
            section, header = line[3:].strip(), None
            continue
        if not line.startswith("|") or section not in SECTIONS:
            header = None
            continue
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if header is None:
            header = cells
            continue
        if set(line.replace("|", "").strip()) <= {"-"}:
            continue
        if len(cells) != len(header):
            raise AreaError(f"{source}: the table line {line!r} has {len(cells)} cells for {len(header)} columns")
        for column, cell in zip(header[1:], cells[1:]):
            key = (section, cells[0], column)
            if key in tables:
                raise AreaError(f"{source}: {section} names the row {cells[0]} twice")
            tables[key] = cell
    for section in SECTIONS:
        if not any(key[0] == section for key in tables):
            raise AreaError(f"{source} holds no {section} table")
    return tables


def same(old, new):
    try:
        return float(old) == float(new)
    except ValueError:
        return old == new


def compare(built, committed, page):
    new, old = page_tables(built, "the page of this run"), page_tables(committed, page)
    differences = []
    for key in sorted(set(new) | set(old)):
        section, name, column = key
        where = f"{name} {column}" if section != "Run" else f"Run {name} {column}"
        if key not in old:
            differences.append(f"{page}: {where} is {new[key]} now and absent from the page")
        elif key not in new:
            differences.append(f"{page}: {where} is on the page ({old[key]}) and absent now")
        elif not same(old[key], new[key]):
            differences.append(f"{page}: {where} is {new[key]} now and {old[key]} on the page")
    return differences


def main(arguments):
    kit = Kit(arguments.pdk_root, arguments.kit)
    data = collect(arguments.lef, kit, arguments.reference, arguments.schematics)
    command = command_text(arguments.lef, arguments.reference, arguments.schematics, kit.name, Inputs(kit))
    text = write_page(data, command)

    # the committed page is read before the run's page is written, which may replace it
    committed = None
    if arguments.compare is not None:
        path = Path(arguments.compare)
        if not path.is_file():
            raise AreaError(f"the committed page {path} is missing")
        try:
            committed = path.read_text(encoding="utf-8")
        except (OSError, UnicodeDecodeError) as error:
            raise AreaError(f"cannot read the committed page {path}: {error}") from error

    out = Path(arguments.out)
    try:
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text, encoding="utf-8")
    except OSError as error:
        raise AreaError(f"cannot write {out}: {error}") from error
    print(f"area: wrote {out}")
    reference = data["reference"]
    for cell in misses(data):
        print(f"area: {cell.name} misses the goal with {decimal(cell.area)} um2, where {reference.name} takes "
              f"{decimal(reference.area)} um2")

    if committed is None:
        return 0
    differences = compare(text, committed, arguments.compare)
    for line in differences:
        print(f"area: {line}")
    if differences:
        print(f"area: {len(differences)} figure(s) of {arguments.compare} differ from the run; run make area after "
              "checking them")
        return 1
    print(f"area: the figures of {arguments.compare} hold")
    return 0
