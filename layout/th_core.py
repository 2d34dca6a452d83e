"""Cutwell core layout"""
import argparse
import math
import os
import sys
from pathlib import Path

try:
    import pya
except ImportError:
    import klayout.db as pya
    sys.modules["pya"] = pya

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(Path(__file__).resolve().parent))

# load the kit's PCell library
KLAYOUT_TECH = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout"
for folder in (KLAYOUT_TECH / "python", KLAYOUT_TECH / "python" / "pycell4klayout-api" / "source" / "python"):
    if str(folder) not in sys.path:
        sys.path.append(str(folder))
if pya.Library.library_by_name("SG13_dev") is None:
    import sg13g2_pycell_lib  # noqa: F401

LAYERS = {
    "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0),
    "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0), "M3": (30, 0), "V3": (49, 0),
    "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
}
TEXT = {"M1": (8, 25), "M2": (10, 25), "M3": (30, 25), "M4": (50, 25), "M5": (67, 25), "TM1": (126, 25)}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1"]

# cut size, space and the metal margin kept around each cut array
CUTS = {
    ("M1", "M2"): ("V1", 0.19, 0.29, 0.06),
    ("M2", "M3"): ("V2", 0.19, 0.29, 0.06),
    ("M3", "M4"): ("V3", 0.19, 0.29, 0.06),
    ("M4", "M5"): ("V4", 0.19, 0.29, 0.06),
    ("M5", "TM1"): ("TV1", 0.42, 0.42, 0.42),
}

GRID = 0.005
FINGER_PITCH = 0.51


def snap(value):
    return round(value / GRID) * GRID


def centre(box):
    return ((box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def moved(box, dx=0.0, dy=0.0):
    return (box[0] + dx, box[1] + dy, box[2] + dx, box[3] + dy)


def flipped(box):
    return (-box[2], box[1], -box[0], box[3])


class Drawing:
    """Shapes of one cell, drawn in um, with an optional mirror about x = 0"""

    def __init__(self, layout, cell, mirror=False):
        self.layout = layout
        self.cell = cell
        self.mirror = mirror

    def layer(self, name):
        layer, datatype = LAYERS[name]
        return self.layout.layer(layer, datatype)

    def box(self, name, x1, y1, x2, y2):
        if self.mirror:
            x1, x2 = -x2, -x1
        x1, x2 = sorted((snap(x1), snap(x2)))
        y1, y2 = sorted((snap(y1), snap(y2)))
        self.cell.shapes(self.layer(name)).insert(pya.DBox(x1, y1, x2, y2))
        return (x1, y1, x2, y2)

    def place(self, child, x, y, flip_x=False):
        """Place a cell with its origin at (x, y), optionally mirrored about its own x = 0"""
        if self.mirror:
            x = -x
            flip_x = not flip_x
        if flip_x:
            trans = pya.DTrans(pya.DTrans.M90, pya.DVector(x, y))
        else:
            trans = pya.DTrans(pya.DVector(x, y))
        self.cell.insert(pya.DCellInstArray(child.cell_index(), trans))

    def cut_array(self, cut, size, space, x1, y1, x2, y2):
        """Fill a box with as many square cuts as fit, centred"""
        pitch = size + space
        columns = max(1, int(math.floor((x2 - x1 - size) / pitch + 1e-6)) + 1)
        rows = max(1, int(math.floor((y2 - y1 - size) / pitch + 1e-6)) + 1)
        x0 = (x1 + x2) / 2 - ((columns - 1) * pitch + size) / 2
        y0 = (y1 + y2) / 2 - ((rows - 1) * pitch + size) / 2
        for column in range(columns):
            for row in range(rows):
                x = x0 + column * pitch
                y = y0 + row * pitch
                self.box(cut, x, y, x + size, y + size)

    def stack(self, bottom, top, x1, y1, x2, y2):
        """Metal on every level from bottom to top over a box, joined by cut arrays"""
        first = METALS.index(bottom)
        last = METALS.index(top)
        for level in range(first, last + 1):
            self.box(METALS[level], x1, y1, x2, y2)
        for level in range(first, last):
            cut, size, space, margin = CUTS[(METALS[level], METALS[level + 1])]
            self.cut_array(cut, size, space, x1 + margin, y1 + margin, x2 - margin, y2 - margin)

    def label(self, metal, text, x, y):
        if self.mirror:
            x = -x
        layer, datatype = TEXT[metal]
        self.cell.shapes(self.layout.layer(layer, datatype)).insert(pya.DText(text, snap(x), snap(y)))


def pcell(layout, name, **parameters):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in parameters.items()})
    if cell is None:
        raise RuntimeError(f"the kit's library has no PCell {name}")
    return cell


