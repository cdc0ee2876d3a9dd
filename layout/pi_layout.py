#!/usr/bin/env python3
# ======================================================================
# pi_layout.py  Fine interpolator layout from the kit's PCells
# ======================================================================

import os
import sys

KIT_PYTHON = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/python")
sys.path[:0] = [KIT_PYTHON, os.path.join(KIT_PYTHON, "pycell4klayout-api/source/python")]

import pya  # noqa: F401  (the kit's PCell library registers itself through pya)
import sg13g2_pycell_lib  # noqa: F401
import klayout.db as db

# ======================================================================
# Device sizes
# ======================================================================

# Every device of cells/pi.spice by subcircuit and name: total w (um), ng
# and l (um). A resize is an edit here and a rerun. A finger under 0.3 um
# must stay on the 10 nm grid, since the PCell leaves it without contacts
# otherwise. Wider fingers need only the 5 nm grid. The starving devices
# have few wide fingers, at most 15 um (P) and 8 um (N) for the reasons
# given in cells/pi.spice.
SIZES = {
    "pi_copy.xmp_starve":   (75,    5,  0.5),
    "pi_copy.xmn_starve":   (48,    6,  0.5),
    "pi_copy.xmp_xa":       (0.75,  1,  0.13),
    "pi_copy.xmp_xb":       (0.3,   1,  0.13),
    "pi_copy.xmn_xa":       (0.6,   1,  0.13),
    "pi_copy.xmn_xb":       (1.2,   1,  0.13),
    "pi_copy.xmp_ya":       (1.5,   1,  0.13),
    "pi_copy.xmp_yb":       (0.75,  1,  0.13),
    "pi_copy.xmn_ya":       (1.8,   1,  0.13),
    "pi_copy.xmn_yb":       (1.8,   1,  0.13),

    "pi_head.xmp_starve":   (480,   32, 0.5),
    "pi_head.xmn_starve":   (144,   18, 0.5),
    "pi_head.xmp_a":        (4.8,   8,  0.13),
    "pi_head.xmp_b":        (0.3,   1,  0.13),
    "pi_head.xmn_a":        (4,     8,  0.13),
    "pi_head.xmn_b":        (12,    4,  0.13),

    "pi_bit0.xmp_early":    (0.96,  1,  0.13),
    "pi_bit0.xmp_en_e":     (1.44,  1,  0.13),
    "pi_bit0.xmn_en_e":     (0.94,  1,  0.13),
    "pi_bit0.xmn_early":    (0.62,  1,  0.13),
    "pi_bit0.xmp_late":     (0.96,  1,  0.13),
    "pi_bit0.xmp_en_l":     (1.44,  1,  0.13),
    "pi_bit0.xmn_en_l":     (0.94,  1,  0.13),
    "pi_bit0.xmn_late":     (0.62,  1,  0.13),

    "pi_bit1.xmp_early":    (0.98,  1,  0.13),
    "pi_bit1.xmp_en_e":     (1.5,   1,  0.13),
    "pi_bit1.xmn_en_e":     (0.75,  1,  0.13),
    "pi_bit1.xmn_early":    (0.5,   1,  0.13),
    "pi_bit1.xmp_late":     (0.98,  1,  0.13),
    "pi_bit1.xmp_en_l":     (1.5,   1,  0.13),
    "pi_bit1.xmn_en_l":     (0.75,  1,  0.13),
    "pi_bit1.xmn_late":     (0.5,   1,  0.13),

    "pi_bit2.xmp_early":    (0.99,  1,  0.13),
    "pi_bit2.xmp_en_e":     (1.5,   1,  0.13),
    "pi_bit2.xmn_en_e":     (0.69,  1,  0.13),
    "pi_bit2.xmn_early":    (0.45,  1,  0.13),
    "pi_bit2.xmp_late":     (0.99,  1,  0.13),
    "pi_bit2.xmp_en_l":     (1.5,   1,  0.13),
    "pi_bit2.xmn_en_l":     (0.69,  1,  0.13),
    "pi_bit2.xmn_late":     (0.45,  1,  0.13),

    "pi_bit3.xmp_early":    (1.04,  1,  0.13),
    "pi_bit3.xmp_en_e":     (1.57,  1,  0.13),
    "pi_bit3.xmn_en_e":     (0.75,  1,  0.13),
    "pi_bit3.xmn_early":    (0.5,   1,  0.13),
    "pi_bit3.xmp_late":     (1.04,  1,  0.13),
    "pi_bit3.xmp_en_l":     (1.57,  1,  0.13),
    "pi_bit3.xmn_en_l":     (0.75,  1,  0.13),
    "pi_bit3.xmn_late":     (0.5,   1,  0.13),

    "pi_bit4.xmp_early":    (1.12,  1,  0.13),
    "pi_bit4.xmp_en_e":     (1.68,  1,  0.13),
    "pi_bit4.xmn_en_e":     (0.86,  1,  0.13),
    "pi_bit4.xmn_early":    (0.56,  1,  0.13),
    "pi_bit4.xmp_late":     (1.12,  1,  0.13),
    "pi_bit4.xmp_en_l":     (1.68,  1,  0.13),
    "pi_bit4.xmn_en_l":     (0.86,  1,  0.13),
    "pi_bit4.xmn_late":     (0.56,  1,  0.13),

    "pi_bit5.xmp_early":    (1.25,  1,  0.13),
    "pi_bit5.xmp_en_e":     (1.86,  1,  0.13),
    "pi_bit5.xmn_en_e":     (0.99,  1,  0.13),
    "pi_bit5.xmn_early":    (0.66,  1,  0.13),
    "pi_bit5.xmp_late":     (1.25,  1,  0.13),
    "pi_bit5.xmp_en_l":     (1.86,  1,  0.13),
    "pi_bit5.xmn_en_l":     (0.99,  1,  0.13),
    "pi_bit5.xmn_late":     (0.66,  1,  0.13),

    "pi_bit6.xmp_early":    (1.38,  1,  0.13),
    "pi_bit6.xmp_en_e":     (2.1,   1,  0.13),
    "pi_bit6.xmn_en_e":     (1.2,   1,  0.13),
    "pi_bit6.xmn_early":    (0.8,   1,  0.13),
    "pi_bit6.xmp_late":     (1.38,  1,  0.13),
    "pi_bit6.xmp_en_l":     (2.1,   1,  0.13),
    "pi_bit6.xmn_en_l":     (1.2,   1,  0.13),
    "pi_bit6.xmn_late":     (0.8,   1,  0.13),

    "pi_bit7.xmp_early":    (1.41,  1,  0.13),
    "pi_bit7.xmp_en_e":     (2.13,  1,  0.13),
    "pi_bit7.xmn_en_e":     (1.79,  1,  0.13),
    "pi_bit7.xmn_early":    (1.18,  1,  0.13),
    "pi_bit7.xmp_late":     (1.41,  1,  0.13),
    "pi_bit7.xmp_en_l":     (2.13,  1,  0.13),
    "pi_bit7.xmn_en_l":     (1.79,  1,  0.13),
    "pi_bit7.xmn_late":     (1.18,  1,  0.13),

    "pi.xmp_inv0":          (0.3,   1,  0.13),
    "pi.xmn_inv0":          (0.2,   1,  0.13),
    "pi.xmp_inv1":          (0.3,   1,  0.13),
    "pi.xmn_inv1":          (0.2,   1,  0.13),
    "pi.xmp_inv2":          (0.3,   1,  0.13),
    "pi.xmn_inv2":          (0.2,   1,  0.13),
    "pi.xmp_inv3":          (0.3,   1,  0.13),
    "pi.xmn_inv3":          (0.2,   1,  0.13),
    "pi.xmp_inv4":          (0.3,   1,  0.13),
    "pi.xmn_inv4":          (0.2,   1,  0.13),
    "pi.xmp_inv5":          (0.3,   1,  0.13),
    "pi.xmn_inv5":          (0.2,   1,  0.13),
    "pi.xmp_inv6":          (0.3,   1,  0.13),
    "pi.xmn_inv6":          (0.2,   1,  0.13),
    "pi.xmp_sharp":         (10.4,  4,  0.13),
    "pi.xmn_sharp":         (3.6,   2,  0.13),
    "pi.xmp_out":           (17,    10, 0.13),
    "pi.xmn_out":           (7.5,   5,  0.13),
}

