import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# gear integration and a fine charge tolerance, so femtofarad nodes set the time step
OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1e-15"
FAILURE = re.compile(
    r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
    r"unable to open|undefined parameter|too (few|many) parameters for subcircuit|could not find a valid modelname",
    re.I | re.M,
)
SECTIONS = {"MOSlv": "mos_{process}", "MOShv": "mos_{process}", "RES": "res_typ", "CAP": "cap_typ", "HBT": "hbt_typ"}


class InputError(Exception):
    """An input of the characteriser is missing or cannot be read."""


class SimulationError(Exception):
    """An ngspice run failed or left no waveform."""


@dataclass(frozen=True)
class Kit:
    root: Path

    @property
    def models(self):
        return self.root / "libs.tech" / "ngspice" / "models"

    @property
    def osdi(self):
        return sorted((self.root / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))


def kit():
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise InputError("PDK_ROOT is not set")
    found = Kit(Path(pdk_root) / "ihp-sg13g2")
    for file in SECTIONS:
        if not (found.models / f"corner{file}.lib").is_file():
            raise InputError(f"the kit has no {found.models / f'corner{file}.lib'}")
    if not found.osdi:
        raise InputError(f"the kit has no compiled device models in {found.root / 'libs.tech' / 'ngspice' / 'osdi'}")
    if shutil.which("ngspice") is None:
        raise InputError("ngspice is not on PATH")
    return found


def header(kit, corner):
    lines = [f".lib {kit.models}/corner{file}.lib {section.format(process=corner.process)}" for file, section in SECTIONS.items()]
    return lines + [f".temp {corner.temp:g}", f".param vdd={corner.vdd:g}", f".option {OPTIONS}"]


def spiceinit(kit):
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    return "\n".join(lines + [f"osdi {path}" for path in kit.osdi]) + "\n"


# netlist

def subcircuit_ports(path, cell):
    """The ports of .subckt CELL in an extracted netlist, in their order."""
    path = Path(path)
    if not path.is_file():
        raise InputError(f"the extracted netlist {path} is missing (run signoff extract)")
    try:
        text = path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise InputError(f"cannot read the extracted netlist {path}: {error}") from error
    found = re.findall(rf"(?im)^\.subckt\s+{re.escape(cell)}\s+([^\n]*)$", text)
    if not found:
        raise InputError(f"the extracted netlist {path} holds no .subckt {cell}")
    if len(found) > 1:
        raise InputError(f"the extracted netlist {path} holds .subckt {cell} twice")
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s[^\n]*\n(.*?)^\.ends\b", text)
    if not body:
        raise InputError(f"the extracted netlist {path} has no .ends for .subckt {cell}")
    if not re.search(r"(?im)^[xm]\S*\s", body[1]):
        raise InputError(f"the extracted netlist {path} holds no device in .subckt {cell}")
    return [word for word in found[0].split() if "=" not in word]


# trials

@dataclass
class Trial:
    """One transient: a PWL source on each input, a load on each output."""

    sources: dict
    loads: dict
    stop: float
    step: float
    save: tuple = ()


@dataclass
class Waves:
    time: np.ndarray
    volts: dict
    amperes: dict = field(default_factory=dict)

    def at(self, node, time):
        return float(np.interp(time, self.time, self.volts[node]))

    def crossings(self, node, level, rising):
        """Times at which the node crosses level in the given sense, interpolated."""
        values = self.volts[node] - level
        if not rising:
            values = -values
        at = np.flatnonzero((values[:-1] < 0) & (values[1:] >= 0))
        return self.time[at] + (self.time[at + 1] - self.time[at]) * (-values[at]) / (values[at + 1] - values[at])

    def charge(self, source, start, end, baseline=0.0):
        """Charge that a source delivers between two times, less a standing current."""
        inside = (self.time > start) & (self.time < end)
        time = np.concatenate([[start], self.time[inside], [end]])
        current = np.interp(time, self.time, self.amperes[source]) - baseline
        return float(np.sum((current[1:] + current[:-1]) / 2 * np.diff(time)))

    def mean_current(self, source, start, end):
        return self.charge(source, start, end) / (end - start)