def wired_mos(layout, cell_name, kind, width, fingers, length=0.13):
    """A MOS PCell with its gates, sources (even strips) and drains (odd strips) joined

    The gate bar (Metal1) lies above the active, the source bar (Metal1) below it and the drain
    bar (Metal2) over it. Boxes are in the cell's own frame, whose origin is the active's corner.
    """
    cell = layout.create_cell(cell_name)
    draw = Drawing(layout, cell)
    device = pcell(layout, kind, w=f"{width}u", l=f"{length}u", ng=fingers)
    draw.place(device, 0, 0)
    finger = width / fingers
    gate_pitch = length + 0.38
    strips = [0.07 + gate_pitch * k for k in range(fingers + 1)]
    gates = [0.34 + gate_pitch * k for k in range(fingers)]
    right = strips[-1] + 0.23

    # join the gates
    draw.box("GatPoly", gates[0] + length / 2 - 0.15, finger + 0.12, gates[-1] + length / 2 + 0.15, finger + 0.48)
    for x in gates:
        middle = x + length / 2
        draw.box("Cont", middle - 0.08, finger + 0.25, middle + 0.08, finger + 0.41)
    gate_bar = draw.box("M1", gates[0] + length / 2 - 0.13, finger + 0.20, gates[-1] + length / 2 + 0.13, finger + 0.46)

    # join the sources
    for x in strips[0::2]:
        draw.box("M1", x, -0.20, x + 0.16, 0.0)
    source_bar = draw.box("M1", strips[0], -0.50, strips[-1] + 0.16, -0.20)

    # join the drains
    rows = max(1, int(math.floor((finger - 0.2 - 0.19) / 0.48)) + 1)
    y0 = finger / 2 - ((rows - 1) * 0.48 + 0.19) / 2
    drains = strips[1::2]
    for x in drains:
        middle = x + 0.08
        draw.box("M1", middle - 0.105, y0 - 0.06, middle + 0.105, y0 + (rows - 1) * 0.48 + 0.19 + 0.06)
        for row in range(rows):
            y = y0 + row * 0.48
            draw.box("V1", middle - 0.095, y, middle + 0.095, y + 0.19)
    drain_bar = draw.box("M2", drains[0] + 0.08 - 0.15, y0 - 0.06, drains[-1] + 0.08 + 0.15, y0 + (rows - 1) * 0.48 + 0.19 + 0.06)
    return cell, {"gate": gate_bar, "source": source_bar, "drain": drain_bar, "width": right}


# Sampling network frame: x = 0 is the differential axis and y = 0 the switch halves' axis
HOLD_CAP = 25.8
HOLD_CAP_X = -3.1 - HOLD_CAP
HOLD_CAP_Y = 18.0
VCM_CAP = 52.0
VCM_CAP_Y = -47.0
MB_X = -16.0 - (12 * FINGER_PITCH + 0.3) / 2
MB_Y = 12.0
MS_N_Y = 7.4
MS_P_Y = 11.0
NTAP_Y = 13.9
AP_ENTRY = (-31.5, 18.0, -29.4, 22.0)


def sampling_side(layout):
    """ChP, MbP and their ties, drawn at x < 0; the N side is its mirror image"""
    cell = layout.create_cell("sampling_side")
    draw = Drawing(layout, cell)

    # place the hold capacitor
    hold = pcell(layout, "cmim", w=f"{HOLD_CAP}u", l=f"{HOLD_CAP}u")
    draw.place(hold, HOLD_CAP_X, HOLD_CAP_Y)

    # place the bottom-plate switch
    mb, bars = wired_mos(layout, "sampling_mb", "nmos", 36, 12)
    draw.place(mb, MB_X, MB_Y)
    gate, source, drain = (moved(bars[key], MB_X, MB_Y) for key in ("gate", "source", "drain"))

    # lift the drain to the hold capacitor's top plate
    draw.stack("M2", "TM1", drain[0], drain[1], drain[2], drain[3])
    draw.box("TM1", drain[0], drain[1], drain[2], HOLD_CAP_Y + 0.5)

    # drop the source to the vcm capacitor's top plate
    draw.box("M1", drain[0], 8.0, drain[2], source[3])
    draw.stack("M1", "TM1", drain[0], 8.0, drain[2], 10.3)
    draw.box("TM1", drain[0], VCM_CAP_Y + VCM_CAP - 1.0, drain[2], 10.3)

    # tie the substrate beside the switch to the vcm capacitor's bottom plate (vss)
    tie = pcell(layout, "ptap1", w="1u", l="3u")
    draw.place(tie, -22.0, MB_Y)
    draw.stack("M1", "M5", -22.0, MB_Y, -21.0, MB_Y + 3.0)
    draw.box("M5", -22.3, VCM_CAP_Y + VCM_CAP + 0.3, -20.7, MB_Y + 3.0)

    # open the input-side plate to the switch drain
    draw.box("M5", AP_ENTRY[0], AP_ENTRY[1], HOLD_CAP_X - 0.3, AP_ENTRY[3])
    draw.stack("M4", "M5", AP_ENTRY[0], AP_ENTRY[1], AP_ENTRY[0] + 1.5, AP_ENTRY[3])

    # run the input-side plate down to the hold short
    draw.box("M5", -4.2, 6.0, -2.5, HOLD_CAP_Y)
    draw.stack("M1", "M5", -4.2, 6.0, -2.7, 11.0)
    return cell, {"gate": gate}


