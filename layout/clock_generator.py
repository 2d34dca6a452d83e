"""Clock generator layout"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from th_core import Drawing, pcell, pya, snap, write_gds  # noqa: E402

WIRE = 0.3            # M2 stubs, M3 tracks and M4 columns
TRACK_PITCH = 0.6
CLEAR = 0.51          # least centre distance of two such wires on different nets
GAP = 0.4             # least space between the outlines of neighbouring gates
PSD = (14, 0)
TOP_VIA2 = (133, 0)
TOP_METAL2 = (134, 0)
TIE_MARGIN = 1.3      # n-well beyond each tie, so that the derived buried layer leaves no sliver


class Mos:
    """One MOS PCell of a gate: nets of its strips (None for an inner node), a gate net per
    finger, and the x of each gate group's contact, all in the gate's own frame"""

    def __init__(self, kind, w, ng, dx, strips, gates, taps, length=0.13):
        self.kind, self.w, self.ng, self.length = kind, w, ng, length
        self.dx = dx
        self.strips, self.gates, self.taps = strips, gates, taps
        finger = w / ng
        # A finger under 0.3 um is drawn as a dog bone, 0.3 um tall at its strips.
        self.narrow = finger < 0.3 - 1e-9
        self.finger = finger
        self.height = max(finger, 0.3)
        self.pitch = length + (0.44 if self.narrow else 0.38)
        self.width = 0.3 + self.pitch * ng
        if len(strips) != ng + 1 or len(gates) != ng or len(taps) != len(self.groups()):
            raise ValueError(f"{kind} {w}u/{ng}: strips, gates and taps disagree")

    def strip_x(self, index):
        return self.dx + 0.15 + index * self.pitch

    def gate_x(self, index):
        return self.strip_x(index) + self.pitch / 2

    def groups(self):
        groups, start = [], 0
        while start < self.ng:
            end = start
            while end + 1 < self.ng and self.gates[end + 1] == self.gates[start]:
                end += 1
            groups.append((start, end, self.gates[start]))
            start = end + 1
        return groups

    def bars(self):
        """Poly and Metal1 spans of each gate group, with its tap"""
        spans = []
        for (start, end, net), tap in zip(self.groups(), self.taps):
            poly = (min(self.gate_x(start), tap) - 0.15, max(self.gate_x(end), tap) + 0.15)
            left = min(self.gate_x(start) - 0.13, tap - 0.16)
            right = max(self.gate_x(end) + 0.13, tap + 0.16)
            grow = max(0.0, 0.36 - (right - left)) / 2
            spans.append((start, end, net, tap, poly, (left - grow, right + grow)))
        return spans

    def outline(self):
        xs = [self.dx, self.dx + self.width]
        for *_, tap, poly, metal in self.bars():
            xs += [poly[0], poly[1], metal[0], metal[1], tap - WIRE / 2, tap + WIRE / 2]
        return min(xs), max(xs)


class Gate:
    """One schematic instance: its PCells, drawn between the rails of a row"""

    def __init__(self, name, supply, devices):
        self.name, self.supply, self.devices = name, supply, devices
        self.x = 0.0
        outlines = [device.outline() for device in devices]
        self.left = min(low for low, _ in outlines)
        self.right = max(high for _, high in outlines)


# gates of the schematic
def inverter(name, a, y, wn=0.3, wp=0.6, ng=1, supply="vddclk", apart=False):
    """apart: the input's contacts 0.6 um left of the gate, away from the output stub"""
    def strips(rail):
        return [rail if index % 2 == 0 else y for index in range(ng + 1)]
    if apart:
        return Gate(name, supply, [Mos("nmos", wn, ng, 0.0, strips("vss"), [a] * ng, [-0.45]),
                                   Mos("pmos", wp, ng, 0.0, strips(supply), [a] * ng, [-0.45])])
    if wn / ng < 0.3:
        # The dog bone's strips lie 0.57 um apart, so the PMOS moves right to line up the drains.
        return Gate(name, supply, [Mos("nmos", wn, ng, 0.0, strips("vss"), [a] * ng, [0.21]),
                                   Mos("pmos", wp, ng, 0.06, strips(supply), [a] * ng, [0.21])])
    return Gate(name, supply, [Mos("nmos", wn, ng, 0.0, strips("vss"), [a] * ng, [0.15]),
                               Mos("pmos", wp, ng, 0.0, strips(supply), [a] * ng, [0.15])])


def nand2(name, a, b, y, supply="vddclk"):
    return Gate(name, supply, [Mos("nmos", 1.2, 2, 0.0, ["vss", None, y], [b, a], [0.15, 1.77]),
                               Mos("pmos", 1.2, 2, 0.0, [supply, y, supply], [b, a], [0.15, 1.77])])


def nand3(name, a, b, c, y):
    # The PMOS are split in two, so that each gate's contacts line up over both types.
    return Gate(name, "vddclk", [
        Mos("nmos", 2.7, 3, 0.0, [y, None, None, "vss"], [a, b, c], [-1.05, 0.915, 1.68]),
        Mos("pmos", 1.2, 2, -0.51, ["vddclk", y, "vddclk"], [a, b], [-1.05, 0.915]),
        Mos("pmos", 0.6, 1, 1.53, ["vddclk", y], [c], [1.68])])


