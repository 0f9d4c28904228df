import math
import os

import klayout.db as db

LAYERS = {
    "nwell": (64, 20),
    "diff": (65, 20),
    "tap": (65, 44),
    "poly": (66, 20),
    "polyres": (66, 13),
    "licon": (66, 44),
    "li": (67, 20),
    "mcon": (67, 44),
    "met1": (68, 20),
    "via": (68, 44),
    "met2": (69, 20),
    "via2": (69, 44),
    "met3": (70, 20),
    "via3": (70, 44),
    "met4": (71, 20),
    "rpm": (86, 20),
    "capm": (89, 44),
    "nsdm": (93, 44),
    "psdm": (94, 20),
    "npc": (95, 20),
    "lvtn": (125, 44),
}

METALS = ["li", "met1", "met2", "met3", "met4"]

# cut between METALS[i] and METALS[i + 1]: layer, size, space, enclosure
CUTS = [
    ("mcon", 0.17, 0.19, 0.06),
    ("via", 0.15, 0.17, 0.1),
    ("via2", 0.2, 0.2, 0.1),
    ("via3", 0.2, 0.2, 0.1),
]

GRID = 0.005

MOS_KINDS = {
    "nfet_01v8": ("n", False),
    "nfet_01v8_lvt": ("n", True),
    "pfet_01v8": ("p", False),
    "pfet_01v8_lvt": ("p", True),
}


def snap(value):
    return round(value / GRID) * GRID


def snap_down(value):
    return math.floor(value / GRID + 1e-6) * GRID


def fit(start, stop, size, pitch):
    """Positions of the lower edges of as many cuts as fit in [start, stop], centred."""
    count = int(math.floor((stop - start - size) / pitch + 1e-6)) + 1
    if count < 1:
        raise ValueError(f"no room for a {size} um cut in {stop - start:.3f} um")
    span = (count - 1) * pitch + size
    first = start + snap_down((stop - start - span) / 2)
    return [snap(first + index * pitch) for index in range(count)]


class Part:
    """One drawn cell with named terminals, each a list of (layer, DBox) in the cell's own um."""

    names = {}

    def __init__(self, layout, name):
        count = Part.names.get((id(layout), name), 0)
        Part.names[(id(layout), name)] = count + 1
        self.layout = layout
        self.cell = layout.create_cell(name if count == 0 else f"{name}_{count}")
        self.terminals = {}

    def box(self, layer, x1, y1, x2, y2):
        draw(self.layout, self.cell, layer, db.DBox(x1, y1, x2, y2))
        return db.DBox(x1, y1, x2, y2)

    def terminal(self, name, layer, box):
        self.terminals.setdefault(name, []).append((layer, box))


class Placed:
    """Terminals of a placed instance, moved into the parent's um."""

    def __init__(self, part, trans):
        self.part = part
        self.trans = trans
        self.terminals = {
            name: [(layer, trans * box) for layer, box in boxes]
            for name, boxes in part.terminals.items()
        }

    def __getitem__(self, name):
        return self.terminals[name][0][1]

    def bbox(self):
        return self.trans * self.part.cell.dbbox()


def layer_index(layout, layer):
    number, datatype = LAYERS[layer] if isinstance(layer, str) else layer
    return layout.layer(number, datatype)


def draw(layout, cell, layer, box):
    cell.shapes(layer_index(layout, layer)).insert(box)


def place(parent, part, x=0.0, y=0.0, rotation=0, mirror=False):
    trans = db.DCplxTrans(1.0, rotation, mirror, x, y)
    parent.insert(db.DCellInstArray(part.cell.cell_index(), trans))
    return Placed(part, trans)


# cuts and metal


def cut_array(layout, cell, cut, box):
    name, size, space, margin = next(entry for entry in CUTS if entry[0] == cut)
    xs = fit(box.left + margin, box.right - margin, size, size + space)
    ys = fit(box.bottom + margin, box.top - margin, size, size + space)
    for x in xs:
        for y in ys:
            draw(layout, cell, name, db.DBox(x, y, x + size, y + size))