def sampling_network(layout):
    cell = layout.create_cell("sampling_network")
    draw = Drawing(layout, cell)
    side, points = sampling_side(layout)
    draw.place(side, 0, 0)
    draw.place(side, 0, 0, flip_x=True)

    # join the bottom-plate switch gates (p1e)
    gate = points["gate"]
    for sign in (1, -1):
        mirror = Drawing(layout, cell, mirror=sign < 0)
        mirror.cut_array("V1", 0.19, 0.29, gate[0] + 0.06, gate[1] + 0.035, gate[2] - 0.06, gate[3] - 0.035)
    draw.box("M2", gate[0], gate[1] + 0.01, -gate[0], gate[3] + 0.01)

    # place the vcm decoupling capacitor
    vcm = pcell(layout, "cmim", w=f"{VCM_CAP}u", l=f"{VCM_CAP}u")
    draw.place(vcm, -VCM_CAP / 2, VCM_CAP_Y)

    # place the hold short, NMOS below and PMOS above
    ms_n, n_bars = wired_mos(layout, "sampling_msn", "nmos", 8, 4)
    ms_p, p_bars = wired_mos(layout, "sampling_msp", "pmos", 16, 8)
    n_x = -n_bars["width"] / 2
    p_x = -p_bars["width"] / 2
    draw.place(ms_n, n_x, MS_N_Y)
    draw.place(ms_p, p_x, MS_P_Y)
    hold_short = {}
    for name, bars, x, y in (("n", n_bars, n_x, MS_N_Y), ("p", p_bars, p_x, MS_P_Y)):
        hold_short[name] = {key: moved(bars[key], x, y) for key in ("gate", "source", "drain")}
        source = hold_short[name]["source"]
        drain = hold_short[name]["drain"]
        # join the sources to ap (left) and the drains to an (right)
        draw.box("M1", -2.8, source[1], source[0] + 0.1, source[3])
        draw.box("M2", drain[2] - 0.1, drain[1], 2.8, drain[3])
    for mirror in (False, True):
        Drawing(layout, cell, mirror=mirror).box("M2", -4.2, 6.0, -2.7, 13.2)

    # tie the hold short's NMOS to the substrate and its PMOS well to vddclk
    tie = pcell(layout, "ptap1", w="1u", l="1u")
    draw.place(tie, -0.5, 5.0)
    draw.stack("M1", "M5", -0.5, 5.0, 0.5, 6.0)
    well_tie = pcell(layout, "ntap1", w="1u", l="1u")
    draw.place(well_tie, -0.5, NTAP_Y)
    draw.box("NWell", p_x - 0.31, MS_P_Y - 0.31, -p_x + 0.31, NTAP_Y + 1.24)
    draw.stack("M1", "M3", -0.5, NTAP_Y, 0.5, NTAP_Y + 1.0)
    return cell, {
        "p1e": (gate[0], gate[1], -gate[0], gate[3]),
        "p2": hold_short["n"]["gate"],
        "p2b": hold_short["p"]["gate"],
        "vddclk": (-0.5, NTAP_Y, 0.5, NTAP_Y + 1.0),
        "outp": (HOLD_CAP_X + 1.0, HOLD_CAP_Y + 1.0, HOLD_CAP_X + HOLD_CAP - 1.0, HOLD_CAP_Y + HOLD_CAP - 1.0),
        "vcm": (-VCM_CAP / 2 + 1.0, VCM_CAP_Y + 1.0, VCM_CAP / 2 - 1.0, VCM_CAP_Y + VCM_CAP - 1.0),
        "ap_entry": AP_ENTRY,
    }


def new_layout():
    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    return layout


# Core frame: the P half's right edge lies HALF_X left of the axis, and the sampling network is
# lowered by NETWORK_Y so that its hold capacitors clear the A-side straps.
HALF_X = -33.0
NETWORK_Y = -2.0
METAL_NAMES = {"Metal1": "M1", "Metal2": "M2", "Metal3": "M3", "Metal4": "M4", "Metal5": "M5", "TopMetal1": "TM1"}
SHARED = ["vb", "use_a", "use_b", "gnd_a", "gnd_b", "refb_a", "refb_b", "pd", "vddclk", "vss"]


