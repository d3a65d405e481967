import re
import tempfile
import tomllib
from dataclasses import dataclass, field, replace
from pathlib import Path

import klayout.db as kdb

from metalgridcheck import pex
from metalgridcheck.kit import Kit, KitError
from metalgridcheck.report import DeckInputError, Report, pick_cell, read_gds
from metalgridcheck.switch import Device, SwitchNetwork, UndecidedError

DECK = "connectivity"

RULES = {
    "undriven_gate": "a net that reaches a MOS gate also reaches a source, a drain or a port",
    "single_terminal": "a net with no port reaches two device terminals, taps or diodes or more, and each "
                       "labelled signal port reaches one at least",
    "tap_reach": "each NWell that holds a PMOS has an ntap on a power net, and the substrate under each NMOS a "
                 "ptap on a ground net, within the kit's latch-up distance (LU.a, LU.b) grown inside the well",
    "dynamic_node": "each net that holds its level as charge at some input vector and consistent state (joined "
                    "to neither rail and driving a gate or a port) is stated in the cell's intent, and each stated "
                    "one is found",
    "schematic": "the layout's netlist matches the schematic given to the deck (reported, not judged; LVS is "
                 "signoff's)",
}

# The devices that the row cells use, with the recognition of the kit's LVS deck
# (mos_extraction.lvs and general_derivations.lvs): diffusion outside pSD is n-type,
# a gate is GatPoly over Activ, and source and drain are the rest of a diffusion
# that a gate crosses. Taps are the diffusion of the other type in a well.
NMOS = "sg13_lv_nmos"
PMOS = "sg13_lv_pmos"
LAYERS = ("Activ", "GatPoly", "Cont", "Metal1", "Via1", "Metal2", "NWell", "pSD", "SalBlock", "Recog.diode")
REQUIRED = ("Activ", "Cont", "Metal1")
# labels that name nets, as the kit's LVS deck reads them
LABELS = ("Metal1.text", "Metal2.text")

# the kit's maximal DRC deck grows a tie inside its well in steps of 0.1 um (LU.a)
GROWTH_STEP_UM = 0.1
# Region.sized mode 3 cuts corners only past 135 degrees, the acute_limit of the kit's deck
ACUTE_LIMIT = 3

SUBCKT = re.compile(r"^[ \t]*\.subckt[ \t]+(\S+)", re.M | re.I)
SUBCKT_BLOCK = re.compile(r"^[ \t]*\.subckt[ \t]+(\S+).*?^[ \t]*\.ends\b[^\n]*\n?", re.M | re.I | re.S)
SUPPLY_USE = re.compile(r"^\s*PIN\s+(\S+)(.*?)^\s*END\s+\1\b", re.M | re.S)


@dataclass
class NetFacts:
    """What one extracted net reaches."""
    name: str
    gates: int = 0
    channels: int = 0
    ntaps: int = 0
    ptaps: int = 0
    diodes: int = 0
    port: bool = False
    boxes: list = field(default_factory=list)

    @property
    def terminals(self):
        return self.gates + self.channels + self.ntaps + self.ptaps + self.diodes


@dataclass
class Extraction:
    """The netlist of one cell as klayout.db extracts it, with the regions the rules read."""
    cell: str
    netlist: kdb.Netlist
    circuit: kdb.Circuit
    nets: dict
    regions: dict
    dbu: float
    devices: int = 0
    directions: dict = field(default_factory=dict)
    # the extractor owns the netlist, so it is kept as long as the netlist is read
    l2n: kdb.LayoutVsSchematic = None


def supply_names(kit):
    """Pin names that the kit's cell LEF gives USE POWER or USE GROUND, by use."""
    try:
        text = kit.lef_path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise KitError(f"cannot read {kit.lef_path}: {error}") from error
    names = {"power": set(), "ground": set()}
    for match in SUPPLY_USE.finditer(text):
        use = re.search(r"^\s*USE\s+(POWER|GROUND)\s*;", match.group(2), re.M)
        if use:
            names[use.group(1).lower()].add(match.group(1))
    if not names["power"] or not names["ground"]:
        raise KitError(f"{kit.lef_path} names no power or no ground pin")
    return names