def via_stack(layout, cell, box, bottom, top):
    """Metal from bottom to top over box, with full cut arrays between each pair of levels."""
    low, high = METALS.index(bottom), METALS.index(top)
    for level in range(low, high + 1):
        draw(layout, cell, METALS[level], box)
    for level in range(low, high):
        cut_array(layout, cell, CUTS[level][0], box)


def port(layout, cell, layer, box, name):
    number = LAYERS[layer][0]
    draw(layout, cell, layer, box)
    draw(layout, cell, (number, 16), box)
    text = db.DText(name, db.DTrans(box.center().x, box.center().y))
    cell.shapes(layout.layer(number, 5)).insert(text)



def write(layout, cell, path):
    """Writes the layout to path, making its folder, and reports the cell's size."""
    os.makedirs(os.path.dirname(os.path.abspath(path)), exist_ok=True)
    layout.write(path)
    box = cell.dbbox()
    print(f"{path}: {cell.name} {box.width():.2f} x {box.height():.2f} um")


# body ties


def tap_strip(part, x1, y1, x2, kind, name="b"):
    """Horizontal tap 0.34 tall from x1 to x2 with its bottom at y1; kind 'n' (ntap) or 'p' (ptap)."""
    y2 = snap(y1 + 0.34)
    part.box("tap", x1, y1, x2, y2)
    part.box("nsdm" if kind == "n" else "psdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    contact_y = snap_down(y1 + 0.085)
    for x in fit(x1 + 0.12, x2 - 0.12, 0.17, 0.34):
        part.box("licon", x, contact_y, x + 0.17, contact_y + 0.17)
    part.box("li", x1, y1, x2, y2)
    for x in fit(x1 + 0.06, x2 - 0.06, 0.17, 0.36):
        part.box("mcon", x, contact_y, x + 0.17, contact_y + 0.17)
    box = part.box("met1", x1, y1, x2, y2)
    part.terminal(name, "met1", box)
    return box


def tap(layout, name, length, kind):
    """Stand-alone tap strip of the given length; kind 'n' also draws its n-well. Terminal: b."""
    part = Part(layout, name)
    strip = tap_strip(part, 0, 0, snap(length), kind)
    if kind == "n":
        part.box("nwell", -0.18, -0.18, strip.right + 0.18, strip.top + 0.18)
    return part


# MOS finger array


def contact_column(part, x, licon_ys, li_y, mcon_ys):
    """licon, li and mcon of one source or drain column centred at x."""
    for y in licon_ys:
        part.box("licon", x - 0.085, y, x + 0.085, y + 0.17)
    part.box("li", x - 0.085, li_y[0], x + 0.085, li_y[1])
    for y in mcon_ys:
        part.box("mcon", x - 0.085, y, x + 0.085, y + 0.17)


def mos(layout, name, kind, w, l, nf, dummies=False, taps=("top",), body_is_source=False, rail=0.5):
    """Finger array: gate strap (met1) below, source rail (met1) above, drain band (met2) over the diffusion.

    Terminals: g, s, d and b (one per tap strip; with body_is_source the top tap lies under the source rail).
    """
    polarity, low_vt = MOS_KINDS[kind]
    part = Part(layout, name)
    w, l = snap(w), snap(l)
    pitch = snap(l + 0.28)
    fingers = nf + (2 if dummies else 0)
    length = snap(0.30 + fingers * pitch)
    gap = 0.34 if dummies else 0.28

    # diffusion and implants
    part.box("diff", 0, 0, length, w)
    part.box("psdm" if polarity == "p" else "nsdm", -0.125, -0.125, length + 0.125, w + 0.125)
    if low_vt:
        part.box("lvtn", -0.18, -0.18, length + 0.18, w + 0.18)

    # column nets
    columns = [snap(0.15 + index * pitch) for index in range(fingers + 1)]
    nets = []
    for index in range(fingers + 1):
        real = index - 1 if dummies else index
        real = min(max(real, 0), nf)
        nets.append("s" if real % 2 == 0 else "d")

    # gates
    gates = [snap(0.29 + index * pitch) for index in range(fingers)]
    real_gates = gates[1:-1] if dummies else gates
    for x in real_gates:
        part.box("poly", x, -gap, x + l, w + 0.13)
    bar = (snap(real_gates[0] - 0.1), snap(real_gates[-1] + l + 0.1))
    part.box("poly", bar[0], -gap - 0.27, bar[1], -gap)
    contact_y = snap(-gap - 0.22)
    centres = [snap(x + l / 2) for x in real_gates]
    for centre in centres:
        part.box("licon", snap(centre - 0.085), contact_y, snap(centre + 0.085), contact_y + 0.17)
        part.box("mcon", snap(centre - 0.085), contact_y, snap(centre + 0.085), contact_y + 0.17)
    part.box("li", snap(centres[0] - 0.165), contact_y, snap(centres[-1] + 0.165), contact_y + 0.17)
    part.box("npc", snap(real_gates[0] - 0.2), contact_y - 0.1, snap(real_gates[-1] + l + 0.2), contact_y + 0.27)
    strap = [snap(centres[0] - 0.145), snap(centres[-1] + 0.145)]
    if strap[1] - strap[0] < 0.4:
        strap = [snap_down(centres[0] - 0.2), snap_down(centres[0] - 0.2) + 0.4]
    gate = part.box("met1", strap[0], contact_y - 0.03, strap[1], contact_y + 0.2)
    part.terminal("g", "met1", gate)

    # dummy gates, through a pad above the diffusion
    if dummies:
        for x, outer in ((gates[0], columns[0]), (gates[-1], columns[-1])):
            centre = snap(x + l / 2)
            half = max(l, 0.27) / 2
            part.box("poly", x, -0.13, x + l, w + 0.28)
            part.box("poly", snap(centre - half), w + 0.28, snap(centre + half), w + 0.61)
            part.box("licon", centre - 0.085, w + 0.36, centre + 0.085, w + 0.53)
            part.box("npc", centre - 0.185, w + 0.26, centre + 0.185, w + 0.63)
            part.box("li", centre - 0.085, w + 0.28, centre + 0.085, w + 0.65)
            if outer == columns[0] or nets[-1] == "s":
                part.box("mcon", centre - 0.085, w + 0.36, centre + 0.085, w + 0.53)
            else:
                # odd nf: this dummy ends on a drain column, so its gate goes to that drain in li
                # and the whole dummy is shorted, which LVS drops
                part.box("li", outer - 0.085, snap(max(0.0, w - 0.5)), outer + 0.085, w + 0.65)
                part.box("li", min(centre, outer) - 0.085, w + 0.28, max(centre, outer) + 0.085, w + 0.65)

    # source rail, merged with the top tap when the body is the source
    rail_bottom = snap(w + 0.30)
    rail_top = snap(rail_bottom + rail)
    tap_bottom = snap(w + (0.9 if dummies else 0.5))
    if "top" in taps and body_is_source:
        rail_top = max(rail_top, snap(tap_bottom + 0.34))
    elif "top" in taps:
        tap_bottom = max(tap_bottom, snap(rail_top + 0.2))
    source = part.box("met1", snap(columns[0] - 0.13), rail_bottom, snap(columns[-1] + 0.13), rail_top)
    part.terminal("s", "met1", source)

    # contact columns
    licon_ys = fit(0.06, w - 0.06, 0.17, 0.34)
    li_y = (snap(licon_ys[0] - 0.08), snap(licon_ys[-1] + 0.25))
    mcon_ys = fit(li_y[0], li_y[1], 0.17, 0.36)
    metal_y = [snap(mcon_ys[0] - 0.06), snap(mcon_ys[-1] + 0.23)]
    if metal_y[1] - metal_y[0] < 0.36:
        middle = (metal_y[0] + metal_y[1]) / 2
        metal_y = [snap_down(middle - 0.18), snap_down(middle - 0.18) + 0.36]
    via_ys = fit(metal_y[0] + 0.085, metal_y[1] - 0.085, 0.15, 0.32)
    for x, net in zip(columns, nets):
        contact_column(part, x, licon_ys, li_y, mcon_ys)
        if net == "s":
            part.box("met1", x - 0.13, metal_y[0], x + 0.13, rail_bottom)
        else:
            part.box("met1", x - 0.13, metal_y[0], x + 0.13, metal_y[1])
            for y in via_ys:
                part.box("via", x - 0.075, y, x + 0.075, y + 0.15)
    drains = [x for x, net in zip(columns, nets) if net == "d"]
    drain = part.box("met2", snap(drains[0] - 0.2), via_ys[0] - 0.085, snap(drains[-1] + 0.2), via_ys[-1] + 0.235)
    part.terminal("d", "met2", drain)

    # body taps
    tap_kind = "n" if polarity == "p" else "p"
    strips = []
    if "top" in taps:
        strips.append(tap_strip(part, 0, tap_bottom, length, tap_kind))
    if "bottom" in taps:
        strips.append(tap_strip(part, 0, snap(-gap - 0.62 - 0.34), length, tap_kind))

    # n-well over the p-diffusion and its taps
    if polarity == "p":
        top = max([w] + [strip.top for strip in strips])
        bottom = min([0.0] + [strip.bottom for strip in strips])
        part.box("nwell", -0.18, bottom - 0.18, length + 0.18, top + 0.18)
    return part


# poly resistor


def res_high_po(layout, name, w, l, segments=1, space=0.6):
    """res_high_po of equal straight segments side by side, joined in series by met1 at alternate ends.

    Terminals: a (first segment, bottom) and b (last segment, free end).
    """
    part = Part(layout, name)
    w, l = snap(w), snap(l)
    pitch = snap(w + space)
    height = snap(4.32 + l)
    slot_count = int(math.floor((w - 0.16 + 0.52) / 0.71 + 1e-6))
    slot_span = slot_count * 0.19 + (slot_count - 1) * 0.52
    heads = []
    for index in range(segments):
        x = index * pitch
        part.box("poly", x, 0, x + w, height)
        part.box("polyres", x, 2.16, x + w, 2.16 + l)
        first = snap(x + snap_down((w - slot_span) / 2))
        slots = [snap(first + slot * 0.71) for slot in range(slot_count)]
        ends = []
        for bottom in (0.0, snap(height - 2.16)):
            for slot in slots:
                part.box("licon", slot, bottom + 0.08, slot + 0.19, bottom + 2.08)
                for y in fit(bottom, bottom + 2.16, 0.17, 0.36):
                    part.box("mcon", slot + 0.01, y, slot + 0.18, y + 0.17)
            part.box("li", slots[0], bottom, slots[-1] + 0.19, bottom + 2.16)
            ends.append(part.box("met1", slots[0] - 0.02, bottom, slots[-1] + 0.21, bottom + 2.16))
        heads.append(ends)

    # one implant, rpm and npc box over the string
    span = (segments - 1) * pitch + w
    side = max(0.2, snap((1.27 - span) / 2 + GRID))
    for layer in ("rpm", "psdm", "npc"):
        part.box(layer, -side, -0.2, span + side, height + 0.2)

    # series joins
    for index in range(segments - 1):
        end = 1 if index % 2 == 0 else 0
        left, right = heads[index][end], heads[index + 1][end]
        part.box("met1", left.left, left.bottom, right.right, left.top)
    part.terminal("a", "met1", heads[0][0])
    last_free = 0 if segments % 2 == 0 else 1
    part.terminal("b", "met1", heads[-1][last_free] if segments > 1 else heads[0][1])
    return part


# MIM capacitor


def cap_mim(layout, name, w, l, tab=1.0):
    """cap_mim_m3_1: met3 bottom plate with a tab below (terminal bottom), met4 top plate over capm (terminal top)."""
    part = Part(layout, name)
    w, l = snap(w), snap(l)
    part.box("capm", 0, 0, w, l)
    part.box("met3", -0.14, -0.14, w + 0.14, l + 0.14)
    bottom = part.box("met3", -0.14, snap(-0.14 - tab), w + 0.14, -0.14)
    top = part.box("met4", 0, 0, w, l)
    for x in fit(0.2, w - 0.2, 0.2, 0.4):
        for y in fit(0.2, l - 0.2, 0.2, 0.4):
            part.box("via3", x, y, x + 0.2, y + 0.2)
    part.terminal("top", "met4", top)
    part.terminal("bottom", "met3", bottom)
    return part