def nor2(name, a, b, y):
    return Gate(name, "vddclk", [Mos("nmos", 0.6, 2, 0.0, ["vss", y, "vss"], [b, a], [0.15, 1.77]),
                                 Mos("pmos", 2.4, 2, 0.0, ["vddclk", None, y], [b, a], [0.15, 1.77])])


def pass_gate(name, d, s, on, on_b):
    return Gate(name, "vddclk", [Mos("nmos", 0.3, 1, 0.0, [d, s], [on], [-0.45]),
                                 Mos("pmos", 0.3, 1, 0.0, [d, s], [on_b], [1.26])])


def delay(name, a, y):
    """A delay tap's four inverters; the nets slow1 and slow2 carry its capacitors"""
    slow1, sharp1, slow2 = (f"{name}_{node}" for node in ("slow1", "sharp1", "slow2"))
    return [inverter(f"{name}.Xslow1", a, slow1, wn=0.15, wp=0.3),
            inverter(f"{name}.Xsharp1", slow1, sharp1),
            inverter(f"{name}.Xslow2", sharp1, slow2, wn=0.15, wp=0.3),
            inverter(f"{name}.Xsharp2", slow2, y, wn=0.6, wp=1.2)]


# timing row: ramp drivers over the resistor bank, clock and run buffers, the select flip-flop,
# then the delay taps over their capacitors
# name, input, output, capacitor side, and the width of its slot under the row
DELAYS = [("Xdelay2", "tap1", "tap2", 3.4, 4.4), ("Xdelay3", "tap2", "tap3", 3.4, 4.4),
          ("Xdelay4", "tap3", "tap4", 4.0, 5.2), ("Xdelay5", "tap4", "tap5", 3.4, 4.4),
          ("Xflop_delay1", "hold_ready", "flop_delay", 3.4, 4.4),
          ("Xflop_delay2", "flop_delay", "flop_clock", 3.4, 4.4)]
TIMING = [
    inverter("Xlate1", "tap0", "late_drive", wn=4.0, wp=8.0, ng=2),
    inverter("Xfall1", "clk", "fall_drive", wn=4.0, wp=8.0, ng=2),
    inverter("Xlate2", "late_ramp", "tap1", wn=0.6, wp=1.2),
    inverter("Xclk1", "clk", "clk_b"),
    inverter("Xclk2", "clk_b", "clk_buffered"),
    nand2("Xtrack1", "clk_buffered", "run_buffered", "track_b"),
    inverter("Xtrack2", "track_b", "tap0", wn=1.0, wp=2.0),
    inverter("Xrun1", "run", "run_b"),
    inverter("Xrun2", "run_b", "run_buffered", wn=0.6, wp=1.2),
    inverter("Xflop_clock", "flop_clock", "flop_clock_b"),
    pass_gate("Xmaster_in", "sel", "master", "flop_clock_b", "flop_clock"),
    nand2("Xmaster_gate", "master", "run_buffered", "master_x"),
    inverter("Xmaster_back", "master_x", "master_feedback"),
    pass_gate("Xmaster_hold", "master_feedback", "master", "flop_clock", "flop_clock_b"),
    pass_gate("Xslave_in", "master_x", "slave", "flop_clock", "flop_clock_b"),
    nor2("Xslave_gate", "slave", "run_b", "slave_x"),
    inverter("Xslave_back", "slave_x", "slave_feedback"),
    pass_gate("Xslave_hold", "slave_feedback", "slave", "flop_clock_b", "flop_clock"),
    inverter("Xsel", "slave_x", "sel"),
    inverter("Xselb", "sel", "selb"),
    nor2("Xp2_gate", "tap0", "tap4", "hold_ready"),
] + [gate for name, a, y, *_ in DELAYS for gate in delay(name, a, y)]

# p1e's stages on vloc, at the left end of the driver row
LOCAL = [
    nand2("Xp1e_gate", "clk", "tap5", "p1e_b", supply="vloc"),
    inverter("Xp1e1", "p1e_b", "p1e_1", wn=0.6, wp=1.2, supply="vloc"),
    inverter("Xp1e2", "p1e_1", "p1e_2", wn=2.0, wp=4.0, supply="vloc"),
    inverter("Xp1e3", "p1e_2", "p1e", wn=6.0, wp=12.0, ng=4, supply="vloc"),
]

