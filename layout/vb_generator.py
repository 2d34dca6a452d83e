"""VB generator layout"""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from th_core import Drawing, pcell, snap, write_gds  # noqa: E402

STUB = 0.3            # M2 stubs and M3 tracks
TRACK_PITCH = 0.6
# M2's gate (loop_in) runs beside loop_out, and vref sits below the nets that follow vdd
TRACK_ORDER = ["nb", "pc", "wc", "ibias", "x", "trip", "vb", "en_b", "en", "vb_en",
               "vref", "pb", "w", "loop_out", "loop_in"]

# Decoupling: four plates of 100 um by 50 um, since the kit allows at most 5625 um2 in one MIM
DECOUPLING = (100.0, 50.0)
DECOUPLING_AT = [(0.0, 0.0), (101.8, 0.0), (0.0, 51.8), (101.8, 51.8)]
DECOUPLING_TOP = 101.8

# Rows: NMOS actives end at NMOS_TOP below the channel, PMOS actives start at PMOS_BOTTOM above it
BASE = DECOUPLING_TOP + 1.5
VSS_RAIL = (BASE, BASE + 1.0)
NMOS_TOP = BASE + 7.0
FIRST_TRACK = BASE + 8.2
PMOS_BOTTOM = BASE + 17.8
VDD_RAIL = (BASE + 28.5, BASE + 29.5)
TRACK_Y = {net: snap(FIRST_TRACK + TRACK_PITCH * index) for index, net in enumerate(TRACK_ORDER)}

# Lag and bias capacitors: lower left corners of the MIM
LAG = 68.0
# The lag capacitor's bottom plate (w) must follow vdd. A vdd shield on Metal4 lies under it and
# reaches past it on the left, right and lower sides, where the top plate's fringe would reach vss,
# and a vdd strip on Metal5 lies between it and the decoupling plates, 0.6 um from each.
LAG_AT = (96.0, BASE + 1.9)
SHIELD_MARGIN = 5.0
SHIELD_METAL4 = 40.0
SHIELD_STRIP = 28.0
BIAS_CAP = 26.0
BIAS_CAP_Y = BASE + 31.0
BIAS_CAPS = {"nb": 0.0, "ibias": 27.9, "pb": 55.8}     # top plate net: x
BIAS_TAP_Y = BASE + 28.7

# An n-well reaches this far past each of its ties, so that the ties' buried layer lies inside the
# buried layer that the kit's deck derives from the well; less leaves NBL.a and NBL.b slivers.
TIE_MARGIN = 1.3

# nb mirror drains, one per strip, each strip serving two 1 um fingers
NB_ORDER = ["x", "pc", "x", "nb", "x", "wc", "x", "nb", "x", "pc", "x"]
# pb mirror drains (Mpd on pb, Mp on loop_out), two 5 um fingers a strip
PB_ORDER = ["pb", "loop_out", "loop_out", "pb"]
# shunt device M2 (vb) about its compensation diode Mw (w), two 10 um fingers a strip
SHUNT_ORDER = ["vb", "vb", "w", "vb", "vb"]


def interleaved(order, rail):
    """Strips for drains in order, each between two rail strips, with a dummy finger at each end"""
    strips = [rail, rail]
    for net in order:
        strips += [net, rail]
    return strips + [rail]


