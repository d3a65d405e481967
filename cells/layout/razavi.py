import math
import sys

from cells.layout.canvas import CellLayout, LayoutError, command, nm

# Columns from left to right, each a gate with the devices it drives:
#   g0  M1        QB      master input
#   g1  M3, M5    y1, CK  master cross-coupled pair, master pull-ups
#   g2  M4, M6    x1, CK
#   g3  M2        Q
#   g4  M7        x1      slave input
#   g5  M9, M11   QB, CKB slave cross-coupled pair, slave pull-ups
#   g6  M10, M12  Q, CKB
#   g7  M8        y1
# Diffusion strips, with the nets of their terminals:
#   N  [VSS] g0 [x1] g1 [VSS] g2 [y1] g3 [VSS]   [VSS] g4 [Q] g5 [VSS] g6 [QB] g7 [VSS]
#   P        [x1] g1 [VDD] g2 [y1]                     [Q] g5 [VDD] g6 [QB]
# The drain wires x1, y1, Q and QB rise straight from the NMOS to the PMOS strip
# and cut the band into bays. Wires cross a bay on Metal1 and pass under a drain
# wire on GatPoly; the bay between the latches holds the crossings of x1, y1, Q and QB.
# Nothing is drawn on Via1 or Metal2, which stay free for the router.

MASTER = ("M1", "M3", "M4", "M2")
SLAVE = ("M7", "M9", "M10", "M8")
PULLUPS = (("M5", "M6"), ("M11", "M12"))

# drain, gate and source of every device as drawn
WIRING = {
    "M1": ("x1", "QB", "VSS"), "M2": ("y1", "Q", "VSS"), "M3": ("x1", "y1", "VSS"), "M4": ("y1", "x1", "VSS"),
    "M5": ("x1", "CK", "VDD"), "M6": ("y1", "CK", "VDD"),
    "M7": ("Q", "x1", "VSS"), "M8": ("QB", "y1", "VSS"), "M9": ("Q", "QB", "VSS"), "M10": ("QB", "Q", "VSS"),
    "M11": ("Q", "CKB", "VDD"), "M12": ("QB", "CKB", "VDD"),
}


