import re
from pathlib import Path

import klayout.db as kdb

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*$", re.I)


class SpiceError(Exception):
    pass


def spice_value(text):
    match = NUMBER.match(text)
    if match is None:
        raise SpiceError(f"cannot read the value {text!r}")
    number, suffix = match.groups()
    return float(number) * SCALE.get((suffix or "").lower(), 1.0)


def logical_lines(path):
    """Lines with their numbers, continuations joined and comments dropped."""
    lines = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise SpiceError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + stripped[1:])
            continue
        lines.append((number, stripped))
    return lines


class Nodes:
    """Node names joined into nets by the resistors between them."""

    def __init__(self):
        self.parent = {}

    def find(self, node):
        self.parent.setdefault(node, node)
        while self.parent[node] != node:
            self.parent[node] = self.parent[self.parent[node]]
            node = self.parent[node]
        return node

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def read_flat(path, cell):
    """One flat subcircuit of an extracted netlist as a klayout.db Netlist.

    MOS devices are X lines that call sg13_lv_nmos or sg13_lv_pmos with nodes D G S B and w= and l= in
    metres; they become devices of those classes with W and L in um. Nets joined by resistors are merged,
    and capacitors are dropped. Any other line in the subcircuit stops the reading."""
    nodes = Nodes()
    ports, devices, inside, ended = None, [], False, False
    for number, line in logical_lines(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            inside = words[1] == cell
            if inside:
                ports = words[2:]
            continue
        if keyword == ".ends":
            ended = ended or inside
            inside = False
            continue
        if not inside or keyword == ".end":
            continue

        where = f"{path}:{number}"
        if keyword.startswith("x"):
            nets = [word for word in words[1:] if "=" not in word]
            parameters = dict(word.lower().split("=", 1) for word in words[1:] if "=" in word)
            if len(nets) != 5 or nets[-1] not in MOS_MODELS:
                raise SpiceError(f"{where}: not a MOS of {'/'.join(MOS_MODELS)} with four nodes: {line}")
            if "w" not in parameters or "l" not in parameters:
                raise SpiceError(f"{where}: MOS with no w or l: {line}")
            if parameters.get("m", "1") != "1":
                raise SpiceError(f"{where}: MOS with m other than 1: {line}")
            devices.append((words[0], nets[4], nets[:4], spice_value(parameters["w"]), spice_value(parameters["l"])))
        elif keyword.startswith("r") and len(words) >= 4:
            nodes.join(words[1], words[2])
        elif keyword.startswith("c") and len(words) >= 4:
            continue
        else:
            raise SpiceError(f"{where}: cannot read the line {line!r}")
    if ports is None:
        raise SpiceError(f"{path} holds no subcircuit {cell}")
    if not ended:
        raise SpiceError(f"{path}: subcircuit {cell} has no .ends")

    netlist = kdb.Netlist()
    circuit = kdb.Circuit()
    circuit.name = cell
    netlist.add(circuit)
    classes = {}
    for model in MOS_MODELS:
        device_class = kdb.DeviceClassMOS4Transistor()
        device_class.name = model
        netlist.add(device_class)
        classes[model] = device_class

    groups = {}
    for node in list(nodes.parent) + ports + [node for device in devices for node in device[2]]:
        groups.setdefault(nodes.find(node), set()).add(node)
    nets = {}

    def net(node):
        root = nodes.find(node)
        if root not in nets:
            names = [port for port in ports if port in groups[root]]
            names += sorted(groups[root], key=lambda name: (len(name), name))
            nets[root] = circuit.create_net(names[0])
        return nets[root]

    for port in ports:
        circuit.connect_pin(circuit.create_pin(port), net(port))
    for name, model, terminals, width, length in devices:
        device = circuit.create_device(classes[model], name)
        device.set_parameter(kdb.DeviceClassMOS4Transistor.PARAM_W, width * 1e6)
        device.set_parameter(kdb.DeviceClassMOS4Transistor.PARAM_L, length * 1e6)
        for terminal, node in zip(("D", "G", "S", "B"), terminals):
            device.connect_terminal(terminal, net(node))
    return netlist