class Array:
    """One MOS PCell whose strips carry the nets given, gates joined on the channel side"""

    def __init__(self, name, kind, finger, length, strips, gates, rail=None, rail_y=None):
        self.name, self.kind = name, kind
        self.finger, self.length = finger, length
        self.strips = strips
        self.gates = [gates] * (len(strips) - 1) if isinstance(gates, str) else gates
        if len(self.gates) != len(strips) - 1:
            raise ValueError(f"{name}: {len(strips)} strips need {len(strips) - 1} gates")
        self.rail = rail
        self.rail_y = rail_y
        self.pitch = length + 0.38
        self.width = 0.3 + self.pitch * len(self.gates)
        self.facing = 1 if kind == "nmos" else -1
        self.x = 0.0

    @property
    def y(self):
        return NMOS_TOP - self.finger if self.facing > 0 else PMOS_BOTTOM

    def strip_x(self, index):
        return self.x + 0.15 + index * self.pitch

    def gate_x(self, index):
        return self.x + 0.34 + index * self.pitch + self.length / 2

    def channel_y(self, offset):
        """A height offset from the active's edge towards the channel"""
        return self.y + self.finger + offset if self.facing > 0 else self.y - offset

    def draw(self, draw, stubs):
        ng = len(self.gates)
        device = pcell(draw.layout, self.kind, w=f"{self.finger * ng:g}u", l=f"{self.length:g}u", ng=ng)
        draw.place(device, self.x, self.y)

        # take drains to the channel on Metal2
        rows = max(1, int((self.finger - 0.2 - 0.19) / 0.48) + 1)
        column = (rows - 1) * 0.48 + 0.19
        low = self.y + self.finger / 2 - column / 2
        far = low - 0.06 if self.facing > 0 else low + column + 0.06
        for index, net in enumerate(self.strips):
            x = self.strip_x(index)
            if net == self.rail:
                continue
            draw.box("M1", x - 0.105, low - 0.06, x + 0.105, low + column + 0.06)
            for row in range(rows):
                draw.box("V1", x - 0.095, low + row * 0.48, x + 0.095, low + row * 0.48 + 0.19)
            stubs.append((net, x, far))

        # join each group of gates and bring it to the channel
        start = 0
        while start < ng:
            end = start
            while end + 1 < ng and self.gates[end + 1] == self.gates[start]:
                end += 1
            self.gate_group(draw, stubs, start, end)
            start = end + 1

        # drop rail strips to the rail
        if self.rail is not None:
            rail = self.rail_y or (VSS_RAIL[1] if self.facing > 0 else VDD_RAIL[0])
            edge = self.y if self.facing > 0 else self.y + self.finger
            for index, net in enumerate(self.strips):
                if net == self.rail:
                    x = self.strip_x(index)
                    draw.box("M1", x - 0.08, rail, x + 0.08, edge)

    def gate_group(self, draw, stubs, start, end):
        net = self.gates[start]
        inner = range(start + 1, end + 1)
        outer = (start, end + 1)
        diodes = [index for index in inner if self.strips[index] == net]
        ends = (end + 1, start) if end + 1 == len(self.gates) else outer
        diodes = diodes or [index for index in ends if self.strips[index] == net][:1]
        rails = [index for index in inner if self.strips[index] == self.rail]
        rails += [index for index in outer if self.strips[index] == self.rail]
        rising = [self.strip_x(index) for index, strip in enumerate(self.strips) if strip != self.rail]
        clear = [self.gate_x(index) for index in range(start, end + 1)
                 if all(abs(self.gate_x(index) - x) >= STUB + 0.21 for x in rising)]
        if diodes:
            taps = [self.strip_x(index) for index in diodes]
        elif rails and rails[0] in inner:
            taps = [self.strip_x(rails[0])]
        elif clear:
            taps = clear[:1]
        elif rails:
            taps = [self.strip_x(rails[0])]
        else:
            taps = [self.strip_x(start) - 0.6]
        left = min([self.gate_x(start)] + taps)
        right = max([self.gate_x(end)] + taps)
        draw.box("GatPoly", left - 0.15, self.channel_y(0.12), right + 0.15, self.channel_y(0.48))
        for index in range(start, end + 1):
            middle = self.gate_x(index)
            draw.box("Cont", middle - 0.08, self.channel_y(0.25), middle + 0.08, self.channel_y(0.41))
        metal_left = min([self.gate_x(start) - 0.13] + [x - 0.16 for x in taps])
        metal_right = max([self.gate_x(end) + 0.13] + [x + 0.16 for x in taps])
        grow = max(0.0, 0.36 - (metal_right - metal_left)) / 2
        draw.box("M1", metal_left - grow, self.channel_y(0.20), metal_right + grow, self.channel_y(0.46))

        # A dummy's gate joins its own rail strip on Metal1, so LVS sees it shorted and drops it.
        for x in taps:
            if net == self.rail:
                draw.box("M1", x - 0.08, self.channel_y(0.0), x + 0.08, self.channel_y(0.3))
            else:
                draw.box("V1", x - 0.095, self.channel_y(0.235), x + 0.095, self.channel_y(0.425))
                if not diodes:
                    stubs.append((net, x, self.channel_y(0.18)))