# phase drivers on vddclk, with fall_tap's driver among its gates next to p1e's stages
DRIVERS = [
    nand3("Xp1_gate", "fall_tap", "tap5", "vddclk", "p1_b"),
    inverter("Xp1_1", "p1_b", "p1_1", wn=0.3, wp=0.6, apart=True),
    inverter("Xp1_2", "p1_1", "p1_2", wn=0.5, wp=1.0, apart=True),
    inverter("Xp1_3", "p1_2", "p1", wn=1.0, wp=2.0, apart=True),
    inverter("Xfall2", "fall_ramp", "fall_tap", wn=0.9, wp=1.8, apart=True),
    nand3("Xuse_a_gate", "fall_tap", "tap5", "sel", "use_a_b"),
    inverter("Xuse_a1", "use_a_b", "use_a_1", wn=0.5, wp=1.0, apart=True),
    inverter("Xuse_a2", "use_a_1", "use_a_2", wn=1.5, wp=3.0, apart=True),
    inverter("Xuse_a3", "use_a_2", "use_a", wn=5.0, wp=10.0, ng=4, apart=True),
    nand3("Xuse_b_gate", "fall_tap", "tap5", "selb", "use_b_b"),
    inverter("Xuse_b1", "use_b_b", "use_b_1", wn=0.5, wp=1.0, apart=True),
    inverter("Xuse_b2", "use_b_1", "use_b_2", wn=1.5, wp=3.0, apart=True),
    inverter("Xuse_b3", "use_b_2", "use_b", wn=5.0, wp=10.0, ng=4, apart=True),
    nand3("Xgnd_a_gate", "tap2", "tap4", "sel", "gnd_a_b"),
    inverter("Xgnd_a1", "gnd_a_b", "gnd_a_1", wn=1.0, wp=2.0),
    inverter("Xgnd_a2", "gnd_a_1", "gnd_a", wn=4.0, wp=8.0, ng=2),
    nor2("Xpd_gate", "tap2", "tap3", "pd_b"),
    inverter("Xpd1", "pd_b", "pd_1", wn=1.0, wp=2.0),
    inverter("Xpd2", "pd_1", "pd", wn=4.0, wp=8.0, ng=2),
    nand3("Xgnd_b_gate", "tap2", "tap4", "selb", "gnd_b_b"),
    inverter("Xgnd_b1", "gnd_b_b", "gnd_b_1", wn=1.0, wp=2.0),
    inverter("Xgnd_b2", "gnd_b_1", "gnd_b", wn=4.0, wp=8.0, ng=2),
    inverter("Xp2_1", "hold_ready", "p2_1", wn=0.5, wp=1.0),
    inverter("Xp2_2", "p2_1", "p2", wn=1.5, wp=3.0),
    inverter("Xp2b_1", "hold_ready", "p2b", wn=1.5, wp=3.0),
    nand2("Xrefb_a_hold", "refb_b", "selb", "refb_a_hold"),
    nand2("Xrefb_a_gate", "refb_a_hold", "run_buffered", "refb_a_b"),
    inverter("Xrefb_a1", "refb_a_b", "refb_a_1", wn=0.5, wp=1.0),
    inverter("Xrefb_a2", "refb_a_1", "refb_a_2", wn=1.5, wp=3.0),
    inverter("Xrefb_a3", "refb_a_2", "refb_a", wn=4.0, wp=8.0, ng=2),
    nand2("Xrefb_b_hold", "refb_a", "sel", "refb_b_hold"),
    nand2("Xrefb_b_gate", "refb_b_hold", "run_buffered", "refb_b_b"),
    inverter("Xrefb_b1", "refb_b_b", "refb_b_1", wn=0.5, wp=1.0),
    inverter("Xrefb_b2", "refb_b_1", "refb_b_2", wn=1.5, wp=3.0),
    inverter("Xrefb_b3", "refb_b_2", "refb_b", wn=4.0, wp=8.0, ng=2),
]


# Metal3 tracks of each row, bottom up, each listing its nets left to right
TIMING_TRACKS = [
    ["late_drive", "fall_drive", "clk_buffered", "flop_clock_b", "Xdelay2_slow1", "Xdelay2_slow2",
     "Xdelay3_slow1", "Xdelay3_slow2", "Xdelay4_slow1", "Xdelay4_slow2", "Xdelay5_slow1",
     "Xdelay5_slow2", "Xflop_delay1_slow1", "Xflop_delay1_slow2", "Xflop_delay2_slow1",
     "Xflop_delay2_slow2"],
    ["late_ramp", "clk_b", "track_b", "flop_clock"],
    ["tap0", "Xdelay2_sharp1", "tap2", "Xdelay3_sharp1", "tap3", "Xdelay4_sharp1", "Xdelay5_sharp1",
     "Xflop_delay1_sharp1", "flop_delay", "Xflop_delay2_sharp1"],
    ["tap1"],
    ["clk", "run_b", "slave_feedback", "selb"],
    ["run", "master_x", "slave_x", "tap4"],
    ["master", "slave", "hold_ready"],
    ["run_buffered", "master_feedback", "tap5"],
    ["sel"],
]
# fall_tap runs alone on the top track, since each femtofarad on it moves the fall of p1 and of
# the use phases about 25 ps later at ss_cold, where p1e's lead is closest to its 1 ns ceiling.
# refb_b runs on a track of its own above fall_tap's, back to Xrefb_a_hold, whose span
# crosses every refb_a net; fall_tap ends before the refresh drivers begin.
DRIVER_TRACKS = [
    ["tap5", "selb", "refb_a_1", "refb_b_1"],
    ["clk", "p1e_1", "p1_b", "p1_1", "fall_ramp", "use_a_b", "use_a_1", "use_a_2", "tap4", "hold_ready",
     "refb_a_b", "refb_a_2", "refb_b_b", "refb_b_2"],
    ["p1e_b", "p1e_2", "vddclk", "p1_2", "run_buffered"],
    ["sel"],
    ["use_b_b", "use_b_1", "use_b_2", "tap2", "gnd_b_b", "p2_1", "refb_a_hold", "refb_b_hold"],
    ["gnd_a_b", "tap3", "pd_1", "gnd_b_1"],
    ["p1e", "p1", "use_a", "use_b", "gnd_a_1", "pd_b", "pd", "gnd_b", "p2", "p2b", "refb_a"],
    ["fall_tap", "gnd_a"],
    ["refb_b"],
]

