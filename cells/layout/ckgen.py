import sys

import klayout.db as kdb

from cells.layout.canvas import CellLayout, LayoutError, command

# Columns from left to right, each a gate with the devices it drives:
#   cm      MN5   CKP (load)
#   c2  MP4 MN4   VSS above, VDD below (pass gate, split poly)
#   c1  MP2 MN2   ckb
#   c0  MP1 MN1   CK
#   c3  MP3 MN3   ckbuf
# Diffusion strips, with the nets of their terminals:
#   N  [VSS] cm [VSS]   [CKP] c2 [ckbuf] c1 [VSS]   [ckb] c0 [VSS] c3 [CKN]
#   P                   [CKP] c2 [ckbuf] c1 [VDD]   [ckb] c0 [VDD] c3 [CKN]
# The two halves of c2 turn left under the CKP wire to their rail straps beside
# MN5. ckb joins its two drains through the c1 poly, so that ckbuf can cross the
# band on Metal1 between the two ckb pads on its way to c3.


class CkgenLayout(CellLayout):
    DEVICES = {"MN1", "MP1", "MN2", "MP2", "MN3", "MP3", "MN4", "MP4", "MN5"}
    FAMILY = "the clock generator"

    def reach(self, layer, left, right, low, high):
        """Bounding box of the shapes on layer inside the window, or None."""
        canvas = self.canvas
        window = kdb.Region(kdb.Box(left, low, right, high))
        found = kdb.Region(canvas.cell.shapes(canvas.layer[layer])) & window
        return None if found.is_empty() else found.bbox()

    def clear_above(self, layer, left, right, floor, gap):
        """Lowest height above the shapes on layer between left and right, with gap."""
        box = self.reach(layer, left - gap, right + gap, 0, self.n_limit + gap)
        return floor if box is None else max(floor, box.top + gap)

    def clear_below(self, layer, left, right, ceiling, gap):
        """Highest height below the shapes on layer between left and right, with gap."""
        box = self.reach(layer, left - gap, right + gap, self.p_limit - gap, self.canvas.height)
        return ceiling if box is None else min(ceiling, box.bottom - gap)

    def build(self):
        canvas, rule, length = self.canvas, self.rule, self.length

        # derived spacings
        contact, to_contact, diffusion_end, pad = self.spacings()
        endcap = rule["Gat_c"]
        poly = rule["Gat_a"]
        poly_space = rule["Gat_b"]
        poly_active = rule["Gat_d"]
        wire = rule["M1_a"]
        space = rule["M1_b"]
        metal_end = rule["M1_c1"]
        level = wire + space
        clear = wire // 2 + space + contact // 2
        clear_end = clear + metal_end
        landing = rule["V1_a"] // 2 + rule["V1_c"]
        landing_long = rule["V1_a"] // 2 + rule["V1_c1"]
        min_area = rule["M1_d"] * 1000
        margin = rule["Act_b"] // 2 + 15
        grid = round(canvas.template.grid / canvas.template.dbu)
        pitch = length + 2 * to_contact
        gap = 2 * diffusion_end + rule["Act_b"]

        def snap(value):
            return -(-value // grid) * grid

        def half_height(width):
            return max(landing_long, snap(-(-min_area // (2 * width))))

        # place the CKP contacts so that the load fits at the left and the CKP pin holds a track
        x_c = gap + pitch + max(diffusion_end, pad // 2) + margin
        for _ in range(canvas.pitch // grid):
            tracks = canvas.tracks(x_c - wire // 2 + landing, x_c + pitch - wire // 2 - space - landing)
            if tracks:
                break
            x_c += grid
        else:
            raise LayoutError(f"{self.name}: no track for CKP beside its wire")
        ckp_track = tracks[0]

        # columns
        c2 = x_c + to_contact
        x_b = c2 + length + to_contact
        c1 = x_b + to_contact
        x_rail = c1 + length + to_contact
        x_ckb = x_rail + gap
        c0 = x_ckb + to_contact
        ck_pad_x = max(c0 + length // 2, x_ckb + clear)
        c3_offset = min(length // 2, length + to_contact - clear_end)
        c3 = max(c0 + pitch, ck_pad_x + pad + poly_space - c3_offset)
        c3_pad_x = c3 + c3_offset
        x_vss = (c0 + length + c3) // 2 // grid * grid
        x_n = c3 + length + to_contact

        # load and rail ties left of the CKP wire
        x_m2 = x_c - gap
        cm = x_m2 - to_contact - length
        x_m1 = cm - to_contact
        load_pad_x = max(cm + length // 2, x_m1 + clear_end)
        vdd_tie_x = x_c - clear
        vss_tie_x = x_m1

        width = -(-(x_n + diffusion_end + margin) // canvas.site) * canvas.site
        canvas.frame(width)

        # diffusion strips
        strip = self.strip
        load = strip("N", [(x_m1, True), (x_m2, True)], [(cm, "MN5")])
        n_pass = strip("N", [(x_c, True), (x_b, True), (x_rail, True)], [(c2, "MN4"), (c1, "MN2")])
        n_out = strip("N", [(x_ckb, True), (x_vss, True), (x_n, True)], [(c0, "MN1"), (c3, "MN3")])
        p_pass = strip("P", [(x_c, True), (x_b, True), (x_rail, True)], [(c2, "MP4"), (c1, "MP2")])
        p_out = strip("P", [(x_ckb, True), (x_vss, True), (x_n, True)], [(c0, "MP1"), (c3, "MP3")])

        # rails
        for found, terminals in ((load, (0, 1)), (n_pass, (2,)), (n_out, (1,))):
            for terminal in terminals:
                x, low, high = found["contacts"][terminal]
                canvas.box("Metal1", x - wire // 2, 0, x + wire // 2, high)
        for found, terminal in ((p_pass, 2), (p_out, 1)):
            x, low, high = found["contacts"][terminal]
            canvas.box("Metal1", x - wire // 2, low, x + wire // 2, canvas.height)

        # pin tracks
        ck_pad_left = ck_pad_x - contact // 2
        ck_pad_right = ck_pad_x + contact // 2
        tracks = canvas.tracks(max(ck_pad_left, x_ckb + wire // 2 + space) + landing,
                               x_n - wire // 2 - space - landing)
        if not tracks:
            raise LayoutError(f"{self.name}: no track for CK between the ckb and CKN wires")
        ck_track = tracks[0]
        ck_left, ck_right = min(ck_pad_left, ck_track - landing), max(ck_pad_right, ck_track + landing)
        ck_half = half_height(ck_right - ck_left)
        tracks = canvas.tracks(x_ckb + wire // 2 + space + landing, x_n + wire // 2 - landing)
        if not tracks:
            raise LayoutError(f"{self.name}: no track for CKN")
        ckn_track = tracks[-1]
        ckp_left, ckp_right = x_c - wire // 2, max(x_c + wire // 2, ckp_track + landing)
        ckp_half = half_height(ckp_right - ckp_left)

        # band levels: load pad and the two rail ties left of the CKP wire
        load_y = max(load["top"] + poly_active + pad // 2,
                     self.clear_above("Metal1", load_pad_x - contact // 2 - metal_end, x_c, 0, space) + wire // 2)
        vdd_tie_y = load_y + max(level, pad + poly_space)
        vss_tie_y = vdd_tie_y + pad // 2 + poly_space + poly // 2
        if vss_tie_y + pad // 2 > self.clear_below("Activ", vss_tie_x - pad // 2, c2 + length, canvas.height,
                                                   poly_active):
            raise LayoutError(f"{self.name}: the band is too short for the pass gate ties")

        # band levels: ckb pads on c1 with ckbuf between, CK pin on c0
        c1_pad_x = max(c1 + length // 2, x_b + clear_end)
        low_edge = c1_pad_x - contact // 2
        ckb_low = max(self.clear_above("Activ", c1_pad_x - pad // 2, c1_pad_x + pad // 2, 0, poly_active) + pad // 2,
                      self.clear_above("Metal1", low_edge, x_ckb - wire // 2 - space, 0, space) + wire // 2)
        ckb_high = min(
            self.clear_below("Activ", c1_pad_x - pad // 2, c1_pad_x + pad // 2, canvas.height, poly_active)
            - pad // 2,
            self.clear_below("Metal1", low_edge, x_ckb - wire // 2 - space, canvas.height, space) - wire // 2)
        ck_y = max(self.clear_above("Activ", ck_pad_x - pad // 2, ck_pad_x + pad // 2, 0, poly_active) + pad // 2,
                   self.clear_above("Metal1", ck_left, ck_right, 0, space) + ck_half)
        ckbuf_end = c3_pad_x + contact // 2 + metal_end
        ckbuf_y = max(ckb_low + level, ck_y + ck_half + space + wire // 2,
                      self.clear_above("Activ", c3_pad_x - pad // 2, c3_pad_x + pad // 2, 0, poly_active) + pad // 2,
                      self.clear_above("Metal1", x_b + wire // 2 + space, ckbuf_end, 0, space) + wire // 2)
        ckbuf_top = min(ckb_high - level,
                        self.clear_below("Activ", c3_pad_x - pad // 2, c3_pad_x + pad // 2, canvas.height,
                                         poly_active) - pad // 2,
                        self.clear_below("Metal1", x_b + wire // 2 + space, ckbuf_end, canvas.height, space)
                        - wire // 2)
        if ckbuf_y > ckbuf_top:
            raise LayoutError(f"{self.name}: the band is too short for ckb, ckbuf and CK at c1")
        ckn_low = ckbuf_y + wire // 2 + space
        ckn_high = ckn_low + 2 * landing_long
        ckn_left = ckn_track - landing
        if ckn_high > self.clear_below("Metal1", ckn_left, x_n - wire // 2 - space, canvas.height, space):
            raise LayoutError(f"{self.name}: the CKN pin comes too near the PMOS row")

        # gates
        poly_low = self.n_bottom - endcap
        poly_high = self.p_top + endcap
        for x in (c0, c1, c3):
            canvas.box("GatPoly", x, poly_low, x + length, poly_high)
        canvas.box("GatPoly", cm, poly_low, cm + length, load_y)
        canvas.box("GatPoly", c2, poly_low, c2 + length, vdd_tie_y + poly // 2)
        canvas.box("GatPoly", vdd_tie_x, vdd_tie_y - poly // 2, c2 + length, vdd_tie_y + poly // 2)
        canvas.box("GatPoly", c2, vss_tie_y - poly // 2, c2 + length, poly_high)
        canvas.box("GatPoly", vss_tie_x, vss_tie_y - poly // 2, c2 + length, vss_tie_y + poly // 2)

        # pass gate ties: MN4 up to VDD, MP4 down to MN5's outer source
        self.gate_pad(vdd_tie_x, vdd_tie_y)
        canvas.box("Metal1", vdd_tie_x - wire // 2, vdd_tie_y - contact // 2 - metal_end, vdd_tie_x + wire // 2,
                   canvas.height)
        self.gate_pad(vss_tie_x, vss_tie_y)
        x, low, high = load["contacts"][0]
        canvas.box("Metal1", x - wire // 2, low, x + wire // 2, vss_tie_y + contact // 2 + metal_end)

        # CKP: both drains, the MN5 gate and the pin
        x, low, high = n_pass["contacts"][0]
        top = p_pass["contacts"][0][2]
        canvas.box("Metal1", x - wire // 2, low, x + wire // 2, top)
        self.gate_pad(load_pad_x, load_y)
        canvas.box("Metal1", load_pad_x - contact // 2 - metal_end, load_y - wire // 2, x_c + wire // 2,
                   load_y + wire // 2)
        canvas.pin("CKP", ckp_left, load_y - ckp_half, ckp_right, load_y + ckp_half)

        # ckbuf: both drains across the band to the c3 pad
        x, low, high = n_pass["contacts"][1]
        top = p_pass["contacts"][1][2]
        canvas.box("Metal1", x - wire // 2, low, x + wire // 2, top)
        canvas.box("Metal1", x - wire // 2, ckbuf_y - wire // 2, ckbuf_end, ckbuf_y + wire // 2)
        self.gate_pad(c3_pad_x, ckbuf_y)

        # ckb: each drain to its own pad on c1
        self.gate_pad(c1_pad_x, ckb_low)
        self.gate_pad(c1_pad_x, ckb_high)
        x, low, high = n_out["contacts"][0]
        canvas.box("Metal1", x - wire // 2, low, x + wire // 2, ckb_low + wire // 2)
        canvas.box("Metal1", low_edge - metal_end, ckb_low - wire // 2, x + wire // 2, ckb_low + wire // 2)
        x, low, high = p_out["contacts"][0]
        canvas.box("Metal1", x - wire // 2, ckb_high - wire // 2, x + wire // 2, high)
        canvas.box("Metal1", low_edge - metal_end, ckb_high - wire // 2, x + wire // 2, ckb_high + wire // 2)

        # CK pin on the c0 pad
        self.gate_pad(ck_pad_x, ck_y)
        canvas.pin("CK", ck_left, ck_y - ck_half, ck_right, ck_y + ck_half)

        # CKN: both drains, with the pin reaching back to its track
        x, low, high = n_out["contacts"][2]
        top = p_out["contacts"][2][2]
        canvas.box("Metal1", x - wire // 2, low, x + wire // 2, top)
        canvas.pin("CKN", ckn_left, ckn_low, x + wire // 2, ckn_high)

        return canvas


def main(argv=None):
    return command(CkgenLayout, argv)


if __name__ == "__main__":
    sys.exit(main())