def dummies(order, gate, rail):
    """Gates for interleaved(order, rail): the end fingers are dummies tied to the rail"""
    return [rail] + [gate] * (2 * len(order)) + [rail]


def box_around(draw, layer, box, hole):
    """Draw a box less the part that a hole covers"""
    x1, y1, x2, y2 = box
    hx1, hy1, hx2, hy2 = max(hole[0], x1), max(hole[1], y1), min(hole[2], x2), min(hole[3], y2)
    if hx1 >= hx2 or hy1 >= hy2:
        draw.box(layer, *box)
        return
    pieces = [(x1, y1, x2, hy1), (x1, hy2, x2, y2), (x1, hy1, hx1, hy2), (hx2, hy1, x2, hy2)]
    for piece in pieces:
        if piece[2] - piece[0] > 1e-6 and piece[3] - piece[1] > 1e-6:
            draw.box(layer, *piece)


def place_row(devices, x, gap=1.0):
    for device in devices:
        if isinstance(device, float):
            x += device
            continue
        device.x = x
        x += device.width + gap
    return x


def check_stubs(stubs):
    spans = []
    for net, x, start in stubs:
        y = TRACK_Y[net]
        spans.append((net, x, min(start, y - STUB / 2), max(start, y + STUB / 2)))
    for index, (net, x, low, high) in enumerate(spans):
        for other, x2, low2, high2 in spans[index + 1:]:
            near = abs(x - x2) < STUB + 0.21 - 1e-6 and (net != other or abs(x - x2) > 1e-6)
            if near and low < high2 + 0.21 and low2 < high + 0.21:
                raise RuntimeError(f"the {net} stub at x = {x:.2f} runs into the {other} stub at x = {x2:.2f}")
    return spans


def tap_stack(draw, x, y):
    """Metal4 to TopMetal1 pad, 1.7 um square, for a MIM top plate"""
    draw.stack("M4", "TM1", x - 0.85, y - 0.85, x + 0.85, y + 0.85)