# Metal4 columns between the rows and up to the top edge, by net
COLUMNS = {
    "clk": 3.45, "p1e": 7.96, "run": 14.5, "run_buffered": 20.6, "p1": 21.2, "sel": 21.8,
    "tap5": 28.4, "use_a": 33.35, "selb": 36.8, "tap4": 38.0, "use_b": 43.3, "tap2": 44.3,
    "tap3": 49.9, "gnd_a": 51.2, "pd": 56.5, "hold_ready": 60.5, "gnd_b": 63.4, "p2": 66.34,
    "p2b": 67.56, "refb_a": 75.9, "refb_b": 84.75,
}
PORTS = ["clk", "run", "p1e", "p1", "use_a", "use_b", "gnd_a", "pd", "gnd_b", "p2", "p2b", "refb_a", "refb_b"]
TIE_PITCH = 14.0
TIMING_Y = 43.0


def place(gates, x, starts=None):
    """Place gates left to right, GAP apart, none left of its entry in starts"""
    starts = starts or {}
    for gate in gates:
        gate.x = snap(max(x, starts.get(gate.name, x)) - gate.left)
        x = gate.x + gate.right + GAP
    return x - GAP


LEFT = 2.0            # x of the rows' and the bank's left ends
WELL_SPACE = 2.0      # between the vloc well and the vddclk well
MIM_SPACE = 1.6       # between neighbouring capacitors, for 1.64 um between their top plates


def delay_starts(x):
    """Each delay tap starts over its own pair of capacitors"""
    starts = {}
    for name, *_, slot in DELAYS:
        starts[f"{name}.Xslow1"] = x
        x = snap(x + slot + MIM_SPACE)
    return starts


def place_rows():
    """Place both rows; return where the delay taps start and where the vloc well ends"""
    first = next(index for index, gate in enumerate(TIMING) if gate.name.startswith(DELAYS[0][0]))
    x = place(TIMING[:first], LEFT)
    delay_x = snap(x + GAP)
    place(TIMING[first:], delay_x, delay_starts(delay_x))
    local_end = place(LOCAL, LEFT)
    place(DRIVERS, local_end + 2 * 0.31 + WELL_SPACE)
    return delay_x, local_end


class Row:
    """Rails, NMOS, a channel of Metal3 tracks and PMOS, from y upwards"""

    def __init__(self, y, tracks):
        self.y = y
        self.tracks = tracks
        self.index = {}
        for index, nets in enumerate(tracks):
            for net in nets:
                if net in self.index:
                    raise ValueError(f"{net} has two tracks")
                self.index[net] = index
        self.vss_rail = (y, y + 1.0)
        self.nmos_top = y + 3.6
        self.pmos_bottom = self.nmos_top + 2.0 + TRACK_PITCH * (len(tracks) - 1)
        self.supply_rail = (self.pmos_bottom + 4.6, self.pmos_bottom + 5.6)
        self.top = self.supply_rail[1] + TIE_MARGIN

    def track_y(self, net):
        if net not in self.index:
            raise KeyError(f"{net} has no track in the row at y = {self.y:.2f}")
        return snap(self.nmos_top + 1.0 + TRACK_PITCH * self.index[net])