def switch_half(layout):
    import bootstrap_switch
    return bootstrap_switch.build(layout, labels=False), bootstrap_switch


def th_core(layout):
    cell = layout.create_cell("th_core")
    draw = Drawing(layout, cell)
    half, module = switch_half(layout)
    network, points = sampling_network(layout)
    points = {key: moved(box, dy=NETWORK_Y) for key, box in points.items()}
    draw.place(half, HALF_X, 0.0)
    draw.place(half, -HALF_X, 0.0, flip_x=True)
    draw.place(network, 0.0, NETWORK_Y)
    pins = {net: (METAL_NAMES[metal], moved(box, dx=HALF_X)) for net, (metal, box) in module.PINS.items()}

    # continue every shared strap over the sampling network
    # The straps carry clock phases, so none may run under a hold capacitor's input-side plate.
    hold_bottom = HOLD_CAP_Y - 0.6 + NETWORK_Y
    hold_top = HOLD_CAP_Y + HOLD_CAP + 0.6 + NETWORK_Y
    for net, metal, box in module.STRAPS:
        if box[3] > hold_bottom and box[1] < hold_top:
            raise RuntimeError(f"the {net} strap of bootstrap_switch runs under a hold capacitor")
        draw.box(METAL_NAMES[metal], HALF_X - 0.5, box[1], -HALF_X + 0.5, box[3])

    # join each half's drain to its hold capacitor
    metal, drain = pins["a"]
    entry = points["ap_entry"]
    for mirror in (Drawing(layout, cell), Drawing(layout, cell, mirror=True)):
        mirror.box(metal, entry[0], drain[1], drain[0], drain[3])
        mirror.box(metal, entry[0], drain[1], entry[0] + 1.5, entry[3])

    # tie the vcm capacitor's bottom plate to the B-side vss strap
    vss_strap = min((box for net, metal, box in module.STRAPS if net == "vss"), key=lambda box: box[1])
    plate_bottom = VCM_CAP_Y - 0.6 + NETWORK_Y
    for x in (-20.0, 16.0):
        draw.box("M5", x, vss_strap[1], x + 4.0, plate_bottom + 0.5)
        draw.stack("M4", "M5", x, vss_strap[1], x + 4.0, vss_strap[3])

    # lift the hold short's well tie to the A-side vddclk strap
    vddclk_strap = max((box for net, metal, box in module.STRAPS if net == "vddclk"), key=lambda box: box[1])
    well = points["vddclk"]
    draw.box("M3", -0.3, well[1], 0.3, vddclk_strap[3])
    draw.stack("M3", "M4", -0.5, vddclk_strap[1], 0.5, vddclk_strap[3])

    # label the ports
    labels = {
        "inp": pins["in"], "inn": (pins["in"][0], flipped(pins["in"][1])),
        "gate_p": pins["gate"], "gate_n": (pins["gate"][0], flipped(pins["gate"][1])),
        "outp": ("TM1", points["outp"]), "outn": ("TM1", flipped(points["outp"])),
        "vcm": ("TM1", points["vcm"]), "p1e": ("M2", points["p1e"]),
        "p2": ("M1", points["p2"]), "p2b": ("M1", points["p2b"]),
    }
    for net in SHARED:
        labels[net] = pins[net]
    for net, (metal, box) in labels.items():
        draw.label(metal, net, *centre(box))
    return cell


def network_alone(layout):
    cell, points = sampling_network(layout)
    draw = Drawing(layout, cell)
    for name, metal in (("p1e", "M2"), ("p2", "M1"), ("p2b", "M1"), ("vddclk", "M3"), ("outp", "TM1"), ("vcm", "TM1")):
        draw.label(metal, name, *centre(points[name]))
    draw.label("TM1", "outn", *centre(flipped(points["outp"])))
    draw.label("M5", "vss", 0.0, 5.3)
    draw.label("M4", "ap", *centre(points["ap_entry"]))
    draw.label("M4", "an", *centre(flipped(points["ap_entry"])))
    return cell


def write_gds(name, draw):
    """Draw a cell with draw(layout) and write it to build/gds/NAME.gds"""
    layout = new_layout()
    print(f"drawing {name}")
    top = draw(layout)
    output = ROOT / "build" / "gds" / f"{name}.gds"
    output.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(output))
    box = top.dbbox()
    print(f"wrote {output.relative_to(ROOT)} ({box.width():.1f} um by {box.height():.1f} um)")


def main():
    parser = argparse.ArgumentParser(description="Draw the Cutwell core")
    parser.add_argument("--cell", choices=["th_core", "sampling_network"], default="th_core")
    arguments = parser.parse_args()
    write_gds(arguments.cell, th_core if arguments.cell == "th_core" else network_alone)


if __name__ == "__main__":
    main()
