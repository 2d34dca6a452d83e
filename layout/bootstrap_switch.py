# Bootstrap switch half layout

import os
import sys

import klayout.db as db

# Cell frame, in um. The origin is the middle of the right edge, which faces
# the differential axis, so the half spans x in [-WIDTH, 0] and y in
# [-HEIGHT / 2, HEIGHT / 2]. Network A lies above y = 0, network B below.
WIDTH = 66.0
HEIGHT = 105.0
ORIGIN = (0.0, 0.0)
BBOX = (-WIDTH, -HEIGHT / 2, 0.0, HEIGHT / 2)

# Shared straps: net, metal, centre y of the A-side copy, width. The B side
# carries the mirror image (y to -y) of every strap, with use_b, gnd_b and
# refb_b in place of the A nets. Both copies of vss, vddclk, pd and vb are
# joined inside the cell.
STRAPS_A = [
    ("vss", "Metal4", 51.6, 1.2),
    ("vddclk", "Metal4", 50.0, 1.0),
    ("pd", "Metal4", 48.6, 0.6),
    ("vb", "Metal4", 47.4, 0.8),
    ("refb_a", "Metal4", 46.2, 0.6),
    ("gnd_a", "Metal4", 45.0, 0.6),
    ("use_a", "Metal4", 43.8, 0.6),
]
B_NAMES = {"refb_a": "refb_b", "gnd_a": "gnd_b", "use_a": "use_b"}
GATE_X = -5.7                 # gate column from Ms's gate bars into both networks
IN_HALF_WIDTH = 1.2           # input wire along the half's axis


def strap_boxes():
    boxes = []
    for net, metal, y, width in STRAPS_A:
        for name, sign in ((net, 1), (B_NAMES.get(net, net), -1)):
            y1, y2 = sorted((sign * (y - width / 2), sign * (y + width / 2)))
            boxes.append((name, metal, (-WIDTH, round(y1, 3), 0.0, round(y2, 3))))
    return boxes


STRAPS = strap_boxes()

# Where the level above may connect, per port: (metal, (x1, y1, x2, y2)).
# Shared nets name their A-side strap (STRAPS lists both copies).
PINS = {
    "in": ("Metal4", (-WIDTH, -0.75, -WIDTH + 2.0, 0.75)),
    "a": ("Metal4", (-2.0, -0.75, 0.0, 0.75)),
    "gate": ("Metal3", (round(GATE_X - 0.15, 3), 3.4, round(GATE_X + 0.15, 3), 4.2)),
}
for _net, _metal, _box in STRAPS:
    if _net not in PINS:
        PINS[_net] = (_metal, _box)


GRID = 0.005
TRACK = 0.6          # pitch of M2 tracks and M3 columns
WIRE = 0.3           # width of M2 tracks and M3 columns
VIA = 0.19
Y_EDGE = 4.5         # network cells start this far from the half's axis
NETWORK_TOP = 43.0   # and end below the A-side straps
# Columns of the nets that reach only gates (JUMPED, and pd at both ends) stop at JUMP_Y on a
# Metal4 pad of their own and rise to their straps on Metal5. A long Metal4 strap then meets
# these small gates only at Metal5, which keeps them under the kit's antenna ratio (Ant.b, 200).
JUMP_Y = 42.9
JUMPED = ("use", "refb", "ground")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0),
    "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIAS = ["Via1", "Via2", "Via3", "Via4"]


def snap(value):
    return round(value / GRID) * GRID


def load_library():
    # Register SG13_dev when running outside the KLayout application.
    if db.Library.library_by_name("SG13_dev") is not None:
        return
    root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
    for path in (os.path.join(root, "python"),
                 os.path.join(root, "python", "pycell4klayout-api", "source", "python")):
        if path not in sys.path:
            sys.path.append(path)
    import sg13g2_pycell_lib  # noqa: F401
    if db.Library.library_by_name("SG13_dev") is None:
        raise RuntimeError("the SG13_dev PCell library did not load")