def flat_copy(layout, cell):
    """The cell and everything under it, flattened into a layout of its own."""
    target = kdb.Layout()
    target.dbu = layout.dbu
    top = target.create_cell(cell.name)
    top.copy_tree(cell)
    top.flatten(True)
    return target, top


def grow_inside(seeds, inside, distance, dbu):
    """seeds grown by distance (um) in steps inside a region, as the kit's ext_enlarge_inside does."""
    step = round(GROWTH_STEP_UM / dbu)
    total = round(distance / dbu)
    grown = seeds & inside
    whole = inside.area()
    for _ in range(total // step):
        # once the taps fill the well, further steps change nothing
        if grown.area() == whole:
            return grown
        grown = grown.sized(step, ACUTE_LIMIT) & inside
    rest = total - (total // step) * step
    if rest > 0:
        grown = grown.sized(rest, ACUTE_LIMIT) & inside
    return grown


class ConnectivityDeck:
    def __init__(self, kit=None, capacitance=True, work="build/connectivity/pex"):
        self.kit = kit or Kit()
        self.capacitance = capacitance
        self.work = Path(work)
        self.layers = {name: self.kit.layer(name) for name in LAYERS}
        self.rules = self.kit.rules
        for rule in ("LU_a", "LU_b"):
            if rule not in self.rules:
                raise KitError(f"the kit's rule values hold no {rule}")
        self.supplies = supply_names(self.kit)
        self._schematics = {}

    # inputs

    def check_file(self, gds, cell=None, schematic=None, intent=None):
        return self.check(read_gds(gds), cell, Path(gds), schematic, intent)

    def _cell(self, layout, name, source):
        return pick_cell(layout, name, source)

    # extraction

    def extract(self, layout, cell):
        flat, top = flat_copy(layout, cell)
        indices = {}
        for name, number in self.layers.items():
            index = flat.find_layer(*number)
            if index is None or top.shapes(index).is_empty():
                if name in REQUIRED:
                    raise DeckInputError(f"{cell.name} has no shapes on {name} ({number[0]}/{number[1]})")
                index = flat.layer(*number)
            indices[name] = index
        label_indices = {}
        for name in LABELS:
            number = self.kit.layer(name)
            index = flat.find_layer(*number)
            label_indices[name] = flat.layer(*number) if index is None else index
        if all(top.shapes(index).is_empty() for index in label_indices.values()):
            raise DeckInputError(f"{cell.name} has no labels on {' or '.join(LABELS)}")
        extent = flat.layer(kdb.LayerInfo("connectivity_extent"))
        top.shapes(extent).insert(top.bbox().enlarged(round(1 / flat.dbu), round(1 / flat.dbu)))

        l2n = kdb.LayoutVsSchematic(kdb.RecursiveShapeIterator(flat, top, []))
        l2n.threads = 1
        layer = {name: l2n.make_polygon_layer(index, name) for name, index in indices.items()}
        labels = {name: l2n.make_text_layer(index, name) for name, index in label_indices.items()}
        substrate_extent = l2n.make_polygon_layer(extent, "extent")

        activ, poly, nwell, psd = layer["Activ"], layer["GatPoly"], layer["NWell"], layer["pSD"]
        pwell = substrate_extent - nwell
        pactiv = activ & psd
        nactiv = activ - psd
        gate = poly & activ
        ngate = nactiv & gate
        pgate = pactiv & gate
        nsd = (nactiv - nwell).interacting(ngate) - ngate
        psd_fet = (pactiv & nwell).interacting(pgate) - pgate
        # diffusion under the kit's diode marker is a diode, not a tap (general_derivations.lvs)
        diode_marker = layer["Recog.diode"]
        diode = activ & diode_marker
        ntap = (nactiv & nwell) - poly - diode_marker
        ptap = (pactiv - nwell) - poly - diode_marker
        # a source or drain that abuts a tap of the other type is joined to it by the silicide, as in the
        # kit's general_connections.lvs (nsd_ptap_abutt, psd_ntap_abutt)
        salblock = layer["SalBlock"]
        nsd_ptap = ((nsd - salblock).edges() & (ptap - salblock).edges()).extended(0, 0, 1, 1, False)
        psd_ntap = ((psd_fet - salblock).edges() & (ntap - salblock).edges()).extended(0, 0, 1, 1, False)
        derived = {"pwell": pwell, "ngate": ngate, "pgate": pgate, "nsd_fet": nsd, "psd_fet": psd_fet,
                   "ntap": ntap, "ptap": ptap, "diode": diode, "nsd_ptap_abutt": nsd_ptap, "psd_ntap_abutt": psd_ntap}
        for name, region in derived.items():
            l2n.register(region, name)

        l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor(NMOS), {"SD": nsd, "G": ngate, "P": poly, "W": pwell})
        l2n.extract_devices(kdb.DeviceExtractorMOS4Transistor(PMOS), {"SD": psd_fet, "G": pgate, "P": poly, "W": nwell})

        conductors = (nsd, psd_fet, ntap, ptap, diode, poly, layer["Cont"], layer["Metal1"], layer["Via1"],
                      layer["Metal2"],
                      nwell, pwell)
        for region in conductors:
            l2n.connect(region)
        for region in (nsd, psd_fet, ntap, ptap, diode, poly):
            l2n.connect(region, layer["Cont"])
        l2n.connect(layer["Cont"], layer["Metal1"])
        l2n.connect(layer["Metal1"], layer["Via1"])
        l2n.connect(layer["Via1"], layer["Metal2"])
        l2n.connect(ntap, nwell)
        l2n.connect(ptap, pwell)
        for abutting, channel, tap in ((nsd_ptap, nsd, ptap), (psd_ntap, psd_fet, ntap)):
            l2n.connect(abutting)
            l2n.connect(channel, abutting)
            l2n.connect(abutting, tap)
        l2n.connect(layer["Metal1"], labels["Metal1.text"])
        l2n.connect(layer["Metal2"], labels["Metal2.text"])
        l2n.extract_netlist()

        netlist = l2n.netlist()
        circuit = netlist.circuit_by_name(top.name)
        if circuit is None:
            raise DeckInputError(f"the extraction of {cell.name} gave no circuit")
        labelled = {text.string for index in label_indices.values()
                    for text in kdb.Texts(top.begin_shapes_rec(index)).each()}
        nets = {}
        for net in circuit.each_net():
            facts = NetFacts(net.expanded_name())
            facts.port = bool(net.name) and all(part in labelled for part in net.name.split(","))
            for terminal in net.each_terminal():
                kind = terminal.terminal_def().name
                if kind == "G":
                    facts.gates += 1
                elif kind in ("S", "D"):
                    facts.channels += 1
            facts.ntaps = l2n.shapes_of_net(net, ntap, True).count()
            facts.ptaps = l2n.shapes_of_net(net, ptap, True).count()
            facts.diodes = l2n.shapes_of_net(net, diode, True).count()
            shapes = kdb.Region()
            for region in (layer["Metal1"], poly, nsd, psd_fet):
                shapes += l2n.shapes_of_net(net, region, True)
            facts.boxes = [polygon.bbox() for polygon in shapes.merged().each()]
            nets[net.cluster_id] = facts

        # the same layers as flat regions for the geometry of the tap rule
        shapes = {name: kdb.Region(top.begin_shapes_rec(index)).merged() for name, index in indices.items()}
        shapes["Activ"] -= shapes["Recog.diode"]
        flat_pactiv = shapes["Activ"] & shapes["pSD"]
        flat_nactiv = shapes["Activ"] - shapes["pSD"]
        flat_gate = shapes["GatPoly"] & shapes["Activ"]
        regions = {
            "nwell": shapes["NWell"],
            "extent": kdb.Region(top.bbox().enlarged(round(1 / flat.dbu), round(1 / flat.dbu))),
            "nactiv": flat_nactiv,
            "pactiv": flat_pactiv,
            "ngate": flat_nactiv & flat_gate,
            "pgate": flat_pactiv & flat_gate,
        }
        for cluster in nets:
            net = circuit.net_by_cluster_id(cluster)
            regions[f"ntap:{cluster}"] = l2n.shapes_of_net(net, ntap, True).dup()
            regions[f"ptap:{cluster}"] = l2n.shapes_of_net(net, ptap, True).dup()
        devices = sum(1 for _ in circuit.each_device())
        # parallel fingers count as one device in the switch-level evaluation, with or without a schematic
        netlist.combine_devices()
        return Extraction(cell.name, netlist, circuit, nets, regions, flat.dbu, devices=devices, l2n=l2n)

    # naming by the schematic

    def schematic_names(self, extraction, schematic, report):
        """Layout net names by cluster id from a match with the schematic; a mismatch is a note."""
        path = Path(schematic)
        block = self._subcircuit(path, extraction.cell)
        directions = {}
        for line in re.findall(r"^\*\.PININFO(.*)$", block, re.M | re.I):
            for pin, direction in re.findall(r"(\S+):([IOB])\b", line, re.I):
                directions[pin] = direction.upper()
        extraction.directions = directions
        spelled = {}
        for token in re.findall(r"[^\s=()]+", block):
            spelled.setdefault(token.upper(), token)

        # the kit's CDL holds every cell, so only the cell's own subcircuit is read
        reference = kdb.Netlist()
        with tempfile.TemporaryDirectory() as folder:
            single = Path(folder) / f"{extraction.cell}.cdl"
            single.write_text(block)
            try:
                reference.read(str(single), kdb.NetlistSpiceReader())
            except RuntimeError as error:
                raise DeckInputError(f"cannot read schematic {path}: {error}") from error
        if reference.circuit_by_name(extraction.cell) is None:
            raise DeckInputError(f"cannot read the subcircuit {extraction.cell} of schematic {path}")

        # the rules have read the netlist already, so it can take the pins and merged devices of the match
        extraction.netlist.make_top_level_pins()
        reference.combine_devices()
        lvs = extraction.l2n
        lvs.reference = reference
        matched = lvs.compare(kdb.NetlistComparer())
        crossing = lvs.xref()
        names = {}
        for pair in crossing.each_circuit_pair():
            for nets in crossing.each_net_pair(pair):
                if nets.first() is not None and nets.second() is not None:
                    name = nets.second().name
                    names[nets.first().cluster_id] = spelled.get(name.upper(), name)
        if not matched:
            report.note("schematic", f"the layout of {extraction.cell} does not match {path}; nets that matched "
                        "carry the schematic's names, the others their layout names")
        return names

    def _subcircuit(self, path, cell):
        """The text of the cell's subcircuit in a schematic, from .SUBCKT to .ENDS."""
        if path not in self._schematics:
            try:
                text = path.read_text()
            except (OSError, UnicodeDecodeError) as error:
                raise DeckInputError(f"cannot read schematic {path}: {error}") from error
            blocks, opened = {}, set()
            for match in SUBCKT.finditer(text):
                opened.add(match.group(1).upper())
            for match in SUBCKT_BLOCK.finditer(text):
                blocks[match.group(1).upper()] = match.group(0)
            self._schematics[path] = (blocks, opened)
        blocks, opened = self._schematics[path]
        if cell.upper() in blocks:
            return blocks[cell.upper()]
        if cell.upper() in opened:
            raise DeckInputError(f"schematic {path} opens the subcircuit {cell} and never ends it")
        raise DeckInputError(f"schematic {path} holds no subcircuit {cell}")

    # rules

    def check(self, layout, name=None, source="", schematic=None, intent=None):
        cell = self._cell(layout, name, source)
        extraction = self.extract(layout, cell)
        report = Report(DECK, cell.name, source, layout.dbu, RULES)
        names = self.schematic_names(extraction, schematic, report) if schematic else {}
        for cluster, facts in extraction.nets.items():
            if cluster in names and not facts.port:
                facts.name = names[cluster]
        report.measured["nets"] = {
            facts.name: {"gates": facts.gates, "sources_drains": facts.channels, "ntaps": facts.ntaps,
                         "ptaps": facts.ptaps, "diodes": facts.diodes, "port": facts.port}
            for facts in extraction.nets.values()
        }
        report.measured["devices"] = extraction.devices
        self._nets(report, extraction)
        self._taps(report, extraction)
        stated = read_intent(intent, cell.name) if intent else None
        if stated is not None and not schematic:
            raise DeckInputError("the intent names schematic nets, so it needs --schematic")
        found = self._dynamic(report, extraction, stated)
        try:
            self._capacitance(report, extraction, found, source, schematic)
        except DeckInputError as error:
            report.stopped = str(error)
        return report

    def _capacitance(self, report, extraction, found, source, schematic):
        """The total capacitance of each dynamic node from klayout-pex, tied to the deck's net by a point."""
        nets = sorted(found.dynamic)
        if not nets:
            return
        if not self.capacitance:
            report.measured["capacitance_note"] = "not measured (capacitance turned off)"
            return
        if not schematic:
            raise DeckInputError(f"{extraction.cell} has dynamic nodes, and their capacitance from klayout-pex "
                                 "needs --schematic")
        if not Path(source).is_file():
            raise DeckInputError(f"klayout-pex needs the GDS of {extraction.cell}, and {source} is not a file")
        values = pex.net_capacitance(source, extraction.cell, schematic, nets, self.work / extraction.cell)
        names = {cluster: facts.name for cluster, facts in extraction.nets.items()}
        farads = {}
        for net in nets:
            value = values.get(net)
            if value is None:
                raise DeckInputError(f"klayout-pex gives no capacitance for the dynamic node {net}")
            probed = extraction.l2n.probe_net(extraction.l2n.layer_by_name(value.layer), kdb.DPoint(value.x, value.y))
            if probed is None or names.get(probed.cluster_id) != net:
                raise DeckInputError(f"klayout-pex's net {net} ({value.layout_net}) lies at {value.layer} "
                                     f"({value.x:g}, {value.y:g}) um, where the deck finds "
                                     f"{'no net' if probed is None else names.get(probed.cluster_id)}")
            farads[net] = value.farads
        report.measured["capacitance_fF"] = {net: round(value * 1e15, 4) for net, value in farads.items()}
        report.findings = [
            replace(finding, message=f"{finding.message}, {farads[net] * 1e15:.3f} fF from klayout-pex")
            if finding.rule == "dynamic_node" and (net := dynamic_net(finding.message)) in farads else finding
            for finding in report.findings
        ]

    def _dynamic(self, report, extraction, stated):
        names = {cluster: facts.name for cluster, facts in extraction.nets.items()}
        devices = []
        for device in extraction.circuit.each_device():
            kind = {NMOS: "n", PMOS: "p"}.get(device.device_class().name.lower())
            if kind is None:
                raise DeckInputError(f"device {device.expanded_name()} of class {device.device_class().name} "
                                     "is not a MOS of the row cells")
            ends = {}
            for terminal in device.device_class().terminal_definitions():
                net = device.net_for_terminal(terminal.id())
                ends[terminal.name] = names[net.cluster_id] if net is not None else f"open:{device.expanded_name()}"
            devices.append(Device(device.expanded_name(), kind, ends["G"], ends["S"], ends["D"],
                                  device.parameter("W"), device.parameter("L")))
        ports = {facts.name for facts in extraction.nets.values() if facts.port}
        supplies = self.supplies["power"] | self.supplies["ground"]
        pairs = [tuple(pair) for pair in (stated or {}).get("pairs", [])]
        # inputs are the schematic's I pins where it states them, else the ports that reach no source or drain
        if extraction.directions:
            strange = sorted(set(extraction.directions) - ports)
            if strange:
                raise DeckInputError(f"the schematic gives pin directions for {', '.join(strange)}, which the "
                                     f"layout of {extraction.cell} has no port for")
            inputs = sorted(pin for pin, direction in extraction.directions.items() if direction == "I")
        else:
            inputs = sorted(facts.name for facts in extraction.nets.values()
                            if facts.port and not facts.channels and facts.name not in supplies)
        for name in [net for pair in pairs for net in pair] + list((stated or {}).get("clocks", [])):
            if name not in ports:
                raise DeckInputError(f"the intent names {name} of {extraction.cell} as a clock or pair, and the "
                                     "layout has no such port")
        inputs = sorted(set(inputs) | {net for pair in pairs for net in pair} | set((stated or {}).get("clocks", [])))
        network = SwitchNetwork(devices, self.supplies["power"], self.supplies["ground"], inputs, pairs, ports)
        try:
            found = network.evaluate()
        except UndecidedError as error:
            raise DeckInputError(f"the switch-level evaluation of {extraction.cell} is undecided: {error}") from error

        # a gate net that reaches no source or drain floats at every vector, and undriven_gate judges it
        undriven = {facts.name for facts in extraction.nets.values() if not facts.channels and not facts.port}
        found.dynamic = {net: vectors for net, vectors in found.dynamic.items() if net not in undriven}
        report.measured["dynamic"] = {net: sorted(vectors) for net, vectors in sorted(found.dynamic.items())}
        report.measured["ratioed"] = {net: sorted(vectors) for net, vectors in sorted(found.ratioed.items())}
        report.measured["stack"] = sorted(found.stack)
        report.measured["switch_states"] = found.states
        boxes = {facts.name: facts.boxes for facts in extraction.nets.values()}
        for net, vectors in sorted(found.dynamic.items()):
            text = f"net {net} holds its level as charge at {sorted(vectors)[0]}"
            if stated is None:
                report.note("dynamic_node", text, *boxes.get(net, ()))
            elif net in stated["dynamic"]:
                report.note("dynamic_node", text + " (stated)", *boxes.get(net, ()))
            else:
                report.fail("dynamic_node", text + ", and the intent does not state it", *boxes.get(net, ()))
        for net in sorted((stated or {}).get("dynamic", [])):
            if net not in found.dynamic:
                report.fail("dynamic_node", f"the intent states {net} as dynamic, and the deck finds it driven or "
                            "absent at every input vector and state", *boxes.get(net, ()))
        for net, vectors in sorted(found.ratioed.items()):
            report.note("dynamic_node", f"net {net} is joined to both rails and takes the level of the stronger "
                        f"side by W over L (ratioed) at {', '.join(sorted(vectors))}", *boxes.get(net, ()))
        if found.stack:
            report.note("dynamic_node", f"series-stack nets {', '.join(sorted(found.stack))} float at some vector "
                        "and drive no gate or port (not judged)")
        return found

    def _nets(self, report, extraction):
        supplies = self.supplies["power"] | self.supplies["ground"]
        for facts in sorted(extraction.nets.values(), key=lambda item: item.name):
            if facts.gates and not facts.channels and not facts.port:
                report.fail("undriven_gate", f"net {facts.name} reaches {facts.gates} MOS gate"
                            f"{'' if facts.gates == 1 else 's'} and no source, drain or port", *facts.boxes)
            if not facts.port and facts.terminals == 1:
                report.fail("single_terminal",
                            f"net {facts.name} reaches one device terminal, tap or diode and no port",
                            *facts.boxes)
            if facts.port and facts.terminals == 0 and not set(facts.name.split(",")) & supplies:
                report.fail("single_terminal", f"port {facts.name} reaches no device terminal, tap or diode",
                            *facts.boxes)

    def _taps(self, report, extraction):
        regions = extraction.regions
        dbu = extraction.dbu
        power = [cluster for cluster, facts in extraction.nets.items()
                 if set(facts.name.split(",")) & self.supplies["power"]]
        ground = [cluster for cluster, facts in extraction.nets.items()
                  if set(facts.name.split(",")) & self.supplies["ground"]]
        ntaps = kdb.Region()
        for cluster in power:
            ntaps += regions[f"ntap:{cluster}"]
        ptaps = kdb.Region()
        for cluster in ground:
            ptaps += regions[f"ptap:{cluster}"]
        substrate = regions["extent"] - regions["nwell"]
        kinds = (
            ("NWell", regions["nwell"], regions["pactiv"].interacting(regions["pgate"]), ntaps, "LU_a", "LU.a",
             "PMOS", "ntap on " + "/".join(sorted(self.supplies["power"]))),
            ("substrate", substrate, regions["nactiv"].interacting(regions["ngate"]), ptaps, "LU_b", "LU.b",
             "NMOS", "ptap on " + "/".join(sorted(self.supplies["ground"]))),
        )
        reach = {}
        for well_name, wells, devices, taps, rule, label, device, tap_name in kinds:
            distance = self.rules[rule]
            reach[well_name] = distance
            for well in wells.merged().each():
                inside = kdb.Region(well)
                held = devices & inside
                if held.is_empty():
                    continue
                own = taps & inside
                if own.is_empty():
                    report.fail("tap_reach", f"the {well_name} region at {box_text(well.bbox(), dbu)} holds "
                                f"{device} diffusion and no {tap_name}", well.bbox())
                    continue
                grown = grow_inside(own, inside, distance, dbu)
                far = held - grown
                for polygon in far.merged().each():
                    report.fail("tap_reach", f"{device} diffusion at {box_text(polygon.bbox(), dbu)} lies more than "
                                f"{distance:g} um ({label}) inside the {well_name} from the nearest {tap_name}",
                                polygon.bbox())
        report.measured["tap_reach_um"] = reach


def dynamic_net(message):
    """The net of a dynamic_node line that says it holds its level as charge, or None."""
    match = re.match(r"net (\S+) holds its level as charge", message)
    return match.group(1) if match else None


def read_intent(path, cell):
    """The stated intent of one cell: dynamic nets, clocks and complementary pairs."""
    path = Path(path)
    try:
        intent = tomllib.loads(path.read_text())
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise DeckInputError(f"cannot read intent {path}: {error}") from error
    if cell not in intent:
        raise DeckInputError(f"intent {path} states nothing for {cell}")
    stated = intent[cell]
    unknown = set(stated) - {"clocks", "pairs", "dynamic"}
    if unknown:
        raise DeckInputError(f"intent {path} gives {cell} unknown keys: {', '.join(sorted(unknown))}")
    dynamic = stated.get("dynamic")
    pairs = stated.get("pairs", [])
    clocks = stated.get("clocks", [])
    if not isinstance(dynamic, list) or not all(isinstance(net, str) for net in dynamic):
        raise DeckInputError(f"intent {path} gives {cell} no list of dynamic nets")
    if not isinstance(clocks, list) or not all(isinstance(net, str) for net in clocks):
        raise DeckInputError(f"intent {path} gives {cell} clocks that are not a list of names")
    if not isinstance(pairs, list) or not all(isinstance(pair, list) and len(pair) == 2 and pair[0] != pair[1]
                                              and all(isinstance(net, str) for net in pair) for pair in pairs):
        raise DeckInputError(f"intent {path} gives {cell} pairs that are not pairs of two different names")
    return {"dynamic": set(dynamic), "pairs": pairs, "clocks": clocks}


def box_text(box, dbu):
    return f"({box.left * dbu:g}, {box.bottom * dbu:g}; {box.right * dbu:g}, {box.top * dbu:g}) um"