# ======================================================================
# Placement
# ======================================================================

# A group is a row of PMOS-over-NMOS pairs, each pair at one x. A device is
# (size key, first column's net, gate, second column's net), its columns
# alternating between the two nets. The pairs line up gates and drains of
# one net, so that one vertical wire serves both rows. A pair marked True
# lays its first column on the last one of the pair before: a bit's two
# enable devices are equal and share their blend drain.

# Starving devices of the head and the copies, left of the early and late
# span. Their rails reach the NAND devices on far-side lines. The PMOS
# fingers are far taller than the rest of the row, so the far-side lines and
# the vdd rail cross them on Metal2. Columns of well and substrate ties (TIE)
# on both sides of the head's and after the copies' keep every finger within
# the latch-up distance of a tie.
TIE = None
STARVERS = [
    TIE,
    (("pi_head.xmp_starve", "vdd", "pbias", "head_p"), ("pi_head.xmn_starve", "vss", "nbias", "head_n"), False),
    TIE,
] + [
    (("pi_copy.xmp_starve", "vdd", "pbias", f"copy{k}_p"), ("pi_copy.xmn_starve", "vss", "nbias", f"copy{k}_n"), False)
    for k in range(4)
] + [TIE]
RAILS = {"head_p": "xhead.rail_p", "head_n": "xhead.rail_n"}
RAILS.update({f"copy{k}_{row}": f"xcopy{k}.rail_{row}" for k in range(4) for row in "pn"})