class Canvas:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell
        self.pcells = {}

    def layer(self, name):
        number, datatype = LAYERS[name]
        return self.layout.layer(number, datatype)

    def box(self, name, x1, y1, x2, y2):
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layer(name)).insert(db.DBox(x1, y1, x2, y2))

    def square(self, name, x, y, size):
        self.box(name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def hwire(self, name, x1, x2, y, width=WIRE):
        x1, x2 = sorted((x1, x2))
        self.box(name, x1 - width / 2, y - width / 2, x2 + width / 2, y + width / 2)

    def vwire(self, name, x, y1, y2, width=WIRE):
        y1, y2 = sorted((y1, y2))
        self.box(name, x - width / 2, y1 - width / 2, x + width / 2, y2 + width / 2)

    def via(self, lower, upper, x, y, pad=0.3):
        # Stack vias from metal lower to metal upper; middle pads meet the area rule.
        for level in range(lower, upper):
            self.square(VIAS[level - 1], x, y, VIA)
        for level in range(lower, upper + 1):
            inner = lower < level < upper
            self.square(METALS[level - 1], x, y, 0.4 if inner else pad)

    def jumper(self, x, y, strap_y):
        # A narrow Metal4 pad keeps 0.3 um from the pads of the neighbouring columns.
        self.square("Via3", x, y, VIA)
        self.square("Via4", x, y, VIA)
        self.box("Metal4", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
        self.vwire("Metal5", x, y, strap_y)
        self.square("Via4", x, strap_y, VIA)

    def pcell(self, name, params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.pcells:
            cell = self.layout.create_cell(name, "SG13_dev", params)
            if cell is None:
                raise RuntimeError(f"PCell {name} {params} was not created")
            self.pcells[key] = cell
        return self.pcells[key]

    def place(self, name, params, x, y):
        cell = self.pcell(name, params)
        self.cell.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(snap(x), snap(y))))


class Mos:
    """One MOS PCell with its active's lower left corner at (x, y)."""

    def __init__(self, name, kind, w, l, ng, nets, gate):
        assert len(nets) == ng + 1
        self.name, self.kind = name, kind
        self.w, self.l, self.ng = w, l, ng
        self.nets, self.gate = nets, gate
        self.pitch = l + 0.38
        self.width = 0.3 + ng * self.pitch
        self.height = w / ng
        self.x = self.y = 0.0

    def stripe(self, index):
        return self.x + 0.15 + index * self.pitch

    def poly(self, index):
        left = self.x + 0.34 + index * self.pitch
        return left, left + self.l

    def draw(self, canvas):
        params = {"w": f"{self.w:g}u", "l": f"{self.l:g}u", "ng": self.ng}
        canvas.place(self.kind, params, self.x, self.y)

        # join fingers and contact the gate below the active
        first, _ = self.poly(0)
        _, last = self.poly(self.ng - 1)
        for index in range(self.ng):
            left, right = self.poly(index)
            canvas.box("GatPoly", left, self.y - 0.55, right, self.y)
        xg = self.gate_x()
        canvas.box("GatPoly", min(first, xg - 0.15), self.y - 0.55,
                   max(last, xg + 0.15), self.y - 0.25)
        canvas.square("Cont", xg, self.y - 0.40, 0.16)
        canvas.square("Metal1", xg, self.y - 0.40, 0.26)

    def gate_x(self):
        left, right = self.poly(0)
        return (left + right) / 2

    def terminals(self):
        up = [(net, self.stripe(i)) for i, net in enumerate(self.nets)]
        return up, [(self.gate, self.gate_x())]


class Tap:
    """A ptap1 (vss) or ntap1 (its well's net), 1 um square."""

    def __init__(self, kind, net):
        self.kind, self.net = kind, net
        self.width = 1.0
        self.height = 1.0
        self.x = self.y = 0.0

    def draw(self, canvas):
        canvas.place(self.kind, {"w": "1u", "l": "1u"}, self.x, self.y)

    def terminals(self):
        return [(self.net, self.x + 0.5)], []


class Row:
    def __init__(self, items, x0, gaps=None, wells=()):
        self.items = items
        self.wells = wells
        x = x0
        for index, item in enumerate(items):
            item.x = x
            gap = 1.0 if gaps is None else gaps.get(index, 1.0)
            x += item.width + gap
        self.height = max(item.height for item in items)
        self.y = 0.0

    def set_y(self, y):
        # Taps sit at mid-height, which keeps the kit's generated buried layer
        # in a tall well from leaving a sliver beside the tap's own.
        self.y = y
        for item in self.items:
            item.y = y
            if isinstance(item, Tap):
                item.y = snap(y + max(0.0, (self.height - item.height) / 2))

    def draw(self, canvas):
        for item in self.items:
            item.draw(canvas)
        for members in self.wells:
            # one n-well and one pSD box over each group of PMOS and its tap
            chosen = [self.items[i] for i in members]
            mos = [item for item in chosen if isinstance(item, Mos)]
            x1 = min(item.x for item in chosen) - 0.31
            x2 = max(item.x + item.width for item in chosen) + 0.31
            top = max(item.height for item in chosen)
            canvas.box("NWell", x1, self.y - 0.31, x2, self.y + top + 0.31)
            px1 = min(item.x for item in mos) - 0.18
            px2 = max(item.x + item.width for item in mos) + 0.18
            canvas.box("pSD", px1, self.y - 0.3, px2, self.y + max(m.height for m in mos) + 0.3)


class Router:
    """Channel routing over rows of devices.

    Drain and source stripes rise on Metal1 to Metal2 tracks above their row,
    gates drop to tracks below it, and Metal3 columns join the tracks of one
    net between channels, to the straps above and to the lower cell edge.
    """

    def __init__(self, rows, x_range):
        self.rows = rows
        self.x_range = x_range
        self.top = 2 * len(rows) + 1
        self.extra_y = {}

    def channel_terminals(self):
        channels = {}
        for index, row in enumerate(self.rows):
            up, down = [], []
            for item in row.items:
                u, d = item.terminals()
                top = item.y + (item.height if isinstance(item, Mos) else 0.97)
                up += [(net, x, top) for net, x in u]
                down += [(net, x, row.y - 0.40) for net, x in d]
            channels[2 * index + 1] = down
            channels[2 * index + 2] = up
        return channels

    def plan(self, straps, exits, preferred, fixed, through, reserved):
        channels = self.channel_terminals()
        levels, xs = {}, {}
        for level, terms in channels.items():
            for net, x, _ in terms:
                levels.setdefault(net, set()).add(level)
                xs.setdefault(net, []).append(x)
        for net in straps:
            levels.setdefault(net, set()).add(self.top)
        for net in exits:
            levels.setdefault(net, set()).add(0)
        for net, rows in through.items():
            for row in rows:
                levels[net] |= {2 * row + 1, 2 * row + 2}

        # place the columns, longest first, near their terminals
        placed = [(x, 0, self.top, None) for x in reserved]
        columns = {}
        wanted = [net for net, lv in levels.items() if len(lv) > 1]
        wanted.sort(key=lambda net: (net not in fixed, -(max(levels[net]) - min(levels[net]))))
        x1, x2 = self.x_range
        grid = [snap(x1 + k * TRACK) for k in range(int((x2 - x1) / TRACK) + 1)]
        for net in wanted:
            lo, hi = min(levels[net]), max(levels[net])
            if net in fixed:
                candidates = [fixed[net]]
            else:
                ideal = preferred.get(net)
                if ideal is None:
                    values = sorted(xs[net])
                    ideal = values[len(values) // 2]
                candidates = sorted(grid, key=lambda x: abs(x - ideal))
            for x in candidates:
                if all(abs(x - px) >= TRACK - 1e-6 or hi < plo or lo > phi
                       for px, plo, phi, _ in placed):
                    break
            else:
                raise RuntimeError(f"no column left for net {net}")
            placed.append((x, lo, hi, net))
            columns[net] = (x, lo, hi)
        self.columns = columns

        # pack each channel's spans onto tracks, left edge first
        self.tracks = {}
        self.counts = {}
        for level, terms in channels.items():
            spans = {}
            for net, x, _ in terms:
                spans.setdefault(net, []).append(x)
            packed = []
            order = []
            for net, values in spans.items():
                points = values + ([columns[net][0]] if net in columns else [])
                left, right = min(points), max(points)
                if right - left < 0.6:
                    right = left + 0.6
                order.append((left, right, net))
            order.sort()
            ends = []
            for left, right, net in order:
                for track, end in enumerate(ends):
                    if left - end >= 0.3 + WIRE:
                        ends[track] = right
                        break
                else:
                    track = len(ends)
                    ends.append(right)
                packed.append((net, track, left, right))
            self.tracks[level] = packed
            self.counts[level] = len(ends)
        return channels

    def stack_rows(self, y_bottom):
        # Space the rows so that every channel holds its tracks.
        y = y_bottom + 0.6 + 1.0 + TRACK * max(self.counts[1] - 1, 0)
        for index, row in enumerate(self.rows):
            row.set_y(y)
            if index + 1 < len(self.rows):
                up = self.counts[2 * index + 2]
                down = self.counts[2 * index + 3]
                y += row.height + TRACK * (up + down) + 1.0
        last = self.rows[-1]
        return last.y + last.height + TRACK * self.counts[2 * len(self.rows)]

    def track_y(self, level, track):
        row = self.rows[(level - 1) // 2]
        if level % 2:
            return row.y - 1.0 - TRACK * track
        return row.y + row.height + TRACK * (track + 1)

    def draw(self, canvas, straps, y_bottom):
        channels = self.channel_terminals()
        net_y = {}
        for level, packed in self.tracks.items():
            where = {}
            for net, track, left, right in packed:
                y = self.track_y(level, track)
                where[net] = y
                canvas.hwire("Metal2", left, right, y)
                net_y.setdefault(net, []).append(y)
            for net, x, start in channels[level]:
                y = where[net]
                width = 0.16 if level % 2 == 0 else 0.2
                canvas.box("Metal1", x - width / 2, min(start, y), x + width / 2, max(start, y))
                canvas.via(1, 2, x, y)
        for net, (x, lo, hi) in self.columns.items():
            ys = list(net_y.get(net, []))
            for y in ys:
                canvas.via(2, 3, x, y)
            if hi == self.top and net in straps and net in JUMPED:
                ys.append(JUMP_Y)
                canvas.jumper(x, JUMP_Y, straps[net])
            elif hi == self.top and net in straps:
                ys.append(straps[net])
                canvas.via(3, 4, x, straps[net])
            if lo == 0:
                ys.append(y_bottom)
            ys += self.extra_y.get(net, [])
            top, bottom = max(ys), min(ys)
            if lo == 0:
                canvas.box("Metal3", x - WIRE / 2, bottom, x + WIRE / 2, top + WIRE / 2)
            else:
                canvas.vwire("Metal3", x, bottom, top)


# Placement in the half cell's coordinates
CAP_SIDE = 36.5              # MIM height
# The MIM's plate runs to 0.2 um inside the half's edge and to 1 um from the top plate tap,
# since a larger C_X lowers the input term of the VGS spread at ff_hot.
CAP_WIDTH = 38.1
CAP_X = -WIDTH + 0.8          # MIM lower left corner of network A
CAP_Y = 5.3
ROWS_X = -25.0
PD_X = -26.2                  # pd column, reserved through both networks
MS_X = -8.9                   # Ms active lower left corner is (MS_X, -2.5)
MS_FINGERS = 12

NETWORK_STRAPS = {"vss": "vss", "vddclk": "vddclk", "vb": "vb",
                  "refb": "refb_a", "ground": "gnd_a", "use": "use_a"}
EXIT_NETS = ("gate", "in", "vss", "vddclk", "vb")


def strap_y(name):
    for net, _, y, _ in STRAPS_A:
        if net == name:
            return y
    raise KeyError(name)


def network_rows():
    def pmos(name, w, l, nets, gate, ng=1):
        return Mos(name, "pmos", w, l, ng, nets, gate)

    def nmos(name, w, l, nets, gate, ng=1):
        return Mos(name, "nmos", w, l, ng, nets, gate)

    # use switch, its gate drive and the n-well selector, all on well m
    row0 = Row([Tap("ntap1", "m"),
                pmos("XMMA", 0.3, 0.13, ["m", "t"], "gate"),
                pmos("XMMB", 0.3, 0.13, ["m", "gate"], "t"),
                pmos("XMPA", 0.3, 0.5, ["p", "t"], "gate"),
                pmos("XMPB", 0.3, 0.5, ["p", "gate"], "t"),
                pmos("XMU", 3.0, 0.5, ["t", "gate"], "p")],
               x0=-13.2, wells=[range(6)])

    # plate to input, boost start and hold, local pull-down
    row1 = Row([nmos("XMI", 6.0, 0.13, ["b", "in", "b"], "l", ng=2),
                nmos("XMPS", 1.0, 0.13, ["b", "q"], "use"),
                nmos("XMPH", 1.0, 0.13, ["q", "b"], "l"),
                nmos("XMPC", 1.0, 0.13, ["q", "p"], "t"),
                nmos("XMLD1", 2.0, 0.13, ["l", "ld"], "vddclk"),
                Tap("ptap1", "vss")],
               x0=ROWS_X)

    # local boosted node and refresh on wells t and r, logic PMOS on vddclk
    row2 = Row([pmos("XMLC", 1.5, 0.13, ["l", "lm"], "b"),
                pmos("XML", 1.5, 0.13, ["lm", "t"], "p"),
                pmos("XMR2", 2.0, 0.13, ["t", "r"], "l"),
                Tap("ntap1", "t"),
                Tap("ntap1", "r"),
                pmos("XMR1", 2.0, 0.13, ["r", "vb"], "refb"),
                Tap("ntap1", "vddclk"),
                pmos("XMP", 1.0, 0.13, ["vddclk", "useb"], "use"),
                pmos("XMNORA", 1.0, 0.13, ["vddclk", "mid"], "useb"),
                pmos("XMNORB", 1.0, 0.13, ["mid", "hold"], "ld")],
               x0=ROWS_X, gaps={3: 2.6, 5: 2.6}, wells=[range(0, 4), range(4, 6), range(6, 10)])

    # plate to ground and its hold, logic NMOS
    row3 = Row([nmos("XMG", 10.0, 0.13, ["vss", "b", "vss"], "ground", ng=2),
                nmos("XMGH", 4.0, 0.13, ["b", "vss"], "hold"),
                Tap("ptap1", "vss"),
                nmos("XMLD2", 2.0, 0.13, ["ld", "vss"], "useb"),
                nmos("XMN", 0.5, 0.13, ["useb", "vss"], "use"),
                nmos("XMNORC", 0.5, 0.13, ["hold", "vss"], "useb"),
                nmos("XMNORD", 2.0, 0.13, ["vss", "hold"], "ld")],
               x0=ROWS_X)
    return [row0, row1, row2, row3]


def draw_network(layout):
    cell = layout.create_cell("boost_network")
    canvas = Canvas(layout, cell)
    rows = network_rows()
    router = Router(rows, (ROWS_X - 0.6, -1.0))
    straps = {net: strap_y(name) for net, name in NETWORK_STRAPS.items()}
    preferred = {"b": -25.6, "t": -25.0, "in": -24.4, "vss": -23.8, "vddclk": -23.2, "vb": -22.6}
    router.plan(straps, EXIT_NETS, preferred, {"gate": GATE_X}, {"t": [1], "b": [2]}, [PD_X])
    top = router.stack_rows(Y_EDGE)
    if top > NETWORK_TOP - 0.3:
        raise RuntimeError(f"network rows reach y = {top:.2f}, above {NETWORK_TOP}")

    # boost capacitor and its plate taps
    canvas.place("cmim", {"w": f"{CAP_WIDTH:g}u", "l": f"{CAP_SIDE:g}u"}, CAP_X, CAP_Y)
    plate_right = CAP_X + CAP_WIDTH + 0.6
    t_x, b_x = router.columns["t"][0], router.columns["b"][0]
    t_y = rows[1].y + rows[1].height / 2
    b_y = rows[2].y + rows[2].height / 2
    canvas.box("Metal5", CAP_X + CAP_WIDTH, b_y - 0.5, b_x + 0.5, b_y + 0.5)
    canvas.via(3, 5, b_x, b_y)
    canvas.box("TopMetal1", CAP_X + CAP_WIDTH - 0.5, t_y - 0.82, t_x + 0.82, t_y + 0.82)
    canvas.square("TopVia1", t_x, t_y, 0.42)
    canvas.square("Metal5", t_x, t_y, 1.0)
    canvas.via(3, 5, t_x, t_y)
    if t_x - 0.5 - plate_right < 1.0:
        raise RuntimeError("the top plate tap sits too close to the bottom plate")
    router.extra_y.update({"t": [t_y], "b": [b_y]})

    for row in rows:
        row.draw(canvas)
    router.draw(canvas, straps, Y_EDGE)

    # straps across the whole half
    for net, name in NETWORK_STRAPS.items():
        for strap, metal, y, width in STRAPS_A:
            if strap == name:
                canvas.box(metal, -WIDTH, y - width / 2, 0.0, y + width / 2)
    return cell, router


def draw_switch(layout, labels=True):
    network, router = draw_network(layout)
    cell = layout.create_cell("bootstrap_switch")
    canvas = Canvas(layout, cell)
    cell.insert(db.DCellInstArray(network.cell_index(), db.DTrans(db.DTrans.R0, 0.0, 0.0)))
    cell.insert(db.DCellInstArray(network.cell_index(), db.DTrans(db.DTrans.M0, 0.0, 0.0)))
    draw_axis(canvas, router)
    if labels:
        for net, (metal, box) in PINS.items():
            number = LAYERS[metal][0]
            pin = layout.layer(number, 2)
            cell.shapes(pin).insert(db.DBox(*[snap(v) for v in box]))
            x = snap((box[0] + box[2]) / 2)
            y = snap((box[1] + box[3]) / 2)
            cell.shapes(pin).insert(db.DText(net, db.DTrans(x, y)))
    return cell


def draw_axis(canvas, router):
    columns = router.columns
    box = canvas.box

    # main switch
    ms = Mos("XMS", "nmos", 60.0, 0.13, MS_FINGERS, ["x"] * (MS_FINGERS + 1), "gate")
    ms.x, ms.y = MS_X, -2.5
    canvas.place("nmos", {"w": "60u", "l": "0.13u", "ng": MS_FINGERS}, ms.x, ms.y)
    first, _ = ms.poly(0)
    _, last = ms.poly(MS_FINGERS - 1)
    for sign in (1, -1):
        for index in range(MS_FINGERS):
            left, right = ms.poly(index)
            box("GatPoly", left, sign * 2.5, right, sign * 3.05)
            canvas.square("Cont", (left + right) / 2, sign * 2.9, 0.16)
        box("GatPoly", first - 0.1, sign * 2.75, last + 0.1, sign * 3.05)
        box("Metal1", first - 0.1, sign * 2.77, last + 0.1, sign * 3.03)
        canvas.square("Via1", GATE_X, sign * 2.9, VIA)
        canvas.square("Via2", GATE_X, sign * 2.9, VIA)
        canvas.square("Metal2", GATE_X, sign * 2.9, 0.4)
        canvas.vwire("Metal3", GATE_X, sign * 2.9, sign * Y_EDGE)

    # input on even stripes, drain a on odd ones
    for index in range(MS_FINGERS + 1):
        x = ms.stripe(index)
        sign = 1 if index % 2 == 0 else -1
        box("Metal1", x - 0.145, sign * 0.3, x + 0.145, sign * 2.3)
        for k in range(5):
            canvas.square("Via1", x, sign * (0.45 + 0.41 * k), VIA)
    box("Metal2", ms.stripe(0) - 0.145, 0.3, ms.stripe(MS_FINGERS) + 0.145, 2.3)
    box("Metal2", ms.stripe(1) - 0.145, -2.3, 0.0, -0.3)
    box("Metal2", -2.2, -2.3, 0.0, 0.75)
    for metal in ("Metal3", "Metal4"):
        box(metal, -2.2, -2.3, 0.0, 0.75)
        box(metal, MS_X, 0.3, MS_X + 2.0, 2.3)
    box("Metal4", -WIDTH, -IN_HALF_WIDTH, MS_X + 2.0, IN_HALF_WIDTH)
    # Via arrays of more than three by three need the wider space in one direction.
    for via in ("Via2", "Via3"):
        for i in range(4):
            for k in range(7):
                canvas.square(via, -1.9 + 0.48 * i, -2.05 + 0.41 * k, VIA)
            for k in range(5):
                canvas.square(via, MS_X + 0.25 + 0.48 * i, 0.45 + 0.41 * k, VIA)

    # gate pull-down: XMD2 to vss, cascode XMD1 to the gate
    xmd1 = Mos("XMD1", "nmos", 4.0, 0.13, 1, ["dn", "gate"], "vddclk")
    xmd2 = Mos("XMD2", "nmos", 4.0, 0.13, 1, ["vss", "dn"], "pd")
    xmd1.x, xmd1.y = MS_X - 1.0 - xmd1.width, -2.0
    xmd2.x, xmd2.y = xmd1.x - 0.6 - xmd2.width, -2.0
    tap_x = xmd2.x - 1.0 - 1.0
    for device in (xmd1, xmd2):
        device.draw(canvas)
    canvas.place("ptap1", {"w": "1u", "l": "1u"}, tap_x, -0.5)
    gate_stripe = xmd1.stripe(1)
    box("Metal1", gate_stripe - 0.08, 2.0, gate_stripe + 0.08, 3.03)
    box("Metal1", gate_stripe - 0.08, 2.77, first, 3.03)
    box("Metal1", xmd2.stripe(1) - 0.08, 2.0, xmd2.stripe(1) + 0.08, 2.4)
    box("Metal1", xmd1.stripe(0) - 0.08, 2.0, xmd1.stripe(0) + 0.08, 2.4)
    box("Metal1", xmd2.stripe(1) - 0.08, 2.1, xmd1.stripe(0) + 0.08, 2.4)
    box("Metal1", tap_x + 0.8, -0.3, xmd2.stripe(0) + 0.08, 0.3)

    # pull-down gates and the substrate tie to their columns
    vdd_x, vss_x, in_x, vb_x = (columns[n][0] for n in ("vddclk", "vss", "in", "vb"))
    for device, y, x in ((xmd1, -3.3, vdd_x), (xmd2, -3.9, PD_X)):
        xg = device.gate_x()
        box("Metal1", xg - 0.1, y, xg + 0.1, -2.4)
        canvas.via(1, 2, xg, y)
        canvas.hwire("Metal2", x, xg, y)
        canvas.via(2, 3, x, y)
    canvas.via(1, 2, tap_x + 0.5, 0.0)
    canvas.hwire("Metal2", vss_x, tap_x + 0.5, 0.0)
    canvas.via(2, 3, vss_x, 0.0)

    # columns through the axis band
    for x in (vdd_x, vss_x, in_x, vb_x):
        box("Metal3", x - WIRE / 2, -Y_EDGE, x + WIRE / 2, Y_EDGE)
    canvas.via(3, 4, in_x, 0.0)
    pd_y = strap_y("pd")
    canvas.vwire("Metal3", PD_X, -JUMP_Y, JUMP_Y)
    for sign in (1, -1):
        canvas.jumper(PD_X, sign * JUMP_Y, sign * pd_y)
        canvas.box("Metal4", -WIDTH, sign * pd_y - 0.3, 0.0, sign * pd_y + 0.3)


def build(layout, labels=True):
    """Return the cell bootstrap_switch of layout, drawing it on the first call.

    Place the one cell twice for the two halves. Leave labels off in a level
    above, which labels its own nets.
    """
    if layout.has_cell("bootstrap_switch"):
        return layout.cell("bootstrap_switch")
    load_library()
    layout.technology_name = "sg13g2"
    return draw_switch(layout, labels)


def main():
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    target = os.path.join(root, "build", "gds", "bootstrap_switch.gds")
    os.makedirs(os.path.dirname(target), exist_ok=True)
    layout = db.Layout()
    layout.dbu = 0.001
    cell = build(layout)
    print(f"bootstrap_switch: {WIDTH:g} um x {HEIGHT:g} um")
    cell.write(target)
    print(f"wrote {target}")


if __name__ == "__main__":
    main()
