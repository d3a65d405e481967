import math
import os
import re
import shutil
import signal
import subprocess
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from metalgridcheck.report import DeckInputError

KPEX = Path(__file__).resolve().parent.parent / "build" / "kpex" / "bin" / "kpex"
PDK = "ihp-sg13g2"
TIMEOUT_SECONDS = 300
LOG_LINES = 12

# Layers of the LVS database of klayout-pex that a probe point is taken from, in order of preference,
# with the connectivity deck's layer under each. metal1_con and metal2_con are the drawn metal less
# its resistor marker.
PROBE_LAYERS = (
    ("metal1_con", "Metal1"),
    ("metal2_con", "Metal2"),
    ("poly_con", "GatPoly"),
    ("nsd_fet", "nsd_fet"),
    ("psd_fet", "psd_fet"),
    ("ntap", "ntap"),
    ("ptap", "ptap"),
)

PAIRED = ("Match", "MatchWithWarning")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
         "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.I)
TOKEN = re.compile(r"(?:\\.|[^\s\\])+")


class PexError(DeckInputError):
    """klayout-pex gave no usable capacitance for a net; the deck stops with exit code 2."""


@dataclass(frozen=True)
class NetCapacitance:
    """The total capacitance of one schematic net, and a point on its shapes to check the net by."""
    net: str
    farads: float
    layout_net: str
    layer: str
    x: float
    y: float


def net_capacitance(gds, cell, schematic, nets, work, command=KPEX, timeout=TIMEOUT_SECONDS):
    """Total capacitance in farads of each named schematic net of a cell, from the 2.5D engine of klayout-pex."""
    run = run_kpex(gds, cell, schematic, work, command, timeout)
    return read_run(run, cell, nets)


def run_kpex(gds, cell, schematic, work, command=KPEX, timeout=TIMEOUT_SECONDS):
    """Run kpex in a fresh folder under work and return the folder of its results."""
    for path, kind in ((gds, "GDS"), (schematic, "schematic")):
        if not Path(path).is_file():
            raise PexError(f"{kind} {path} not found")
    work = Path(work)
    out = work / "kpex"
    if out.exists():
        shutil.rmtree(out)
    out.mkdir(parents=True)
    log = work / "kpex.log"

    # kpex's LVS combines no devices, so a device of ng fingers is written as ng devices of one finger
    single = work / "schematic.cdl"
    single.write_text(split_fingers(Path(schematic).read_text(errors="replace"), schematic))
    arguments = [str(command), "extract", "--pdk", PDK, "--gds", str(Path(gds).resolve()),
                 "--schematic", str(single.resolve()), "--cell", cell, "--2.5D", "--mode", "CC",
                 "--threads", "1", "--out-dir", str(out.resolve())]

    # kpex starts KLayout for its LVS, so a run that overstays is ended with its whole process group
    with open(log, "w") as output:
        try:
            process = subprocess.Popen(arguments, stdin=subprocess.DEVNULL, stdout=output,
                                       stderr=subprocess.STDOUT, start_new_session=True)
        except OSError as error:
            raise PexError(f"cannot run kpex ({command}): {error}") from error
        try:
            code = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGKILL)
            process.wait()
            raise PexError(f"kpex on {cell} did not finish within {timeout:g} s; its output is in {log}") from None
    if code != 0:
        raise PexError(f"kpex on {cell} stopped with exit code {code}; the end of its output ({log}):\n"
                       + log_tail(log))

    runs = [path.parent for path in out.glob(f"*/{cell}_k25d_pex_netlist.spice")]
    if len(runs) != 1:
        raise PexError(f"kpex on {cell} wrote {len(runs)} netlists {cell}_k25d_pex_netlist.spice under {out}, "
                       "not one")
    return runs[0]