def vb_generator(layout):
    cell = layout.create_cell("vb_generator")
    draw = Drawing(layout, cell)

    # list the NMOS row
    nmos = [
        Array("XMi1n", "nmos", 1.0, 0.13, ["vss", "en_b"], "vb_en", "vss"),
        Array("XMi2n", "nmos", 0.5, 0.13, ["vss", "en"], "en_b", "vss"),
        Array("XMd1_XMd2", "nmos", 1.0, 0.13, ["ibias", "vss", "nb"], "en_b", "vss"),
        Array("XMns", "nmos", 1.6, 2.0, ["vss", "trip"], "nb", "vss"),
        Array("nb_mirror", "nmos", 1.0, 2.0, interleaved(NB_ORDER, "vss"), dummies(NB_ORDER, "nb", "vss"), "vss"),
        0.6,
        Array("XMbt", "nmos", 4.0, 1.0, ["nb", "ibias"], "ibias"),
        0.6,
        Array("XMnpc", "nmos", 4.0, 1.0, ["pc", "pb"], "ibias"),
        0.6,
        Array("XMnwc", "nmos", 2.0, 1.0, ["wc", "w"], "ibias"),
        0.6,
        Array("XMc", "nmos", 4.0, 1.0, ["x", "loop_out"], "ibias"),
        Array("XMcl", "nmos", 5.0, 0.13, ["vss", "vb", "vss"], "trip", "vss"),
    ]
    place_row(nmos, 1.5)

    # list the PMOS row, vdd well then vb well
    logic = [
        Array("XMi1p", "pmos", 0.5, 1.0, ["vdd", "en_b"], "vb_en", "vdd"),
        Array("XMi2p", "pmos", 1.0, 0.13, ["vdd", "en"], "en_b", "vdd"),
        Array("XMoff", "pmos", 1.0, 0.13, ["vdd", "loop_out"], "en", "vdd"),
    ]
    pb_mirror = Array("pb_mirror", "pmos", 5.0, 2.0, interleaved(PB_ORDER, "vdd"), dummies(PB_ORDER, "pb", "vdd"), "vdd")
    shunt_gates = ["vdd"] + ["loop_in"] * 4 + ["w"] * 2 + ["loop_in"] * 4 + ["vdd"]
    shunt = Array("shunt", "pmos", 10.0, 0.5, interleaved(SHUNT_ORDER, "vdd"), shunt_gates, "vdd")
    vdd_devices = logic + [pb_mirror, shunt]
    vdd_end = place_row(vdd_devices, 12.0)
    vb_rail = PMOS_BOTTOM + 5.5
    sense = Array("XM1", "pmos", 5.0, 1.0, ["vb", "vb", "x", "vb", "vb"], ["vb", "vref", "vref", "vb"], "vb", vb_rail)
    clamp_sense = Array("XM1s", "pmos", 1.0, 1.0, ["vb", "trip"], "vref", "vb", vb_rail)
    vb_devices = [sense, 0.6, clamp_sense]
    place_row(vb_devices, vdd_end + 6.2)
    pmos = vdd_devices + [sense, clamp_sense]

    # draw every device
    stubs = []
    for device in nmos + pmos:
        if not isinstance(device, float):
            device.draw(draw, stubs)
    devices = [device for device in nmos if not isinstance(device, float)]
    band_right = max(device.x + device.width for device in devices) + 1.0

    # rails and their ties
    draw.box("M1", -3.0, VSS_RAIL[0], band_right, VSS_RAIL[1])
    ptap = pcell(layout, "ptap1", w="1u", l="1u")
    for x in (-2.5, 16.0, 35.0, 54.0, 73.0, band_right - 1.5):
        draw.place(ptap, x, VSS_RAIL[0])
    vdd_left = 12.0 - 2.0
    vdd_right = BIAS_CAPS["pb"] + 5.0
    draw.box("M1", vdd_left, VDD_RAIL[0], vdd_right, VDD_RAIL[1])
    ntap = pcell(layout, "ntap1", w="1u", l="1u")
    vdd_ties = [vdd_left + 0.5, pb_mirror.x + pb_mirror.width / 2 - 0.5, shunt.x + shunt.width - 1.0]
    for x in vdd_ties:
        draw.place(ntap, x, VDD_RAIL[0])

    # wells
    draw.box("NWell", vdd_ties[0] - TIE_MARGIN, PMOS_BOTTOM - 0.31, vdd_ties[-1] + 1.0 + TIE_MARGIN,
             VDD_RAIL[1] + TIE_MARGIN)

    # tie the vb well to the rail over M1 and M1s
    vb_right = clamp_sense.x + clamp_sense.width
    draw.box("M1", sense.x, vb_rail, vb_right, vb_rail + 0.5)
    vb_tie = (vb_right + 0.5, vb_rail - 0.2)
    draw.place(ntap, *vb_tie)
    draw.box("M1", vb_right - 0.2, vb_rail, vb_tie[0] + 0.5, vb_rail + 0.5)
    draw.box("NWell", sense.x - 0.31, PMOS_BOTTOM - 0.31, vb_tie[0] + 1.0 + TIE_MARGIN, vb_tie[1] + 1.0 + TIE_MARGIN)

    # take vb from its rail to the channel between M1 and M1s
    x = sense.x + sense.width + 0.5
    draw.box("V1", x - 0.095, vb_rail + 0.155, x + 0.095, vb_rail + 0.345)
    stubs.append(("vb", x, vb_rail + 0.4))

    # decoupling capacitors, bottom plates on vss
    decoupling = pcell(layout, "cmim", w=f"{DECOUPLING[0]:g}u", l=f"{DECOUPLING[1]:g}u")
    for x, y in DECOUPLING_AT:
        draw.place(decoupling, x, y)
    second = DECOUPLING_AT[1][0]
    upper = DECOUPLING_AT[2][1]
    for y in (0.0, upper):
        draw.box("M5", DECOUPLING[0] - 0.5, y + 10.0, second + 0.5, y + DECOUPLING[1] - 10.0)
        draw.box("TM1", DECOUPLING[0] - 1.0, y + 15.0, second + 1.0, y + DECOUPLING[1] - 15.0)
    for x in (0.0, second):
        draw.box("M5", x + 10.0, DECOUPLING[1] - 0.5, x + DECOUPLING[0] - 10.0, upper + 0.5)
        draw.box("TM1", x + 15.0, DECOUPLING[1] - 1.0, x + DECOUPLING[0] - 15.0, upper + 1.0)
    for x in (4.0, 27.0, 47.0, 66.0):
        draw.stack("M1", "M5", x, VSS_RAIL[0], x + 2.0, VSS_RAIL[1])
        draw.box("M5", x, DECOUPLING_TOP - 0.5, x + 2.0, VSS_RAIL[1])

    # lag capacitor, bottom plate on w
    lag = pcell(layout, "cmim", w=f"{LAG:g}u", l=f"{LAG:g}u")
    draw.place(lag, *LAG_AT)

    # bias capacitors above the PMOS row
    bias_cap = pcell(layout, "cmim", w=f"{BIAS_CAP:g}u", l=f"{BIAS_CAP:g}u")
    for x in BIAS_CAPS.values():
        draw.place(bias_cap, x, BIAS_CAP_Y)
    vss_column = (-3.0, -0.3)
    draw.stack("M1", "M5", vss_column[0], VSS_RAIL[0], vss_column[1], VSS_RAIL[1])
    draw.box("M5", vss_column[0], DECOUPLING_TOP - 0.5, vss_column[1], BIAS_CAP_Y + BIAS_CAP / 2)
    draw.box("M5", BIAS_CAPS["nb"] + BIAS_CAP, BIAS_CAP_Y + 10.0, BIAS_CAPS["ibias"], BIAS_CAP_Y + 16.0)
    pb_plate = BIAS_CAPS["pb"]
    draw.stack("M1", "M5", pb_plate + 2.2, VDD_RAIL[0], pb_plate + 4.2, VDD_RAIL[1])
    draw.box("M5", pb_plate + 2.2, VDD_RAIL[0], pb_plate + 4.2, BIAS_CAP_Y + 1.0)

    # tracks: where each net's track must reach beyond its stubs
    reach = {net: [] for net in TRACK_ORDER}
    ports = ["vref", "ibias", "vb_en", "loop_out", "loop_in", "vb"]
    for net in ports:
        reach[net].append(-1.0)
    taps = {}
    for net, x in BIAS_CAPS.items():
        taps[net] = (x + BIAS_CAP / 2, BIAS_TAP_Y)
    taps["vb"] = (band_right - 2.0, TRACK_Y["vb"])
    taps["loop_out"] = (LAG_AT[0] - 3.0, TRACK_Y["loop_out"])
    for net, (x, _) in taps.items():
        reach[net].append(x)
    reach["w"].append(LAG_AT[0] + 4.0)

    # join each stub to its track
    spans = check_stubs(stubs)
    for net, x, low, high in spans:
        draw.box("M2", x - STUB / 2, low, x + STUB / 2, high)
        y = TRACK_Y[net]
        draw.box("V2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        reach[net].append(x)
    for net, xs in reach.items():
        y = TRACK_Y[net]
        draw.box("M3", min(xs) - STUB / 2, y - STUB / 2, max(xs) + STUB / 2, y + STUB / 2)

    # top plate taps
    for net in BIAS_CAPS:
        x, y = taps[net]
        track = TRACK_Y[net]
        draw.box("V3", x - 0.095, track - 0.095, x + 0.095, track + 0.095)
        draw.box("M4", x - 0.15, track - 0.15, x + 0.15, y)
        tap_stack(draw, x, y)
        draw.box("TM1", x - 0.85, y, x + 0.85, BIAS_CAP_Y + 2.0)
    x, y = taps["vb"]
    draw.box("V3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    tap_stack(draw, x, y)
    draw.box("TM1", x - 1.0, DECOUPLING_TOP - 1.0, x + 1.0, y + 0.85)
    x, y = taps["loop_out"]
    draw.box("V3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    tap_stack(draw, x, y)
    draw.box("TM1", x, y - 0.85, LAG_AT[0] + 2.0, y + 0.85)

    # lag capacitor's bottom plate from the w track
    y = TRACK_Y["w"]
    draw.box("M4", LAG_AT[0] + 0.5, y - 0.15, LAG_AT[0] + 4.0, y + 0.15)
    for k in range(7):
        x = LAG_AT[0] + 0.6 + 0.48 * k
        draw.box("V3", x, y - 0.095, x + 0.19, y + 0.095)
        draw.box("V4", x, y - 0.095, x + 0.19, y + 0.095)

    # shield the bottom plate with vdd, notched around the w feed and the loop_out tap
    # Metal4 under the lower part and Metal2 under the rest set w's capacitance to vdd, which
    # rejects ripple but costs phase margin: all of it on Metal4 (337 fF) left 56.9 degrees at ff_hot.
    plate = 0.6 + SHIELD_MARGIN
    left, bottom = LAG_AT[0] - plate, LAG_AT[1] - plate
    right, top = LAG_AT[0] + LAG + plate, LAG_AT[1] + LAG + 0.6
    split = LAG_AT[1] + SHIELD_METAL4
    notch = (left, min(TRACK_Y["loop_out"] - 0.85, TRACK_Y["w"] - 0.15) - 0.6,
             LAG_AT[0] + 4.0 + 0.6, max(TRACK_Y["loop_out"] + 0.85, TRACK_Y["w"] + 0.15) + 0.6)
    draw.box("M4", left, bottom, right, LAG_AT[1])

    # The kit wants a slit in metal wider than 30 um (Slt.c), so the shield rises from its lower
    # edge as strips 0.6 um apart, the least space between wide metal (Mn.f).
    strips = math.ceil((right - left) / SHIELD_STRIP)
    pitch = (right - left + 0.6) / strips
    for index in range(strips):
        x = left + index * pitch
        box_around(draw, "M4", (x, LAG_AT[1], x + pitch - 0.6, split), notch)
        draw.box("M2", x, split - 2.0, x + pitch - 0.6, top)
        draw.stack("M2", "M4", x, split - 2.0, x + pitch - 0.6, split)

    # guard the bottom plate from the decoupling plates on Metal5
    draw.stack("M4", "M5", left, DECOUPLING_TOP + 1.2, right, LAG_AT[1] - 1.2)

    # join the shield to the vdd rail
    draw.box("M1", vdd_right, VDD_RAIL[0], left + 2.0, VDD_RAIL[1])
    draw.stack("M1", "M4", left, VDD_RAIL[0], left + 2.0, VDD_RAIL[1])

    # label the ports
    for net in ports:
        draw.label("M3", net, -0.5, TRACK_Y[net])
    draw.label("M1", "vss", -2.0, sum(VSS_RAIL) / 2)
    draw.label("M1", "vdd", vdd_left + 0.5, sum(VDD_RAIL) / 2)
    return cell


def main():
    write_gds("vb_generator", vb_generator)


if __name__ == "__main__":
    main()