def draw_gate(draw, row, gate, stubs):
    for device in gate.devices:
        x = gate.x + device.dx
        if device.kind == "nmos":
            rail, y = "vss", row.nmos_top - device.height
            channel = lambda offset: row.nmos_top + offset  # noqa: E731
        else:
            rail, y = gate.supply, row.pmos_bottom
            channel = lambda offset: row.pmos_bottom - offset  # noqa: E731
        params = {"w": f"{device.w:g}u", "l": f"{device.length:g}u", "ng": device.ng}
        draw.place(pcell(draw.layout, device.kind, **params), snap(x), snap(y))

        # drains to Metal2, sources down to the rail
        rows = max(1, int((device.height - 0.2 - 0.19) / 0.48) + 1)
        column = (rows - 1) * 0.48 + 0.19
        low = y + device.height / 2 - column / 2
        for index, net in enumerate(device.strips):
            strip = gate.x + device.strip_x(index)
            if net is None:
                continue
            if net == rail:
                if device.kind == "nmos":
                    draw.box("M1", strip - 0.08, row.vss_rail[1], strip + 0.08, y + 0.1)
                else:
                    draw.box("M1", strip - 0.08, y + device.height - 0.1, strip + 0.08, row.supply_rail[0])
                continue
            # A short strip's pad grows away from the channel to the least Metal1 area.
            pad = (low - 0.06, low + column + 0.06)
            if device.kind == "nmos":
                pad = (min(pad[0], pad[1] - 0.5), pad[1])
            else:
                pad = (pad[0], max(pad[1], pad[0] + 0.5))
            draw.box("M1", strip - 0.105, pad[0], strip + 0.105, pad[1])
            for step in range(rows):
                draw.box("V1", strip - 0.095, low + step * 0.48, strip + 0.095, low + step * 0.48 + 0.19)
            stubs.append((net, strip, low - 0.06 if device.kind == "nmos" else low + column + 0.06))

        # gate bars on the channel side
        for start, end, net, tap, poly, metal in device.bars():
            tap += gate.x
            draw.box("GatPoly", gate.x + poly[0], channel(0.12), gate.x + poly[1], channel(0.48))
            for index in range(start, end + 1):
                middle = gate.x + device.gate_x(index)
                if device.narrow:
                    draw.box("GatPoly", middle - device.length / 2, channel(0.0), middle + device.length / 2, channel(0.2))
                draw.box("Cont", middle - 0.08, channel(0.25), middle + 0.08, channel(0.41))
            draw.box("M1", gate.x + metal[0], channel(0.20), gate.x + metal[1], channel(0.46))
            draw.box("V1", tap - 0.095, channel(0.235), tap + 0.095, channel(0.425))
            # A gate on its own rail joins the rail strip below its contact.
            if net == rail:
                draw.box("M1", tap - 0.08, channel(0.0), tap + 0.08, channel(0.3))
            stubs.append((net, tap, channel(0.18)))


def check_spacing(boxes, what):
    """boxes: (net, x1, y1, x2, y2) on one metal; different nets keep 0.21 um apart"""
    for index, (net, *box) in enumerate(boxes):
        for other, *box2 in boxes[index + 1:]:
            if net == other:
                continue
            space = 0.21 - 1e-6
            if box[0] < box2[2] + space and box2[0] < box[2] + space and box[1] < box2[3] + space and box2[1] < box[3] + space:
                raise RuntimeError(f"{what}: {net} at x = {(box[0] + box[2]) / 2:.3f} runs into {other} "
                                   f"at x = {(box2[0] + box2[2]) / 2:.3f}")