HEAD = [
    (("pi_head.xmp_a", "rail_p", "in",  "early"), ("pi_head.xmn_a", "stack",  "in",  "early"), False),
    (("pi_head.xmp_b", "rail_p", "vdd", "early"), ("pi_head.xmn_b", "rail_n", "vdd", "stack"), False),
]

COPY = [
    (("pi_copy.xmp_xb", "rail_p", "vdd",  "mid"),    ("pi_copy.xmn_xb", "rail_n",  "vdd",  "x_stack"), False),
    (("pi_copy.xmp_xa", "mid",    "prev", "rail_p"), ("pi_copy.xmn_xa", "x_stack", "prev", "mid"),     False),
    (("pi_copy.xmp_yb", "rail_p", "vdd",  "next"),   ("pi_copy.xmn_yb", "rail_n",  "vdd",  "y_stack"), False),
    (("pi_copy.xmp_ya", "next",   "mid",  "rail_p"), ("pi_copy.xmn_ya", "y_stack", "mid",  "next"),    False),
]


def bit_pairs(bit):
    """Code inverter, then the early half mirrored by the late half."""
    unit = f"pi_bit{bit}"
    pairs = [
        ((f"{unit}.xmp_early", "vdd",     "early",  "p_early"), (f"{unit}.xmn_early", "vss",     "early",  "n_early"), False),
        ((f"{unit}.xmp_en_e",  "p_early", "fine",   "blend"),   (f"{unit}.xmn_en_e",  "n_early", "fine_b", "blend"),   False),
        ((f"{unit}.xmp_en_l",  "blend",   "fine_b", "p_late"),  (f"{unit}.xmn_en_l",  "blend",   "fine",   "n_late"),  True),
        ((f"{unit}.xmp_late",  "p_late",  "late",   "vdd"),     (f"{unit}.xmn_late",  "n_late",  "late",   "vss"),     False),
    ]
    if bit < 7:
        pairs.insert(0, ((f"pi.xmp_inv{bit}", "vdd", "fine", "fine_b"), (f"pi.xmn_inv{bit}", "vss", "fine", "fine_b"), False))
    return pairs


# The output inverter comes first, so that the sharp inverter's blend tap
# falls near the middle of the blend columns.
BUFFER = [
    (("pi.xmp_out",   "vdd", "sharp", "out"),   ("pi.xmn_out",   "vss", "sharp", "out"),   False),
    (("pi.xmp_sharp", "vdd", "blend", "sharp"), ("pi.xmn_sharp", "vss", "blend", "sharp"), False),
]

# Left to right, with each group's nets mapped to the block's
GROUPS = [("starvers", STARVERS, RAILS), ("xhead", HEAD, {})]
GROUPS += [(f"xcopy{k}", COPY, {"prev": "early", "next": "late"}) for k in range(4)]
for bit in range(8):
    if bit == 4:
        GROUPS.append(("buffer", BUFFER, {}))
    codes = {"fine": f"fine{bit}", "fine_b": f"fine_b{bit}"} if bit < 7 else {"fine": "vss", "fine_b": "vdd"}
    GROUPS.append((f"xbit{bit}", bit_pairs(bit), codes))

BLOCK_NETS = {*RAILS.values(), "in", "early", "late", "blend", "sharp", "out", "pbias", "nbias", "vdd", "vss",
              *(f"fine{k}" for k in range(7)), *(f"fine_b{k}" for k in range(7))}

# Far side of the rows, away from the channel. Inner nodes of neighbouring
# columns are strapped there in Metal1, and nets of one row run there on
# Metal2 lines. The starving gates sit there too, on Metal3 bias lines, so
# the channel carries only nets that both rows share.
FAR_STRAPS = {"p_early", "p_late", "n_early", "n_late", "x_stack", "y_stack"}
FAR_LINES = ("rail_p", "rail_n", "stack")
FAR_GATES = ("pbias", "nbias")
BLEND = "blend"

# ======================================================================
# Channel
# ======================================================================

# Metal3 tracks, top (PMOS side) to bottom: width, space below. Early and
# late have no neighbour on their outer side. A group's own nets share the
# middle tracks, each over its group's length only. Blend runs on Metal5
# over the gap between them, away from early and late.
TRACKS = [
    ("late",    0.29, 0.45),
    ("middle0", 0.29, 0.25),
    ("middle1", 0.29, 0.45),
    ("early",   0.29, 0.0),
]
OWN_TRACKS = ["middle0", "middle1"]

# ======================================================================
# Rules and layers
# ======================================================================