class RazaviLayout(CellLayout):
    DEVICES = set(WIRING)
    FAMILY = "the Razavi divider"

    def __init__(self, cell, schematic, kit=None):
        super().__init__(cell, schematic, kit)
        for name, (drain, gate, source) in WIRING.items():
            device = self.devices[name]
            if {device.drain, device.source} != {drain, source} or device.gate != gate:
                raise LayoutError(f"{cell}: {name} joins {device.drain}, {device.gate}, {device.source}; "
                                  f"the layout draws it between {drain} and {source} with gate {gate}")

    def end_cap(self, x, y, to):
        """Metal1 from a wall or wire at x = to over the contact at (x, y), capped above and below."""
        rule = self.rule
        half = rule["Cnt_a"] // 2
        cap = half + rule["M1_c1"]
        wire = rule["M1_a"] // 2
        self.canvas.box("Metal1", x - half, y - cap, x + half, y + cap)
        self.canvas.box("Metal1", min(x, to - wire), y - wire, max(x, to + wire), y + wire)

    def through(self, start, edge, end, high, low):
        """GatPoly from start at the level high to edge, then on from edge at the level low to end.

        In the middle bay the line clears pads; under the PMOS row it clears only lines,
        so it steps down where it passes under a drain wire.
        """
        half = self.rule["Gat_a"] // 2
        overlap = self.rule["Gat_a"] if end < start else -self.rule["Gat_a"]
        self.canvas.box("GatPoly", min(start, edge), high - half, max(start, edge), high + half)
        self.canvas.box("GatPoly", min(edge + overlap, end), low - half, max(edge + overlap, end), low + half)

    def build(self):
        canvas, rule, length = self.canvas, self.rule, self.length

        # derived spacings
        contact, to_contact, diffusion_end, pad = self.spacings()
        pad_half = pad // 2
        line = rule["Gat_a"]
        line_half = line // 2
        poly_space = rule["Gat_b"]
        wire = rule["M1_a"]
        space = rule["M1_b"]
        cap = contact // 2 + rule["M1_c1"]
        landing_short = rule["V1_a"] // 2 + rule["V1_c"]
        landing_long = rule["V1_a"] // 2 + rule["V1_c1"]
        grid = rule["grid"]
        margin = -(-rule["Act_b"] // 2)
        rise = max(rule["Gat_d"] + pad_half, rule["Cnt_e"] + contact // 2)
        over_pad = pad_half + poly_space + line_half
        over_line = line + poly_space
        pitch = length + 2 * to_contact

        # A pad contact beside a drain wire keeps its Metal1 one space from the wire,
        # so it sits off the gate centre towards the VSS contact.
        near = wire // 2 + space + contact // 2

        # A through line clears pads in the middle bay but only lines under the PMOS
        # row, so it steps down under a drain wire. The step keeps a diagonal space
        # from the nearest pad and from the nearest PMOS gate end.
        rise_gap = over_line - line_half - pad_half
        step = 0
        if rise_gap < poly_space:
            step = -(-math.ceil(math.sqrt(poly_space**2 - rise_gap**2)) // grid) * grid
        step_pad = max(near, step + line + step + pad_half - to_contact)

        # crossings in the middle bay, measured from the y1 wire; the upper y1 pad
        # stands on its line, one space above the Q pad
        drop = near + pad_half + poly_space + line_half
        climb = max(drop + line + poly_space, step_pad + pad_half + poly_space + line_half)
        y1_pad = climb + line_half + poly_space + pad_half
        lift = pad_half - line_half
        bay = max(y1_pad + near, climb + line_half + poly_space + pad_half + step_pad,
                  2 * pitch + 2 * diffusion_end + rule["Act_b"])

        # columns, with the first VSS contact at 0 until the cell is sized
        master = [index * pitch for index in range(5)]
        slave = [master[3] + bay - pitch + index * pitch for index in range(5)]
        content = slave[4] + 2 * diffusion_end
        width = -(-(content + 2 * margin) // canvas.site) * canvas.site
        offset = (width - content) // 2 // grid * grid + diffusion_end
        master = [x + offset for x in master]
        slave = [x + offset for x in slave]
        gates = [x + to_contact for x in master[:4]] + [x + to_contact for x in slave[:4]]
        w1, w3, w5, w7 = master[1], master[3], slave[1], slave[3]
        canvas.frame(width)

        # diffusion strips
        n_master = self.strip("N", [(x, True) for x in master], list(zip(gates[:4], MASTER)))
        n_slave = self.strip("N", [(x, True) for x in slave], list(zip(gates[4:], SLAVE)))
        p_master = self.strip("P", [(x, True) for x in master[1:4]], list(zip(gates[1:3], PULLUPS[0])))
        p_slave = self.strip("P", [(x, True) for x in slave[1:4]], list(zip(gates[5:7], PULLUPS[1])))

        # band levels
        input_top = max(self.n_bottom + self.width(name) for name in ("M1", "M2", "M7", "M8"))
        pair_top = max(n_master["top"], n_slave["top"])
        vss_input = max(n_master["contacts"][4][2], n_slave["contacts"][0][2])
        vss_pair = max(n_master["contacts"][2][2], n_slave["contacts"][2][2])
        y_q = max(input_top + rise, vss_input + space + max(cap, landing_short))
        y_low = max(pair_top + rise, y_q + over_pad, vss_pair + space + cap)
        y_x1 = y_low - over_line
        y_mid = y_low + over_pad
        y_high = y_mid + over_pad
        y_through = y_mid + over_line
        p_floor = min(p_master["bottom"], p_slave["bottom"])
        if y_through + line_half + poly_space + rule["Gat_c"] > p_floor:
            raise LayoutError(f"{self.name}: the band is too short for the devices drawn; the PMOS row must "
                              f"start at {y_through + line_half + poly_space + rule['Gat_c']} nm or higher")

        # clock bridges above the PMOS row, pins below the VDD rail
        p_top = max(p_master["top"], p_slave["top"])
        bridge_low = p_top + rule["Gat_d"]
        bridge_high = max(bridge_low + line, p_top + rule["Gat_c"])
        if bridge_high > canvas.height - canvas.tap_half - rule["Gat_d"]:
            raise LayoutError(f"{self.name}: no room for the clock bridges above the PMOS row")
        rail_width = nm(canvas.template.rail_width.value)
        rail = canvas.height - rail_width // 2
        rail_space = rule["M1_e"] if rail_width > rule["M1_e_w"] else space
        area = round(canvas.kit.rules["M1_d"] * 10**6)
        pin_half = max(landing_long, -(-area // (2 * pad * grid)) * grid)
        y_pin = rail - rail_space - pin_half
        if y_pin - max(pin_half + space, pad_half + poly_space) < y_high + lift + max(cap, pad_half):
            raise LayoutError(f"{self.name}: the clock pins come too near the band wires")
        clear = max(diffusion_end + rule["Gat_d"] + pad_half, wire // 2 + space + landing_short)
        ck_tracks = canvas.tracks(w3 + clear, w5 - clear)
        if len(ck_tracks) < 2 or ck_tracks[-1] - ck_tracks[0] < max(pad + poly_space, 2 * landing_short + space):
            raise LayoutError(f"{self.name}: no two tracks between {w3 + clear} and {w5 - clear} nm for CK and CKB")
        x_ck, x_ckb = ck_tracks[0], ck_tracks[-1]

        # NMOS gates
        poly_low = self.n_bottom - rule["Gat_c"]
        tops = [y_through + line_half, y_mid + line_half, y_low, y_q,
                y_x1 + line_half, y_low, y_mid + line_half, y_through + line_half]
        for x, top in zip(gates, tops):
            canvas.box("GatPoly", x, poly_low, x + length, top)

        # PMOS gates and clock bridges
        poly_low = p_floor - rule["Gat_c"]
        for x in gates[1:3] + gates[5:7]:
            canvas.box("GatPoly", x, poly_low, x + length, bridge_high)
        canvas.box("GatPoly", gates[1], bridge_low, x_ck + line_half, bridge_high)
        canvas.box("GatPoly", x_ckb - line_half, bridge_low, gates[6] + length, bridge_high)
        for x, name in ((x_ck, "CK"), (x_ckb, "CKB")):
            self.gate_pad(x, y_pin, metal=False)
            canvas.box("GatPoly", x - pad_half, y_pin, x + pad_half, bridge_high)
            canvas.pin(name, x - pad_half, y_pin - pin_half, x + pad_half, y_pin + pin_half)

        # rails
        for strip, terminals in ((n_master, (0, 2, 4)), (n_slave, (0, 2, 4))):
            for terminal in terminals:
                x, low, high = strip["contacts"][terminal]
                canvas.box("Metal1", x - wire // 2, 0, x + wire // 2, high)
        for strip in (p_master, p_slave):
            x, low, high = strip["contacts"][1]
            canvas.box("Metal1", x - wire // 2, low, x + wire // 2, canvas.height)

        # drain wires from NMOS to PMOS
        for n_strip, n_terminal, p_strip, p_terminal in ((n_master, 1, p_master, 0), (n_master, 3, p_master, 2),
                                                         (n_slave, 1, p_slave, 0), (n_slave, 3, p_slave, 2)):
            x, _, n_high = n_strip["contacts"][n_terminal]
            _, p_low, _ = p_strip["contacts"][p_terminal]
            canvas.box("Metal1", x - wire // 2, n_high, x + wire // 2, p_low)

        # x1: Metal1 from its wire to the M4 pad, GatPoly under y1 and down to the M7 gate
        self.gate_pad(w3 - near, y_low, metal=False)
        self.end_cap(w3 - near, y_low, w1)
        canvas.box("GatPoly", w3 - near, y_low - line_half, w3 + drop + line_half, y_low + line_half)
        canvas.box("GatPoly", w3 + drop - line_half, y_x1 - line_half, w3 + drop + line_half, y_low + line_half)
        canvas.box("GatPoly", w3 + drop - line_half, y_x1 - line_half, gates[4] + length, y_x1 + line_half)

        # y1: M3 gate under its own wire to a pad in the middle bay, then high over the slave to M8
        canvas.box("GatPoly", gates[1], y_mid - line_half, w3 + step_pad, y_mid + line_half)
        self.gate_pad(w3 + step_pad, y_mid, metal=False)
        self.end_cap(w3 + step_pad, y_mid, w3)
        self.gate_pad(w3 + y1_pad, y_high + lift, metal=False)
        self.end_cap(w3 + y1_pad, y_high + lift, w3)
        self.through(w3 + y1_pad, w5 + to_contact - step, gates[7] + length, y_high, y_through)

        # Q: M10 gate under its own wire to a pad, Metal1 from the wire to the M2 pad
        canvas.box("GatPoly", w5 - step_pad, y_mid - line_half, gates[6] + length, y_mid + line_half)
        self.gate_pad(w5 - step_pad, y_mid, metal=False)
        self.end_cap(w5 - step_pad, y_mid, w5)
        self.gate_pad(w3 + near, y_q, metal=False)
        self.end_cap(w3 + near, y_q, w5)

        # QB: Metal1 from its wire to the M9 pad, GatPoly under Q, up and across the master to M1
        self.gate_pad(w5 + near, y_low, metal=False)
        self.end_cap(w5 + near, y_low, w7)
        canvas.box("GatPoly", w3 + climb - line_half, y_low - line_half, w5 + near, y_low + line_half)
        canvas.box("GatPoly", w3 + climb - line_half, y_low - line_half, w3 + climb + line_half,
                   y_high + line_half)
        self.through(w3 + climb + line_half, w3 - to_contact + step, gates[0], y_high, y_through)

        # Q and QB pins, each holding a Via1 landing on a track
        low, high = w3 + near - contact // 2 + landing_long, w5 - landing_long
        tracks = canvas.tracks(low, high)
        if not tracks:
            raise LayoutError(f"{self.name}: no track between {low} and {high} nm for Q")
        x_q = min(tracks, key=lambda x: abs(2 * x - low - high))
        canvas.pin("Q", x_q - landing_long, y_q - landing_short, x_q + landing_long, y_q + landing_short)
        low, high = w5 + near - contact // 2 + landing_long, w7 + wire // 2 + landing_long
        tracks = canvas.tracks(low, high)
        if not tracks or tracks[0] + landing_long + space // 2 > width:
            raise LayoutError(f"{self.name}: no track between {low} and {high} nm for QB")
        x_qb = tracks[0]
        canvas.pin("QB", x_qb - landing_long, y_low - landing_short, x_qb + landing_long, y_low + landing_short)

        return canvas


def main(argv=None):
    return command(RazaviLayout, argv)


if __name__ == "__main__":
    sys.exit(main())