def node_name(pin):
    return pin.lower()


def deck(netlist, cell, ports, trials, stem, kit, corner, start=None):
    """An ngspice deck that runs each trial in turn and writes its waves to STEM.N.txt."""
    inputs = [pin for pin in trials[0].sources]
    outputs = [pin for pin in trials[0].loads]
    probes = [f"v({node_name(pin)})" for pin in inputs + outputs]
    probes += [f"v({node})" for node in trials[0].save]
    currents = [f"i(v{node_name(pin)})" for pin in inputs] + ["i(vvdd)", "i(vvss)"]
    lines = [f"* characterisation of {cell} at {corner.name}", *header(kit, corner), f".include {netlist}"]
    lines.append(f"xdut {' '.join(node_name(port) for port in ports)} {cell}")
    lines += ["vvdd vdd 0 {vdd}", "vvss vss 0 0"]
    for pin, points in trials[0].sources.items():
        lines.append(f"v{node_name(pin)} {node_name(pin)} 0 pwl({pwl_text(points)})")
    for pin, farads in trials[0].loads.items():
        lines.append(f"cload_{node_name(pin)} {node_name(pin)} 0 {farads:.6g}")
    for node, volts in (start or {}).items():
        lines.append(f".ic v({node})={volts:.6g}")
    lines += [".control", "set wr_singlescale", "set wr_vecnames", f"save {' '.join(probes + currents)}"]
    for at, trial in enumerate(trials):
        for pin, points in trial.sources.items():
            lines.append(f"alter @v{node_name(pin)}[pwl] = [ {pwl_text(points)} ]")
        for pin, farads in trial.loads.items():
            lines.append(f"alter cload_{node_name(pin)} = {farads:.6g}")
        lines.append(f"tran {trial.step / 10:.6g} {trial.stop:.12g} 0 {trial.step:.6g}")
        lines.append(f"wrdata {stem}.{at}.txt {' '.join(probes + currents)}")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end", ""]
    return "\n".join(lines), probes, currents


def pwl_text(points):
    return " ".join(f"{time:.12g} {volts:.9g}" for time, volts in points)


def run(folder, netlist, cell, ports, trials, kit, corner, start=None):
    """Runs the trials in one ngspice process in folder and returns their waves."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for stale in folder.glob("run.*.txt"):
        stale.unlink()
    text, probes, currents = deck(Path(netlist).resolve(), cell, ports, trials, "run", kit, corner, start)
    (folder / "run.sp").write_text(text)
    (folder / ".spiceinit").write_text(spiceinit(kit))
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=environment, stdout=log, stderr=subprocess.STDOUT)
    said = (folder / "run.log").read_text(errors="replace")
    failures = [line.strip() for line in said.splitlines() if FAILURE.search(line)]
    if done.returncode != 0 or failures:
        reason = failures[0] if failures else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed in {folder}: {reason}")
    found = []
    for at, trial in enumerate(trials):
        path = folder / f"run.{at}.txt"
        if not path.is_file():
            raise SimulationError(f"ngspice left no waves for trial {at} in {folder}")
        rows = path.read_text().split("\n", 1)
        try:
            data = np.array(rows[1].split() if len(rows) > 1 else [], float)
        except ValueError:
            raise SimulationError(f"ngspice left a word that is not a number in the waves of trial {at} in {folder}") from None
        width = 1 + len(probes) + len(currents)
        if not data.size or data.size % width:
            raise SimulationError(f"ngspice left garbled waves for trial {at} in {folder}")
        data = data.reshape(-1, width).T
        if not np.isfinite(data).all() or data[0, -1] < trial.stop * 0.9999:
            raise SimulationError(f"ngspice did not finish trial {at} in {folder}")
        names = list(trial.sources) + list(trial.loads) + list(trial.save)
        volts = dict(zip(names, data[1:1 + len(probes)]))
        sources = list(trial.sources) + ["VDD", "VSS"]
        # ngspice gives the current into each source's positive node; the cell draws the opposite, so the
        # ground's figure is negative while the cell returns current to it
        amperes = dict(zip(sources, -data[1 + len(probes):]))
        found.append(Waves(data[0], volts, amperes))
    return found