GRID         = 0.005
PAD          = 0.29          # via landing, 0.05 around a 0.19 via
VIA          = 0.19
LONG_PAD     = 0.5           # lone Metal2 to Metal4 pad, minimum area
PAIR_SPACE   = 0.24
GROUP_SPACE  = 1.6           # room for a group's supply straps
GROUP_GAP    = 0.7           # no straps, clear of pSD.b
BAR_NEAR     = 0.18
BAR_FAR      = 0.54
GATE         = (BAR_NEAR + BAR_FAR) / 2
CHANNEL_P    = 1.0
CHANNEL_N    = 0.6
FAR_SPACE    = 0.3
LINE         = 0.3
HEAD_RAIL    = 3.0
BIAS_LINE    = 0.4
BLEND_LINE   = 0.29
TAP_ROOM     = 0.56          # blend tap, left of the sharp inverter
RAIL         = 1.6
TAP_GAP      = 1.0           # over NBL.f
TIE_WIDTH    = 1.0           # NBL.a
TIE_SPACE    = 1.0
CROSSING     = 10.0          # taller starving devices cross their rail
MIN_SPACE    = 0.21          # Metal2 to Metal5

LAYERS = {
    "activ": (1, 0), "poly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0),
    "m3": (30, 0), "via3": (49, 0), "m4": (50, 0), "via4": (66, 0), "m5": (67, 0),
    "m2_text": (10, 25), "m3_text": (30, 25), "boundary": (189, 0),
}
VIAS = {("m1", "m2"): "via1", ("m2", "m3"): "via2", ("m3", "m4"): "via3", ("m4", "m5"): "via4"}
METALS = ["m1", "m2", "m3", "m4", "m5"]


def snap(value):
    return round(value / GRID) * GRID


class Drawing:
    def __init__(self, layout, cell):
        self.layout, self.cell = layout, cell
        self.index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}
        self.verticals = []

    def box(self, layer, x1, y1, x2, y2):
        box = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
        self.cell.shapes(self.index[layer]).insert(box)

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.DText(text, snap(x), snap(y)))

    def stack(self, x, y, low, high, grow=1):
        """Vias from `low` to `high` at one point; inner pads grow up (1) or down (-1)."""
        levels = METALS[METALS.index(low):METALS.index(high) + 1]
        for lower, upper in zip(levels, levels[1:]):
            self.square(VIAS[lower, upper], x, y, VIA)
        for level in levels:
            if level in (low, high):
                self.square(level, x, y, PAD)
            else:
                start = y - grow * PAD / 2
                self.box(level, x - PAD / 2, start, x + PAD / 2, start + grow * LONG_PAD)

    def vertical(self, layer, x, y1, y2, net, width=0.2):
        """A vertical wire, kept for the crossing check."""
        # A short one is as wide as its end pads, which leaves no notch.
        if abs(y2 - y1) < PAD + 0.3:
            width = max(width, PAD)
        self.box(layer, x - width / 2, y1, x + width / 2, y2)
        self.verticals.append((layer, x, min(y1, y2) - PAD / 2, max(y1, y2) + PAD / 2, net, max(width, PAD)))


def check_crossings(drawing):
    """Stop on two vertical wires of different nets too close on one layer."""
    by_layer = {}
    for wire in drawing.verticals:
        by_layer.setdefault(wire[0], []).append(wire)
    clashes = []
    for wires in by_layer.values():
        wires.sort(key=lambda wire: wire[1])
        for number, (layer, x, y1, y2, net, width) in enumerate(wires):
            for other in wires[number + 1:]:
                if other[1] - x >= 2.0:
                    break
                near = other[1] - x < (width + other[5]) / 2 + MIN_SPACE - 1e-6
                overlap = other[2] < y2 + MIN_SPACE and y1 < other[3] + MIN_SPACE
                if near and overlap and other[4] != net:
                    clashes.append(f"{layer} {net} and {other[4]} at x {x:.3f}, {other[1]:.3f}")
    if clashes:
        sys.exit("wires cross:\n  " + "\n  ".join(clashes))


# ======================================================================
# Devices
# ======================================================================

class Device:
    """One PCell with its columns and fingers in its own coordinates."""

    def __init__(self, layout, key, first, gate, second):
        w, ng, l = SIZES[key]
        step = 0.01 if w / ng < 0.3 else GRID
        if abs(w / ng / step - round(w / ng / step)) > 1e-6:
            sys.exit(f"{key}: finger width {w / ng:g} um is off the {step * 1000:g} nm grid")
        kind = "pmos" if ".xmp_" in key else "nmos"
        self.key, self.nets, self.size = key, (first, gate, second), (w / ng, l)
        self.pcell = layout.create_cell(kind, "SG13_dev", {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})

        def boxes(layer):
            found = {}
            for shape in self.pcell.shapes(layout.layer(*LAYERS[layer])).each():
                if shape.is_box():
                    found[shape.dbox.left, shape.dbox.right] = shape.dbox
            return sorted(found.values(), key=lambda box: box.left)

        activ = boxes("activ")
        self.bottom, self.top = min(b.bottom for b in activ), max(b.top for b in activ)
        self.width = max(b.right for b in activ)
        self.columns, self.fingers = boxes("m1"), boxes("poly")


