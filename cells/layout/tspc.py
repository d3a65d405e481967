import sys

from cells.layout.canvas import CellLayout, LayoutError, command, nm

# Columns from left to right, each a gate with the devices it drives:
#   c0  MP1 MN1   D (tspc_div2_1: n3)
#   c1  MP2 MN3   CLK
#   c2      MN2   n1
#   c3  MP3 MN4   CLK
#   c4  MP4 MN5   n2
#   c5  MP5 MN6   n3 (output inverter)
# Diffusion strips, with the nets of their terminals:
#   N  [n1] c0 [VSS] c1 [s2] c2 [n2]   [n3] c3 [s3] c4 [VSS]   [VSS] c5 [Q]
#   P  [VDD] c0 [s1] c1 [n1]           [n2] c3 [VDD] c4 [n3]   [VDD] c5 [Q]
# In the band between the rows, n3, n2 and n1 run on Metal1 at three levels and
# CLK joins c1 and c3 on GatPoly above the n1 pad on c2. The n1 and n2 drain
# wires close every Metal1 path from n3 to c0, so in tspc_div2_1 the feedback
# runs on the n3 level below a raised n1 and passes under the n2 drain wire on
# a GatPoly jumper.


class TspcLayout(CellLayout):
    DEVICES = {"MP1", "MP2", "MP3", "MP4", "MP5", "MN1", "MN2", "MN3", "MN4", "MN5", "MN6"}
    FAMILY = "the TSPC core"

    def __init__(self, cell, schematic, kit=None):
        super().__init__(cell, schematic, kit)
        self.feedback = "D" not in self.ports

    def build(self):
        canvas, rule, length = self.canvas, self.rule, self.length

        # derived spacings
        contact, to_contact, diffusion_end, pad = self.spacings()
        endcap = rule["Gat_c"]
        wire = rule["M1_a"]
        space = rule["M1_b"]
        metal_end = rule["M1_c1"]
        level = wire + space
        above = endcap + pad // 2
        landing = rule["V1_a"] // 2 + rule["V1_c"]
        landing_long = rule["V1_a"] // 2 + rule["V1_c1"]
        pin_half = landing_long + 35
        margin = rule["Act_b"] // 2 + 15

        # columns
        pitch = length + 2 * to_contact
        c = [0] * 6
        c[1] = pitch
        feedback_x = contact // 2 + metal_end + space + wire // 2 - to_contact
        if self.feedback:
            c[1] = max(pitch, feedback_x + pad // 2 + rule["Gat_b"])
        c[2] = c[1] + length + rule["Gat_b"]
        n1_pad_x = c[2] + pad // 2
        n1_end = n1_pad_x + contact // 2 + metal_end
        n2_n = n1_end + space + wire // 2
        jumper = []
        if self.feedback:
            jumper.append(c[2] + length + rule["Gat_b"] + pad // 2)
            n2_n = max(n2_n, jumper[0] + contact // 2 + metal_end + space + wire // 2)
            jumper.append(n2_n + wire // 2 + space + metal_end + contact // 2)
        clk_low = c[1] + length + to_contact + wire // 2 + space + pad // 2
        clk_gap = to_contact + wire // 2 + space + pad // 2
        c[3] = clk_low + canvas.pitch + clk_gap
        if self.feedback:
            c[3] = max(c[3], jumper[1] + pad // 2 + rule["Gat_b"],
                       n2_n + 2 * diffusion_end + rule["Act_b"] + to_contact)
        c[4] = c[3] + pitch
        n2_pad_x = c[4] + length - pad // 2
        n2_end = n2_pad_x + contact // 2 + metal_end
        n3_p = max(c[4] + length + to_contact, n2_end + space + wire // 2)
        c[5] = n3_p + diffusion_end + rule["Act_b"] + diffusion_end + to_contact
        q_x = c[5] + length + to_contact
        q_half = max(wire // 2, landing)
        n3_pad_x = min(c[5] + length // 2, q_x - q_half - space - metal_end - contact // 2)

        # place c0 so that Q is on a track and the D pin reaches one
        first = margin + diffusion_end + to_contact
        d_reach = length - pad // 2 + contact // 2 + metal_end
        if not self.feedback:
            first = max(first, canvas.tracks(margin + pin_half, 10**6)[0] + landing - d_reach)
        shift = first
        while (q_x + shift - canvas.offset) % canvas.pitch:
            shift += 5
        c = [x + shift for x in c]
        jumper = [x + shift for x in jumper]
        n1_pad_x, n2_n, clk_low, n2_pad_x, n3_p, n3_pad_x, q_x, feedback_x = (
            value + shift for value in (n1_pad_x, n2_n, clk_low, n2_pad_x, n3_p, n3_pad_x, q_x, feedback_x))
        n1_end += shift
        n2_end += shift
        right = q_x + diffusion_end + margin
        width = -(-right // canvas.site) * canvas.site
        canvas.frame(width)

        # diffusion strips
        n = self.strip
        s1 = n("N", [(c[0] - to_contact, True), (c[0] + length + to_contact, True), (None, False), (n2_n, True)],
               [(c[0], "MN1"), (c[1], "MN3"), (c[2], "MN2")])
        s2 = n("N", [(c[3] - to_contact, True), (None, False), (c[4] + length + to_contact, True)],
               [(c[3], "MN4"), (c[4], "MN5")])
        s3 = n("N", [(c[5] - to_contact, True), (q_x, True)], [(c[5], "MN6")])
        t1 = n("P", [(c[0] - to_contact, True), (None, False), (c[1] + length + to_contact, True)],
               [(c[0], "MP1"), (c[1], "MP2")])
        t2 = n("P", [(c[3] - to_contact, True), (c[3] + length + to_contact, True), (n3_p, True)],
               [(c[3], "MP3"), (c[4], "MP4")])
        t3 = n("P", [(c[5] - to_contact, True), (q_x, True)], [(c[5], "MP5")])

        # band levels
        y_n3 = max(s2["top"], s3["top"]) + above
        y_n1 = s1["top"] + above
        if self.feedback:
            y_feedback = y_n3 = max(y_n1, y_n3)
            y_n1 = y_feedback + pad + rule["Gat_b"]
        y_n2 = max(y_n3 + level, s2["top"] + above)
        y_clk = max(y_n2 + wire // 2 + space + pin_half, y_n1 + wire // 2 + space + pin_half,
                    y_n1 + pad + rule["Gat_b"])
        p_floor = min(t1["bottom"], t2["bottom"])
        if y_clk + pad // 2 + endcap > p_floor:
            raise LayoutError(f"{self.name}: the band is too short for the devices drawn")
        if y_clk + pin_half + space > t1["bottom"] + rule["Cnt_c"] - metal_end:
            raise LayoutError(f"{self.name}: the D pin comes too near the PMOS row")
        if y_n3 + pad // 2 + endcap > t3["bottom"] or y_n2 + pad // 2 + endcap > t2["bottom"]:
            raise LayoutError(f"{self.name}: a gate pad comes too near the PMOS row")

        # gates
        poly_low = self.n_bottom - endcap
        poly_high = self.p_top + endcap
        for index in (0, 1, 3, 4, 5):
            canvas.box("GatPoly", c[index], poly_low, c[index] + length, poly_high)
        canvas.box("GatPoly", c[2], poly_low, c[2] + length, y_n1)
        canvas.box("GatPoly", c[1], y_clk - 75, c[3] + length, y_clk + 75)

        # rails
        for strip, terminal in ((s1, 1), (s2, 2), (s3, 0)):
            x, low, high = strip["contacts"][terminal]
            canvas.box("Metal1", x - wire // 2, 0, x + wire // 2, high)
        for strip, terminal in ((t1, 0), (t2, 1), (t3, 0)):
            x, low, high = strip["contacts"][terminal]
            canvas.box("Metal1", x - wire // 2, low, x + wire // 2, canvas.height)

        # n1: P drain down to the c2 pad, across to the N drain
        self.gate_pad(n1_pad_x, y_n1)
        x, low, high = s1["contacts"][0]
        canvas.box("Metal1", x - wire // 2, low, x + wire // 2, y_n1 + wire // 2)
        x, low, high = t1["contacts"][2]
        canvas.box("Metal1", x - wire // 2, y_n1 - wire // 2, x + wire // 2, high)
        canvas.box("Metal1", c[0] - to_contact - wire // 2, y_n1 - wire // 2, n1_end, y_n1 + wire // 2)

        # n2: N drain and P drain to the c4 pad
        self.gate_pad(n2_pad_x, y_n2)
        x, low, high = s1["contacts"][3]
        canvas.box("Metal1", x - wire // 2, low, x + wire // 2, y_n2 + wire // 2)
        x, low, high = t2["contacts"][0]
        canvas.box("Metal1", x - wire // 2, y_n2 - wire // 2, x + wire // 2, high)
        canvas.box("Metal1", n2_n - wire // 2, y_n2 - wire // 2, n2_end, y_n2 + wire // 2)

        # n3: N drain and P drain to the c5 pad
        self.gate_pad(n3_pad_x, y_n3)
        x, low, high = s2["contacts"][0]
        canvas.box("Metal1", x - wire // 2, low, x + wire // 2, y_n3 + wire // 2)
        x, low, high = t2["contacts"][2]
        canvas.box("Metal1", x - wire // 2, y_n3 - wire // 2, x + wire // 2, high)
        canvas.box("Metal1", c[3] - to_contact - wire // 2, y_n3 - wire // 2, n3_pad_x + contact // 2 + metal_end,
                   y_n3 + wire // 2)

        # Q
        low = s3["contacts"][1][1]
        high = t3["contacts"][1][2]
        canvas.pin("Q", q_x - q_half, low, q_x + q_half, high)

        # CLK pin on the GatPoly bridge
        clk_high = c[3] - clk_gap
        tracks = canvas.tracks(clk_low, clk_high)
        if not tracks:
            raise LayoutError(f"{self.name}: no track between {clk_low} and {clk_high} nm for CLK")
        clk_x = tracks[0]
        self.gate_pad(clk_x, y_clk, metal=False)
        canvas.pin("CLK", clk_x - pad // 2, y_clk - pin_half, clk_x + pad // 2, y_clk + pin_half)

        # D pin, or the n3 feedback of the divider
        if self.feedback:
            self.gate_pad(feedback_x, y_feedback)
            canvas.box("Metal1", feedback_x - contact // 2 - metal_end, y_feedback - wire // 2,
                       jumper[0] + contact // 2 + metal_end, y_feedback + wire // 2)

            # jumper under the n2 drain wire
            for x in jumper:
                self.gate_pad(x, y_feedback)
            line = rule["Gat_a"] // 2
            canvas.box("GatPoly", jumper[0], y_feedback - line, jumper[1], y_feedback + line)
            x, low, high = s2["contacts"][0]
            canvas.box("Metal1", jumper[1] - contact // 2 - metal_end, y_feedback - wire // 2, x,
                       y_feedback + wire // 2)
        else:
            d_pad_x = c[0] + length - pad // 2
            d_end = c[0] + d_reach
            track = max(canvas.tracks(margin + pin_half, d_end - landing))
            self.gate_pad(d_pad_x, y_clk, metal=False)
            canvas.pin("D", track - pin_half, y_clk - pin_half, d_end, y_clk + pin_half)

        return canvas


def main(argv=None):
    return command(TspcLayout, argv)


if __name__ == "__main__":
    sys.exit(main())