def draw_channel(draw, row, stubs, reach):
    """Stubs to their tracks, then each track from end to end; reach adds x that a track must cover"""
    spans = {}
    wires = []
    for net, x, start in stubs:
        y = row.track_y(net)
        wires.append((net, x - WIRE / 2, min(start, y - WIRE / 2), x + WIRE / 2, max(start, y + WIRE / 2)))
        spans.setdefault(net, []).append(x)
    check_spacing(wires, f"stubs of the row at y = {row.y:.2f}")
    vias = set()
    for net, *box in wires:
        draw.box("M2", *box)
        x = (box[0] + box[2]) / 2
        y = row.track_y(net)
        if (x, y) not in vias:
            vias.add((x, y))
            draw.box("V2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    for net, xs in reach.items():
        if net in row.index:
            spans.setdefault(net, []).extend(xs)
    # A track that meets one point grows to the least Metal3 area.
    for net, xs in spans.items():
        if max(xs) - min(xs) < 0.2:
            middle = (max(xs) + min(xs)) / 2
            xs.extend([middle - 0.1, middle + 0.1])

    # tracks shared by several nets keep them apart
    for index, nets in enumerate(row.tracks):
        ends = []
        for net in nets:
            if net not in spans:
                raise RuntimeError(f"{net} has a track but nothing on it in the row at y = {row.y:.2f}")
            ends.append((min(spans[net]), max(spans[net]), net))
        ends.sort()
        for (_, right, net), (left, _, other) in zip(ends, ends[1:]):
            if left - right < CLEAR - 1e-6:
                raise RuntimeError(f"{net} and {other} overlap on track {index} of the row at y = {row.y:.2f}")
    for net, xs in spans.items():
        y = row.track_y(net)
        draw.box("M3", min(xs) - WIRE / 2, y - WIRE / 2, max(xs) + WIRE / 2, y + WIRE / 2)


def shape(draw, layer, x1, y1, x2, y2):
    """A box on a layer that the core's drawing does not name"""
    box = pya.DBox(snap(x1), snap(y1), snap(x2), snap(y2))
    draw.cell.shapes(draw.layout.layer(*layer)).insert(box)


def riser(draw, x, y, bottom, top, pad=0.4):
    """Cuts from metal bottom up to metal top at one point, with pads on the metals between"""
    order = ["M1", "M2", "M3", "M4", "M5"]
    cuts = {"M1": "V1", "M2": "V2", "M3": "V3", "M4": "V4"}
    for level in range(order.index(bottom), order.index(top)):
        draw.box(cuts[order[level]], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if level > order.index(bottom):
            draw.box(order[level], x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)


def island(draw, x, y):
    """Metal4 to TopMetal1 pad, 1.7 um square, for a MIM top plate"""
    draw.stack("M4", "TM1", x - 0.85, y - 0.85, x + 0.85, y + 0.85)


# resistor bank: segments side by side, bodies from BANK_Y up, each slot's (bottom, top) nets
BANK_PITCH = 1.2
SEGMENT = 40.7
BANK_Y = 1.0
BANK = [("XRlate1", "late_ramp_1", "late_drive"), ("XRlate2", "late_ramp_1", "late_ramp_2"),
        ("XRlate3", "late_ramp", "late_ramp_2"), ("XRfall", "fall_ramp", "fall_drive")]
for _index in range(1, 15):
    _inner = "vddclk" if _index == 1 else f"vloc_{_index - 1}"
    _outer = "vloc" if _index == 14 else f"vloc_{_index}"
    BANK.append((f"XRloc{_index}",) + ((_outer, _inner) if _index % 2 else (_inner, _outer)))

# ramp capacitors: lower left corners, each tapped on its left edge at RAMP_TAP_Y
RAMP_CAP = 18.26
RAMP_CAPS = {"fall_ramp": (25.5, -0.5), "late_ramp": (48.5, -0.5)}
RAMP_TAP = 2.33
RAMP_TAP_Y = BANK_Y - 0.2
LATE_RAMP_Y = RAMP_TAP_Y - 1.0
FALL_RAMP_X = 19.3

# vloc capacitors, right of XCLOC_RIGHT and below the top edge
LOCAL_CAP = 50.0
XCLOC_RIGHT = -0.7


def slot_x(name):
    index = next(index for index, (slot, *_) in enumerate(BANK) if slot == name)
    return LEFT + index * BANK_PITCH + 0.25


def draw_bank(draw):
    """Segments and their jumpers; returns the Metal4 drops (net, x, y) of the nets that leave"""
    segment = pcell(draw.layout, "rsil", w="0.5u", l=f"{SEGMENT:g}u")
    bottom, top = BANK_Y - 0.2, BANK_Y + SEGMENT + 0.2
    for index, (name, *_) in enumerate(BANK):
        draw.place(segment, LEFT + index * BANK_PITCH, BANK_Y)

    # join neighbours that share a net at the same end
    for (name, low, high), (other, low2, high2) in zip(BANK, BANK[1:]):
        for net, net2, y in ((low, low2, bottom), (high, high2, top)):
            if net == net2:
                draw.box("M1", slot_x(name) - 0.23, y - 0.13, slot_x(other) + 0.23, y + 0.13)

    # risers from the heads that leave the bank
    drops = []
    for name, end, net in (("XRlate1", top, "late_drive"), ("XRfall", top, "fall_drive"),
                           ("XRloc1", top, "vddclk"), ("XRlate3", bottom, "late_ramp")):
        x = slot_x(name)
        riser(draw, x, end, "M1", "M4")
        drops.append((net, x, end))

    # fall_ramp rises to Xfall2 from the Metal2 line to its capacitor
    x = slot_x("XRfall")
    tap_x = RAMP_CAPS["fall_ramp"][0] - RAMP_TAP
    riser(draw, x, bottom, "M1", "M2")
    draw.box("M2", x - 0.2, bottom - 0.2, tap_x + 0.2, bottom + 0.2)
    riser(draw, FALL_RAMP_X, bottom, "M2", "M4")
    riser(draw, tap_x, bottom, "M2", "M4")
    drops.append(("fall_ramp", FALL_RAMP_X, bottom))

    # late_ramp runs to its capacitor on Metal3 below the bank
    x = slot_x("XRlate3")
    tap_x = RAMP_CAPS["late_ramp"][0] - RAMP_TAP
    draw.box("M4", x - WIRE / 2, LATE_RAMP_Y - WIRE / 2, x + WIRE / 2, bottom)
    riser(draw, x, LATE_RAMP_Y, "M3", "M4")
    draw.box("M3", x - WIRE / 2, LATE_RAMP_Y - WIRE / 2, tap_x + WIRE / 2, LATE_RAMP_Y + WIRE / 2)
    riser(draw, tap_x, LATE_RAMP_Y, "M3", "M4")
    draw.box("M4", tap_x - WIRE / 2, LATE_RAMP_Y - WIRE / 2, tap_x + WIRE / 2, RAMP_TAP_Y)

    # vloc leaves on TopMetal1
    x = slot_x("XRloc14")
    riser(draw, x, top, "M1", "M4")
    island(draw, x, top)
    draw.box("TM1", XCLOC_RIGHT - 2.0, top - 0.85, x + 0.85, top + 0.85)
    return drops


def draw_ramp_caps(draw):
    cap = pcell(draw.layout, "cmim", w=f"{RAMP_CAP:g}u", l=f"{RAMP_CAP:g}u")
    for x, y in RAMP_CAPS.values():
        draw.place(cap, x, y)

        # The ramps reach no diffusion before the resistors' bodies, which the antenna rules do
        # not count, so each top plate meets its ramp on a TopMetal2 jumper and the gates never
        # see the plate's TopMetal1 area.
        tap = x - RAMP_TAP
        island(draw, tap, RAMP_TAP_Y)
        draw.box("TM1", tap - 1.0, RAMP_TAP_Y - 1.0, tap + 1.0, RAMP_TAP_Y + 1.0)
        for via in (tap, x + 1.3):
            shape(draw, TOP_VIA2, via - 0.45, RAMP_TAP_Y - 0.45, via + 0.45, RAMP_TAP_Y + 0.45)
        shape(draw, TOP_METAL2, tap - 1.0, RAMP_TAP_Y - 1.0, x + 2.3, RAMP_TAP_Y + 1.0)


def draw_delay_caps(draw, row, starts):
    """Each delay tap's capacitors one above the other; returns the Metal4 drops of their top plates"""
    upper_top = row.y - 2.7
    lower_top = upper_top - max(slot for *_, slot in DELAYS) - MIM_SPACE
    drops = []
    for name, _, _, size, slot in DELAYS:
        x = starts[f"{name}.Xslow1"]
        cap = pcell(draw.layout, "cmim", w=f"{size:g}u", l=f"{size:g}u")

        # upper capacitor on slow1, tapped above
        draw.place(cap, x, upper_top - size)
        tap = (x + 1.2, upper_top + 1.85)
        island(draw, *tap)
        draw.box("TM1", tap[0] - 0.85, upper_top - 1.0, tap[0] + 0.85, tap[1])
        drops.append((f"{name}_slow1", *tap))

        # lower capacitor on slow2, at the slot's right edge, tapped below
        bottom = lower_top - size
        draw.place(cap, x + slot - size, bottom)
        tap = (x + slot - 1.16, bottom - 1.85)
        island(draw, *tap)
        draw.box("TM1", tap[0] - 0.85, tap[1], tap[0] + 0.85, bottom + 1.0)
        drops.append((f"{name}_slow2", *tap))

        # bottom plates to the vss rail beside the slow2 column
        draw.box("M5", x - 0.6, lower_top - 0.5, x + slot - size + 1.0, upper_top - size + 0.5)
        draw.box("M5", x + size - 0.6, upper_top, x + slot + 0.4, row.vss_rail[1])
        draw.stack("M1", "M5", x + slot - 0.6, row.vss_rail[0], x + slot + 0.4, row.vss_rail[1])

    # join the lower plates to the ramp capacitors' plates
    first = starts[f"{DELAYS[0][0]}.Xslow1"]
    first_size, first_slot = DELAYS[0][3:]
    draw.box("M5", first - 0.6, RAMP_CAPS["fall_ramp"][1] + RAMP_CAP, first + first_slot - first_size + 1.0,
             lower_top - first_size + 0.5)
    return drops


def draw_local_caps(draw, top):
    """XCloc1 below XCloc2, both plates joined; returns XCloc2's span in y"""
    cap = pcell(draw.layout, "cmim", w=f"{LOCAL_CAP:g}u", l=f"{LOCAL_CAP:g}u")
    x = XCLOC_RIGHT - LOCAL_CAP
    upper = top - 0.6 - LOCAL_CAP
    lower = upper - MIM_SPACE - LOCAL_CAP
    draw.place(cap, x, upper)
    draw.place(cap, x, lower)
    draw.box("TM1", x + 10.0, upper - MIM_SPACE - 1.0, x + LOCAL_CAP - 10.0, upper + 1.0)

    # close the gap between the bottom plates, both on vss, since 0.4 um beside plates this wide breaks M5.f
    draw.box("M5", x - 0.6, upper - MIM_SPACE, x + LOCAL_CAP + 0.6, upper)
    return upper, upper + LOCAL_CAP


def draw_rails(draw, row, wells, right):
    """Rails, ties and wells of a row; wells: (supply, left, right, rail left, rail right)"""
    draw.box("M1", 0.6, row.vss_rail[0], right, row.vss_rail[1])
    ptap = pcell(draw.layout, "ptap1", w="1u", l="1u")
    count = int((right - LEFT - 1.0) // TIE_PITCH) + 1
    for index in range(count):
        draw.place(ptap, snap(LEFT + index * (right - LEFT - 1.0) / max(1, count - 1)), row.vss_rail[0])
    ntap = pcell(draw.layout, "ntap1", w="1u", l="1u")
    for supply, left, end, rail_left, rail_right in wells:
        draw.box("M1", rail_left, row.supply_rail[0], rail_right, row.supply_rail[1])
        room = end - left - 2 * TIE_MARGIN - 1.0
        count = int(room // TIE_PITCH) + 1
        for index in range(count):
            x = left + TIE_MARGIN + (index * room / (count - 1) if count > 1 else room / 2)
            draw.place(ntap, snap(x), row.supply_rail[0])
        draw.box("NWell", left, row.pmos_bottom - 0.31, end, row.top)
        # one pSD over the well's PMOS, since the PCells' own leave notches
        shape(draw, PSD, left + 0.13, row.pmos_bottom - 0.3, end - 0.13, row.pmos_bottom + 4.3)


def clock_generator(layout):
    cell = layout.create_cell("clock_generator")
    draw = Drawing(layout, cell)
    delay_x, local_end = place_rows()
    starts = delay_starts(delay_x)
    timing = Row(TIMING_Y, TIMING_TRACKS)
    drivers = Row(timing.top + 1.0, DRIVER_TRACKS)
    top = drivers.top
    right = max(TIMING[-1].x + TIMING[-1].right, DRIVERS[-1].x + DRIVERS[-1].right) + 3.5

    # draw the gates
    stubs = {id(timing): [], id(drivers): []}
    for gate in TIMING:
        draw_gate(draw, timing, gate, stubs[id(timing)])
    for gate in LOCAL + DRIVERS:
        draw_gate(draw, drivers, gate, stubs[id(drivers)])

    # draw the bank and the capacitors
    drops = draw_bank(draw) + draw_delay_caps(draw, timing, starts)
    draw_ramp_caps(draw)
    local_span = draw_local_caps(draw, top)

    # Metal4 columns between the rows, up to the top edge and down to the bank and capacitors
    reach = {id(timing): {}, id(drivers): {}}
    columns = []
    for net, x in COLUMNS.items():
        ys = []
        for row in (timing, drivers):
            if net in row.index:
                y = row.track_y(net)
                ys.append(y)
                reach[id(row)].setdefault(net, []).append(x)
                draw.box("V3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if not ys:
            raise RuntimeError(f"the column of {net} meets no track")
        high = top if net in PORTS else max(ys) + WIRE / 2
        columns.append((net, x - WIRE / 2, min(ys) - WIRE / 2, x + WIRE / 2, high))
    for net, x, y in drops:
        if net == "vddclk":
            end = sum(timing.supply_rail) / 2
            riser(draw, x, end, "M1", "M4")
        else:
            row = timing if net in timing.index else drivers
            end = row.track_y(net)
            reach[id(row)].setdefault(net, []).append(x)
            draw.box("V3", x - 0.095, end - 0.095, x + 0.095, end + 0.095)
        columns.append((net, x - WIRE / 2, y - WIRE / 2, x + WIRE / 2, end + WIRE / 2))
    check_spacing(columns, "Metal4 columns")
    for net, *box in columns:
        draw.box("M4", *box)

    # join stubs to tracks
    for row in (timing, drivers):
        draw_channel(draw, row, stubs[id(row)], reach[id(row)])

    # rails, ties and wells
    timing_left = min(gate.x + gate.left for gate in TIMING) - 0.31
    timing_right = max(gate.x + gate.right for gate in TIMING) + 0.31
    draw_rails(draw, timing, [("vddclk", timing_left, timing_right, 0.6, right)], right)
    vloc_right = local_end + 0.31
    vddclk_left = DRIVERS[0].x + DRIVERS[0].left - 0.31
    vddclk_right = max(gate.x + gate.right for gate in DRIVERS) + 0.31
    draw_rails(draw, drivers, [("vloc", LEFT - 0.31, vloc_right, 0.6, vloc_right),
                               ("vddclk", vddclk_left, vddclk_right, vddclk_left, right)], right)

    # join the rows' rails at the right end
    for rail in ("vss_rail", "supply_rail"):
        x = right - (1.0 if rail == "vss_rail" else 2.5)
        for row in (timing, drivers):
            y1, y2 = getattr(row, rail)
            draw.stack("M1", "M4", x, y1, x + 1.0, y2)
        draw.box("M4", x, getattr(timing, rail)[0], x + 1.0, getattr(drivers, rail)[1])

    # vss to the capacitors' bottom plates, vloc to their top plates
    draw.stack("M1", "M5", 0.6, timing.vss_rail[0], 1.6, timing.vss_rail[1])
    draw.box("M5", XCLOC_RIGHT + 0.3, timing.vss_rail[0], 1.6, timing.vss_rail[1])
    draw.box("M5", XCLOC_RIGHT + 0.3, 8.0, RAMP_CAPS["late_ramp"][0], 12.0)
    y = sum(drivers.supply_rail) / 2
    draw.stack("M1", "M4", 0.6, drivers.supply_rail[0], 1.6, drivers.supply_rail[1])
    island(draw, 1.1, y)
    draw.box("TM1", XCLOC_RIGHT - 2.0, y - 0.85, 1.95, y + 0.85)
    if not local_span[0] + 1.0 < BANK_Y + SEGMENT < y + 1.0 < local_span[1]:
        raise RuntimeError("XCloc2 does not reach both vloc straps")

    # label the ports
    for net in PORTS:
        draw.label("M4", net, COLUMNS[net], top - 0.3)
    draw.label("M1", "vddclk", right - 4.0, sum(drivers.supply_rail) / 2)
    draw.label("M1", "vss", right - 4.0, sum(timing.vss_rail) / 2)
    return cell


def main():
    write_gds("clock_generator", clock_generator)


if __name__ == "__main__":
    main()