def place(drawing, device, x, row, rows, net_of, pins):
    """Draw a device with its left active edge at x, and list its pins."""
    first, gate, second = (net_of(name) for name in device.nets)
    edge = rows[row]
    dy = edge - device.bottom if row == "p" else edge - device.top
    toward = -1 if row == "p" else 1
    drawing.cell.insert(db.DCellInstArray(device.pcell.cell_index(), db.DTrans(db.DVector(x, dy))))

    # Gate bar, contact under the first finger
    far_gate = gate in FAR_GATES
    side = -toward if far_gate else toward
    base = (device.top + dy if row == "p" else device.bottom + dy) if far_gate else edge
    gate_x, gate_y = x + device.fingers[0].center().x, base + side * GATE
    if gate == BLEND:
        # The blend tap stands left of the sharp inverter, clear of its
        # drains' Metal4.
        gate_x = x + device.fingers[0].left - 0.45
    left = min(x + device.fingers[0].left, gate_x - 0.15)
    right = max(x + device.fingers[-1].right, gate_x + 0.15)
    drawing.box("poly", left, base + side * BAR_NEAR, right, base + side * BAR_FAR)
    for finger in device.fingers:
        end = finger.top + dy if (row == "p") == far_gate else finger.bottom + dy
        if abs(end - (base + side * BAR_NEAR)) > GRID / 2:
            drawing.box("poly", x + finger.left, end, x + finger.right, base + side * BAR_NEAR)
    drawing.square("cont", gate_x, gate_y, 0.16)
    drawing.box("m1", gate_x - PAD / 2, gate_y - 0.165, gate_x + PAD / 2, gate_y + 0.165)
    if far_gate:
        drawing.stack(gate_x, gate_y, "m1", "m3", grow=-side)
        pins.append({"row": row, "net": gate, "x": gate_x, "y": gate_y, "kind": "bias"})
    else:
        drawing.square("via1", gate_x, gate_y, VIA)
        drawing.box("m2", gate_x - PAD / 2, gate_y - side * PAD / 2, gate_x + PAD / 2, gate_y + side * (LONG_PAD - PAD / 2))
        pins.append({"row": row, "net": gate, "x": gate_x, "y": gate_y, "kind": "gate"})

    # Columns
    for number, column in enumerate(device.columns):
        net = first if number % 2 == 0 else second
        cx, bottom, top = x + column.center().x, column.bottom + dy, column.top + dy
        far = top if row == "p" else bottom
        near = bottom if row == "p" else top
        pin = {"row": row, "net": net, "x": cx, "far": far, "kind": "column", "left": x + column.left,
               "right": x + column.right}
        local = net.split(".")[-1]
        if net == ("vdd" if row == "p" else "vss"):
            rail = rows[net + "_rail"]
            under = min(near, far) < rail - 0.8 and rail + 0.8 < max(near, far)
            if not under:
                drawing.box("m1", x + column.left, far + toward * 0.1, x + column.right, rail)
            if device.key.endswith("_starve"):
                # The rail is bare Metal2 over the starving devices, and
                # meets each source column in three vias.
                drawing.box("m1", cx - PAD / 2, rail - 0.65, cx + PAD / 2, rail + 0.65)
                for offset in (-0.5, 0.0, 0.5):
                    drawing.square("via1", cx, rail + offset, VIA)
        elif local in FAR_STRAPS:
            pins.append(pin | {"kind": "strap"})
        elif local in FAR_LINES:
            pins.append(pin | {"kind": "riser"})
        else:
            y = near - toward * 0.165
            drawing.box("m1", cx - PAD / 2, near, cx + PAD / 2, near - toward * 0.33)
            drawing.stack(cx, y, "m1", "m5" if net == BLEND else "m4", grow=-toward)
            pins.append(pin | {"y": y})


# ======================================================================
# Block
# ======================================================================

def block_net(group, ports, local):
    """A group's net by its name in the block."""
    if local in ports:
        return ports[local]
    return local if local in BLOCK_NETS else f"{group}.{local}"


def crosses(device):
    """A starving device tall enough to run under the far-side lines and its rail."""
    return device.key.endswith("_starve") and device.top - device.bottom > CROSSING


