import json
import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from metalgridcheck import pex

ROOT = Path(__file__).resolve().parents[1]
CELL = "tspc_div2_1"
NETS = ("n1", "n2", "n3")
SUMMARY = ROOT / "build" / "connectivity" / f"{CELL}.json"
PEX_WORK = ROOT / "build" / "connectivity" / "pex" / CELL
GROUND = {"VSS", "0", "GND", "VSUBS"}
HEADING = "## Capacitance of the dynamic nodes"
# within a factor of two either way
BAND = (0.5, 2.0)
SCALES = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "": 1.0}
CAPACITOR = re.compile(r"^c\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.I)
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([fapnu]?)f?$", re.I)


class PexCompareError(Exception):
    pass


@dataclass
class Split:
    ground: float = 0.0
    coupling: float = 0.0

    @property
    def total(self):
        return self.ground + self.coupling


def farads(text, path, number):
    match = VALUE.match(text)
    if match is None:
        raise PexCompareError(f"{path} line {number}: cannot read the capacitance {text!r}")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


def net_of(node, names=None):
    """The net of a node: Magic's sub-nodes carry the net name before a double underscore, and klayout-pex's
    layout names are mapped to the schematic's."""
    if names is not None:
        node = node.replace("\\", "")
        return names.get(node, node)
    return node.split("__")[0]


def capacitances(path, nets, names=None):
    """Ground and coupling capacitance of each named net from the C elements of a SPICE netlist."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PexCompareError(f"cannot read {path}: {error}") from error
    found = {net: Split() for net in nets}
    seen = 0
    for number, line in enumerate(text.splitlines(), 1):
        if not line[:1].lower() == "c":
            continue
        match = CAPACITOR.match(line)
        if match is None:
            raise PexCompareError(f"{path} line {number}: cannot read the capacitor {line.strip()!r}")
        first, second = net_of(match.group(1), names), net_of(match.group(2), names)
        value = farads(match.group(3), path, number)
        seen += 1
        if first == second:
            continue
        for net, other in ((first, second), (second, first)):
            if net in found:
                if other in GROUND:
                    found[net].ground += value
                else:
                    found[net].coupling += value
    if not seen:
        raise PexCompareError(f"{path} holds no capacitor")
    empty = [net for net, split in found.items() if split.total <= 0]
    if empty:
        raise PexCompareError(f"{path} gives no capacitance for {', '.join(empty)}")
    return found


def kpex_netlist(work):
    found = sorted(Path(work).glob(f"kpex/*/{CELL}_k25d_pex_netlist.spice"))
    if len(found) != 1:
        raise PexCompareError(f"{len(found)} klayout-pex netlists of {CELL} under {work}, one expected")
    return found[0]


def deck_totals(summary):
    try:
        measured = json.loads(Path(summary).read_text())["measured"]["capacitance_fF"]
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError) as error:
        raise PexCompareError(f"cannot read the capacitance of {summary}: {error}") from error
    missing = [net for net in NETS if net not in measured]
    if missing:
        raise PexCompareError(f"{summary} gives no capacitance for {', '.join(missing)}")
    return {net: measured[net] * 1e-15 for net in NETS}


def magic_version():
    try:
        result = subprocess.run(["magic", "--version"], capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise PexCompareError(f"cannot run magic --version: {error}") from error
    version = result.stdout.strip()
    if result.returncode != 0 or not re.fullmatch(r"\d+\.\d+\.\d+", version):
        raise PexCompareError(f"magic --version printed {version!r}")
    return version


def compare(netlist, summary=SUMMARY, work=PEX_WORK, version=None):
    """Rows of the comparison of klayout-pex with signoff's extraction, and whether every ratio is in the band."""
    deck = deck_totals(summary)
    path = kpex_netlist(work)
    try:
        paired = pex.read_run(path.parent, CELL, NETS)
    except pex.PexError as error:
        raise PexCompareError(f"cannot tie klayout-pex's nets to the schematic: {error}") from error
    kpex = capacitances(path, NETS, {value.layout_net: net for net, value in paired.items()})
    magic = capacitances(netlist, NETS)
    rows = []
    for net in NETS:
        if abs(kpex[net].total - deck[net]) > 1e-3 * deck[net]:
            raise PexCompareError(f"{net}: the deck's {deck[net] * 1e15:.4f} fF differs from its klayout-pex "
                                  f"netlist's {kpex[net].total * 1e15:.4f} fF")
        ratio = kpex[net].total / magic[net].total
        rows.append({"net": net, "kpex": kpex[net], "magic": magic[net], "ratio": ratio,
                     "holds": BAND[0] <= ratio <= BAND[1]})
    return rows, version or magic_version()


def lines(rows, version, netlist):
    femto = "{:.3f}".format
    text = [
        HEADING,
        "",
        f"The connectivity deck gives each dynamic node of {CELL} its total capacitance from the 2.5D engine of "
        "klayout-pex (build/connectivity, the `make test` run named above). The same nets of the netlist that "
        f"`signoff extract` writes with Magic {version} ({Path(netlist).name}, summed over the sub-nodes that "
        "its resistors join) give the second extraction. Both hold wiring capacitance only, and the junction "
        "and gate capacitance of the devices stays in their models. Ground is VSS and the substrate, and each "
        "coupling capacitor counts for both of its nets.",
        "",
        "| net | klayout-pex total (fF) | Magic total (fF) | klayout-pex over Magic | klayout-pex to ground (fF) "
        "| Magic to ground (fF) | klayout-pex coupling (fF) | Magic coupling (fF) | within a factor of two |",
        "|---|---|---|---|---|---|---|---|---|",
    ]
    for row in rows:
        text.append(f"| {row['net']} | {femto(row['kpex'].total * 1e15)} | {femto(row['magic'].total * 1e15)} | "
                    f"{row['ratio']:.3f} | {femto(row['kpex'].ground * 1e15)} | {femto(row['magic'].ground * 1e15)} | "
                    f"{femto(row['kpex'].coupling * 1e15)} | {femto(row['magic'].coupling * 1e15)} | "
                    f"{'yes' if row['holds'] else 'no'} |")
    low = min(row["ratio"] for row in rows)
    high = max(row["ratio"] for row in rows)
    lower = [share for share in ("coupling", "ground")
             if all(getattr(row["kpex"], share) < getattr(row["magic"], share) for row in rows)]
    shares = ""
    if lower:
        shares = f", lower in the {' and the '.join(lower)} share{'s' if len(lower) > 1 else ''} of every net"
    text += [
        "",
        f"klayout-pex gives {low:.2f} to {high:.2f} of Magic's total on these nets{shares}. klayout-pex states "
        "that Magic before 8.3.679 counts each sidewall edge against the "
        f"full sidewall value of its technology file and so reports twice the sidewall capacitance, and Magic "
        f"{version} is installed here. If that holds, the extracted netlists that signoff's benches and the "
        "characteriser simulate carry more wiring capacitance than the layout has, so their delays, hold times "
        "and power are pessimistic. No figure or limit is lowered on that ground.",
    ]
    return text