def split_fingers(text, source):
    """The schematic with each MOS of ng fingers written as ng devices of one finger and W over ng."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    out = []
    for line in lines:
        words = line.split()
        fingers = [word for word in words if word.lower().startswith("ng=")]
        if not words or words[0][:1].lower() != "m" or not fingers:
            out.append(line)
            continue
        try:
            count = int(float(fingers[0][3:]))
        except ValueError as error:
            raise PexError(f"{source}: cannot read the finger count in {line.strip()!r}") from error
        if count <= 1:
            out.append(line)
            continue
        widths = [word for word in words if word.lower().startswith("w=")]
        if len(widths) != 1:
            raise PexError(f"{source}: no single width in {line.strip()!r}")
        width = spice_value(widths[0][2:])
        if width is None:
            raise PexError(f"{source}: cannot read the width in {line.strip()!r}")
        width /= count
        for finger in range(count):
            out.append(" ".join(
                f"{word}_f{finger}" if index == 0 else
                f"w={width:.6g}" if word is widths[0] else
                "ng=1" if word is fingers[0] else word
                for index, word in enumerate(words)))
    return "\n".join(out) + "\n"


def log_tail(log):
    lines = [line.rstrip() for line in Path(log).read_text(errors="replace").splitlines() if line.strip()]
    return "\n".join(lines[-LOG_LINES:])


def read_run(folder, cell, nets):
    """The capacitance of each requested schematic net from the results of one kpex run."""
    folder = Path(folder)
    nets = list(nets)
    layout_nets = read_cross_reference(folder / f"{cell}.lvsdb.gz", cell, nets)
    totals = read_capacitances(folder / f"{cell}_k25d_pex_netlist.spice", cell)
    result = {}
    for net in nets:
        layout_net, layer, x, y = layout_nets[net]
        if layout_net not in totals:
            raise PexError(f"kpex's netlist of {cell} holds no capacitance on net {net} ({layout_net})")
        result[net] = NetCapacitance(net, totals[layout_net], layout_net, layer, x, y)
    return result


def read_cross_reference(path, cell, nets):
    """Layout name and probe point of each requested schematic net, from kpex's LVS database."""
    path = Path(path)
    if not path.is_file():
        raise PexError(f"kpex wrote no LVS database {path}")
    lvs = kdb.LayoutVsSchematic()
    try:
        lvs.read(str(path))
    except RuntimeError as error:
        raise PexError(f"cannot read kpex's LVS database {path}: {error}") from error
    crossing = lvs.xref()
    if crossing is None:
        raise PexError(f"kpex's LVS database {path} holds no cross-reference")

    pairs = [pair for pair in crossing.each_circuit_pair()
             if pair.first() is not None and pair.first().name.upper() == cell.upper()]
    if not pairs:
        raise PexError(f"the cross-reference of {path} holds no circuit {cell}")
    paired = {}
    unpaired = []
    for nets_pair in crossing.each_net_pair(pairs[0]):
        layout, schematic = nets_pair.first(), nets_pair.second()
        if schematic is None:
            continue
        if layout is None:
            unpaired.append(schematic.name)
        else:
            paired[schematic.name.upper()] = (layout, str(nets_pair.status()))
    if unpaired:
        raise PexError(f"kpex's LVS of {cell} pairs no layout net with the schematic net"
                       f"{'' if len(unpaired) == 1 else 's'} {', '.join(sorted(unpaired))}")

    dbu = lvs.internal_layout().dbu
    layers = set(lvs.layer_names())
    found = {}
    for net in nets:
        if net.upper() not in paired:
            raise PexError(f"kpex's cross-reference of {cell} holds no schematic net {net}")
        layout, status = paired[net.upper()]
        if status not in PAIRED:
            raise PexError(f"kpex's LVS of {cell} pairs schematic net {net} with {layout.expanded_name()} "
                           f"with the status {status}")
        found[net] = (layout.expanded_name(), *probe_point(lvs, layout, layers, dbu))
    return found


def probe_point(lvs, net, layers, dbu):
    """Kit layer and a point (um) inside the largest trapezoid of the net on its first probe layer."""
    for name, kit_layer in PROBE_LAYERS:
        if name not in layers:
            continue
        shapes = lvs.shapes_of_net(net, lvs.layer_by_name(name), True).merged()
        pieces = [piece for polygon in shapes.each() for piece in polygon.decompose_trapezoids()]
        if not pieces:
            continue
        largest = max(pieces, key=lambda piece: (piece.area(), -piece.bbox().bottom, -piece.bbox().left))

        # the vertices of a trapezoid surround their average
        points = list(largest.each_point())
        x = sum(point.x for point in points) // len(points)
        y = sum(point.y for point in points) // len(points)
        return kit_layer, round(x * dbu, 6), round(y * dbu, 6)
    raise PexError(f"net {net.expanded_name()} has no shapes on {', '.join(name for name, _ in PROBE_LAYERS)} "
                   "in kpex's LVS database")


def read_capacitances(path, cell):
    """Total capacitance in farads of each node of the cell's subcircuit in a kpex SPICE netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PexError(f"kpex wrote no netlist {path}") from None
    except (OSError, UnicodeDecodeError) as error:
        raise PexError(f"cannot read kpex's netlist {path}: {error}") from error

    lines = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise PexError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number, stripped))

    totals = {}
    state = "before"
    for number, line in lines:
        tokens = [re.sub(r"\\(.)", r"\1", token) for token in TOKEN.findall(line)]
        keyword = tokens[0].upper()
        if keyword == ".SUBCKT" and len(tokens) > 1 and tokens[1].upper() == cell.upper() and state == "before":
            state = "inside"
        elif keyword == ".ENDS" and state == "inside":
            state = "after"
        elif state == "inside" and keyword[0] in "XM":
            continue
        elif state == "inside" and keyword[0] == "C":
            if len(tokens) != 4:
                raise PexError(f"{path}:{number}: cannot read the capacitor {line!r}")
            farads = spice_value(tokens[3])
            if farads is None or farads < 0:
                raise PexError(f"{path}:{number}: cannot read the capacitance {tokens[3]!r}")

            # a capacitor from a net to itself holds no charge
            if tokens[1] == tokens[2]:
                continue
            for node in tokens[1:3]:
                totals[node] = totals.get(node, 0.0) + farads
        else:
            raise PexError(f"{path}:{number}: cannot read {line!r}")
    if state == "before":
        raise PexError(f"kpex's netlist {path} holds no subcircuit {cell}")
    if state == "inside":
        raise PexError(f"kpex's netlist {path} opens the subcircuit {cell} and never ends it")
    return totals


def spice_value(text):
    match = NUMBER.match(text)
    if match is None:
        return None
    number, suffix = match.groups()
    value = float(number) * SCALE.get((suffix or "").lower(), 1.0)
    return value if math.isfinite(value) else None