def far_levels(rows, groups):
    """Far-side line heights by (row, net), with their widths."""
    far_y, widths = {}, {}
    for index, row in enumerate("pn"):
        sign = 1 if row == "p" else -1
        nets = set()
        for name, pairs, ports in GROUPS:
            for pair in pairs:
                if pair is TIE:
                    continue
                _, first, _, second = pair[index]
                nets |= {block_net(name, ports, local) for local in (first, second)}
        nets = sorted(net for net in nets if net.split(".")[-1] in FAR_LINES)

        # Rails and stacks overlap, so each has a level of its own. The
        # head's rails carry the current of its 480 um P and 144 um N
        # starving devices and are 3 um wide. The lines clear every device
        # but the tall starving ones, which they cross.
        devices = [pair[index] for _, pairs, _ in groups for pair in pairs if pair is not TIE]
        tallest = max(device.top - device.bottom for device in devices if not crosses(device))
        near = rows[row] + sign * (tallest + 0.75)
        for net in nets:
            widths[net] = HEAD_RAIL if net.startswith("xhead.rail") else LINE
            far_y[row, net] = near + sign * widths[net] / 2
            near += sign * (widths[net] + FAR_SPACE)
    return far_y, widths


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("pi")
    drawing = Drawing(layout, top)
    groups = [(name, [pair if pair is TIE else (Device(layout, *pair[0]), Device(layout, *pair[1]), pair[2])
                      for pair in pairs], ports)
              for name, pairs, ports in GROUPS]
    fixed = {name for name, _, _ in TRACKS if name not in OWN_TRACKS}
    track_width = {name: width for name, width, _ in TRACKS}

    # ------------------------------------------------------------------
    # Channel, rows, far sides and rails
    # ------------------------------------------------------------------

    track_y, y = {}, CHANNEL_N
    for number, (name, width, space) in enumerate(reversed(TRACKS)):
        y += space if number else 0.0
        track_y[name] = y + width / 2
        y += width
    rows = {"n": 0.0, "p": snap(y + CHANNEL_P)}
    far_y, far_width = far_levels(rows, groups)
    reach_p = max(y + far_width[net] / 2 for (row, net), y in far_y.items() if row == "p")
    reach_n = min(y - far_width[net] / 2 for (row, net), y in far_y.items() if row == "n")
    ntap_y, ptap_y = snap(reach_p + 0.6), snap(reach_n - 1.9)
    rows["vdd_rail"], rows["vss_rail"] = ntap_y + 0.5, ptap_y + 0.5

    # A tall starving device must end, with its gate bar, beyond its rail.
    for _, pairs, _ in groups:
        for pair in (pair for pair in pairs if pair is not TIE):
            for device, row, supply in ((pair[0], "p", "vdd"), (pair[1], "n", "vss")):
                clear = abs(rows[supply + "_rail"] - rows[row]) + RAIL / 2 + 1.0
                if crosses(device) and device.top - device.bottom < clear:
                    sys.exit(f"{device.key}: too short to cross its rail")

    # ------------------------------------------------------------------
    # Groups
    # ------------------------------------------------------------------

    bit_width = max(sum(max(p.width, n.width) + PAIR_SPACE for p, n, _ in pairs)
                    for name, pairs, _ in groups if name.startswith("xbit"))
    extents, risers, straps, bias, blend_xs, ties = {}, {}, {}, [], [], []
    blend_y = (track_y["middle0"] + track_y["middle1"]) / 2
    x = 1.0
    for name, pairs, ports in groups:
        def net_of(local, ports=ports, name=name):
            return block_net(name, ports, local)

        # Devices
        pins, cursor, previous = [], x, None
        for pair in pairs:
            if pair is TIE:
                ties.append(cursor - PAIR_SPACE + TIE_SPACE)
                cursor = ties[-1] + TIE_WIDTH + TIE_SPACE
                continue
            p_device, n_device, shared = pair
            left = cursor
            if p_device.nets[1] == BLEND:
                left += TAP_ROOM
            # A narrow (dogbone) NMOS moves by 30 nm so that the gates line up.
            shift = p_device.fingers[0].center().x - n_device.fingers[0].center().x
            if shared and previous:
                on_p = previous[0] + previous[2].columns[-1].center().x - p_device.columns[0].center().x
                on_n = previous[1] + previous[3].columns[-1].center().x - n_device.columns[0].center().x
                same = previous[2].size == p_device.size and previous[3].size == n_device.size
                if same and abs(on_p + shift - on_n) < 1e-6:
                    left = on_p
            place(drawing, p_device, left, "p", rows, net_of, pins)
            place(drawing, n_device, left + shift, "n", rows, net_of, pins)
            previous = (left, left + shift, p_device, n_device)
            cursor = left + max(p_device.width, n_device.width + shift) + PAIR_SPACE
        right = cursor - PAIR_SPACE
        if name == "starvers":
            tall_right = right
            tall_p = rows["p"] + max(pair[0].top - pair[0].bottom for pair in pairs if pair is not TIE)
            tall_n = rows["n"] - max(pair[1].top - pair[1].bottom for pair in pairs if pair is not TIE)
        if name.startswith("xbit"):
            right = max(right, x + bit_width - PAIR_SPACE)

        # Pins, one for a shared column
        unique = {}
        for pin in pins:
            unique.setdefault((pin["row"], pin["kind"], round(pin["x"], 3)), pin)
        pins = []
        for pin in unique.values():
            if pin["kind"] == "strap":
                straps.setdefault((name, pin["row"], pin["net"]), []).append(pin)
            elif pin["kind"] == "riser":
                risers.setdefault((pin["row"], pin["net"]), []).append(pin)
            elif pin["kind"] == "bias":
                bias.append(pin)
            else:
                pins.append(pin)

        # Own tracks
        track_of = {net: net for net in fixed}
        track_of[BLEND] = None
        free = list(OWN_TRACKS)
        for pin in sorted(pins, key=lambda pin: pin["x"]):
            if pin["net"] not in track_of:
                if not free:
                    sys.exit(f"{name}: no track left for {pin['net']}")
                track_of[pin["net"]] = free.pop(0)

        # Channel wires: one line for a gate or drain of both rows, else a stub
        by_x = {}
        for pin in sorted(pins, key=lambda pin: pin["x"]):
            key = next((key for key in by_x if key[0] == pin["kind"] and abs(key[1] - pin["x"]) < 0.1),
                       (pin["kind"], pin["x"]))
            by_x.setdefault(key, {})[pin["row"]] = pin
        for (kind, _), pair in by_x.items():
            upper, lower = pair.get("p"), pair.get("n")
            metal = "m2" if kind == "gate" else "m4"
            if upper and lower and upper["net"] == lower["net"]:
                net, track = upper["net"], track_of[upper["net"]]
                # The blend drains cross the channel on Metal5, clear of the
                # enable gates' Metal4 stubs beside them, and meet the blend
                # line there.
                if kind == "column" and net == BLEND:
                    metal = "m5"
                drawing.vertical(metal, upper["x"], upper["y"], lower["y"], net)
                drawing.box(metal, upper["x"], lower["y"] - PAD / 2, lower["x"], lower["y"] + PAD / 2)
                if net == BLEND:
                    if kind == "gate":
                        # Up at the PMOS gate, since the middle tracks leave
                        # no room for a Metal3 pad under the blend line
                        drawing.stack(upper["x"], upper["y"], "m2", "m5", grow=-1)
                        drawing.vertical("m5", upper["x"], upper["y"], blend_y, BLEND)
                    blend_xs.append(upper["x"])
                elif track:
                    drawing.stack(upper["x"], track_y[track], *(("m2", "m3") if metal == "m2" else ("m3", "m4")))
                    extents.setdefault((track, net, "" if track in fixed else name), []).append(upper["x"])
                continue
            for pin in (upper, lower):
                if not pin:
                    continue
                layer, track = metal, track_of[pin["net"]]
                if pin is upper and lower and kind == "gate" and track_y[track] < track_y[track_of[lower["net"]]] + 1.0:
                    # This PMOS gate would meet the NMOS gate's stub below it,
                    # so it goes down on Metal4.
                    drawing.stack(pin["x"], pin["y"], "m2", "m4", grow=-1)
                    layer = "m4"
                drawing.vertical(layer, pin["x"], pin["y"], track_y[track], pin["net"])
                drawing.stack(pin["x"], track_y[track], *(("m2", "m3") if layer == "m2" else ("m3", "m4")))
                extents.setdefault((track, pin["net"], "" if track in fixed else name), []).append(pin["x"])

        # Tied gates to their rail on Metal5, past the group
        gap = GROUP_GAP
        for offset, supply in ((0.5, "vdd"), (1.1, "vss")):
            key = (track_of.get(supply), supply, name)
            if key in extents:
                gap = GROUP_SPACE
                strap_x = right + offset
                extents[key].append(strap_x)
                drawing.stack(strap_x, track_y[key[0]], "m3", "m5")
                drawing.vertical("m5", strap_x, track_y[key[0]], rows[supply + "_rail"], supply, width=0.3)
                drawing.stack(strap_x, rows[supply + "_rail"], "m2", "m5")
        x = right + gap
    right_edge = x + 0.5

    # ------------------------------------------------------------------
    # Tracks
    # ------------------------------------------------------------------

    # Early and late take Metal3 tracks of one width and one length, from the
    # head to the last bit, so both edges meet the same wire on the way.
    span = [f(extents[(track, track, "")]) for track in ("early", "late") for f in (min, max)]
    for track in ("early", "late"):
        extents[(track, track, "")] = [min(span), max(span)]

    # The sixteen blend halves meet on one Metal5 line, and the sharp
    # inverter's gates tap it near its centre. It ends at the outer columns
    # and carries no stub.
    ends = [min(blend_xs), max(blend_xs)]
    drawing.box("m5", ends[0] - PAD / 2, blend_y - BLEND_LINE / 2, ends[1] + PAD / 2, blend_y + BLEND_LINE / 2)

    for (track, net, _), xs in extents.items():
        if max(xs) - min(xs) < 0.4:
            xs = [min(xs) - 0.2, max(xs) + 0.2]
        width = track_width[track]
        drawing.box("m3", min(xs) - PAD / 2, track_y[track] - width / 2, max(xs) + PAD / 2, track_y[track] + width / 2)
        if net in ("in", "out") or (net.startswith("fine") and "_b" not in net):
            drawing.label("m3_text", net, min(xs), track_y[track])

    # ------------------------------------------------------------------
    # Far sides
    # ------------------------------------------------------------------

    # Inner node straps
    toward = {"p": 1, "n": -1}
    for (group, row, net), pins in straps.items():
        if len(pins) != 2:
            sys.exit(f"{group}: {net} needs two neighbouring columns")
        first, second = sorted(pins, key=lambda pin: pin["x"])
        edge = max(pin["far"] for pin in pins) if row == "p" else min(pin["far"] for pin in pins)
        bar = edge + toward[row] * 0.25
        for pin in pins:
            drawing.box("m1", pin["left"], pin["far"], pin["right"], bar + toward[row] * 0.2)
        drawing.box("m1", first["left"], bar, second["right"], bar + toward[row] * 0.2)

    # Metal2 lines
    for (row, net), pins in risers.items():
        line_y, width = far_y[row, net], far_width[net]
        xs = [pin["x"] for pin in pins]
        drawing.box("m2", min(xs) - 0.3, line_y - width / 2, max(xs) + 0.3, line_y + width / 2)
        for pin in pins:
            drawing.box("m1", pin["left"], pin["far"], pin["right"], line_y)
            drawing.box("m1", pin["x"] - PAD / 2, line_y - 0.165, pin["x"] + PAD / 2, line_y + 0.165)
            drawing.square("via1", pin["x"], line_y, VIA)

    # Bias lines
    # The bias lines feed gates only. 0.4 um of Metal3 keeps them low in
    # resistance along the starving devices.
    for net in FAR_GATES:
        pins = [pin for pin in bias if pin["net"] == net]
        line_y = max(pin["y"] for pin in pins) if net == "pbias" else min(pin["y"] for pin in pins)
        for pin in pins:
            drawing.box("m3", pin["x"] - PAD / 2, pin["y"], pin["x"] + PAD / 2, line_y)
        xs = [pin["x"] for pin in pins]
        drawing.box("m3", min(xs) - 0.3, line_y - BIAS_LINE / 2, max(xs) + 0.3, line_y + BIAS_LINE / 2)
        drawing.label("m3_text", net, min(xs), line_y)

    # ------------------------------------------------------------------
    # Rails, taps and well
    # ------------------------------------------------------------------

    # The supply rails are 1.6 um of Metal1 and Metal2 with a via every
    # 0.6 um. The head's starving devices draw the largest current from them,
    # about 1.9 mA (vdd) and 1.4 mA (vss) while an edge passes. Over the
    # starving devices they are Metal2 alone, without a tap.
    bare = snap(tall_right + 2.0)
    for rail_y, net, tap in ((rows["vdd_rail"], "vdd", "ntap1"), (rows["vss_rail"], "vss", "ptap1")):
        tap_cell = layout.create_cell(tap, "SG13_dev", {"w": f"{right_edge - 0.5 - bare:g}u", "l": "1u"})
        top.insert(db.DCellInstArray(tap_cell.cell_index(), db.DTrans(db.DVector(bare, rail_y - 0.5))))
        drawing.box("m1", bare - 0.5, rail_y - RAIL / 2, right_edge, rail_y + RAIL / 2)
        drawing.box("m2", 0.0, rail_y - RAIL / 2, right_edge, rail_y + RAIL / 2)
        via_x = bare - 0.1
        while via_x < right_edge - 0.3:
            for dy in (-0.5, 0.0, 0.5):
                drawing.square("via1", via_x, rail_y + dy, VIA)
            via_x += 0.6
        drawing.label("m2_text", net, 0.3, rail_y)

    # Ties beside the starving devices, from the row to the far one of the
    # device's end and its rail
    top_p = max(tall_p, rows["vdd_rail"] + RAIL / 2)
    bottom_n = min(tall_n, rows["vss_rail"] - RAIL / 2)
    for tie_x in ties:
        for tap, bottom, height, rail_y in (("ntap1", rows["p"], top_p - rows["p"], rows["vdd_rail"]),
                                            ("ptap1", bottom_n, rows["n"] - bottom_n, rows["vss_rail"])):
            tap_cell = layout.create_cell(tap, "SG13_dev", {"w": f"{TIE_WIDTH:g}u", "l": f"{height:g}u"})
            top.insert(db.DCellInstArray(tap_cell.cell_index(), db.DTrans(db.DVector(tie_x, bottom))))
            for dy in (-0.5, 0.0, 0.5):
                drawing.square("via1", tie_x + TIE_WIDTH / 2, rail_y + dy, VIA)

    drawing.box("nwell", 0.0, rows["p"] - 0.4, right_edge, ntap_y + 1.5)
    drawing.box("nwell", 0.0, rows["p"] - 0.4, tall_right + 0.5, top_p + 1.0)
    extent = top.dbbox()
    drawing.box("boundary", 0.0, extent.bottom, right_edge, extent.top)
    check_crossings(drawing)
    layout.write(path)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: pi_layout.py OUTPUT.gds")
    build(sys.argv[1])
