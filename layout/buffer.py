import math
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402
from devices import snap  # noqa: E402

# sizes and nets of spice/ldo_buffer.spice: kind, total w, l, nf, drain, gate, source
# XM29 is an nfet in the pmos row, drawn with vdd as its source on the vdd bar
MOS = {
    "XM1": ("nfet_01v8_lvt", 2, 0.5, 1, "up", "xb", "ntail"),
    "XM2": ("nfet_01v8_lvt", 2, 0.5, 1, "pmirror", "gfb", "ntail"),
    "XM3": ("pfet_01v8_lvt", 30, 0.35, 6, "down", "xb", "ptail"),
    "XM4": ("pfet_01v8_lvt", 30, 0.35, 6, "nmirror", "gfb", "ptail"),
    "XM5": ("nfet_01v8", 26, 1, 4, "ntail", "ib", "vss"),
    "XM29": ("nfet_01v8", 0.42, 0.15, 1, "ptail", "xt", "vdd"),
    "XM6": ("pfet_01v8", 52, 1, 8, "ptail", "pbias", "vdd"),
    "XM7": ("nfet_01v8", 2, 1, 1, "ib", "ib", "vss"),
    "XM8": ("nfet_01v8", 2, 1, 1, "pbias", "ib", "vss"),
    "XM9": ("pfet_01v8", 4, 1, 1, "pbias", "pbias", "vdd"),
    "XM12": ("pfet_01v8_lvt", 6, 0.35, 1, "up", "up", "vdd"),
    "XM13": ("pfet_01v8_lvt", 6, 0.35, 1, "pmirror", "pmirror", "vdd"),
    "XM14": ("pfet_01v8_lvt", 6, 0.35, 1, "down", "pmirror", "vdd"),
    "XM15": ("nfet_01v8_lvt", 8, 0.5, 1, "down", "down", "vss"),
    "XM16": ("nfet_01v8_lvt", 8, 0.5, 1, "nmirror", "nmirror", "vss"),
    "XM17": ("nfet_01v8_lvt", 8, 0.5, 1, "up", "nmirror", "vss"),
    "XM18": ("pfet_01v8_lvt", 18, 0.35, 3, "gf", "up", "vdd"),
    "XM20": ("nfet_01v8_lvt", 24, 0.5, 4, "gf", "down", "vss"),
    "XMTAP": ("nfet_01v8", 0.42, 2, 1, "gfb", "ib", "vss"),
    "XMRG": ("nfet_01v8", 4, 0.15, 1, "gfr", "enp", "vss"),
    "XM21": ("pfet_01v8", 8, 0.15, 2, "gf", "enp", "vdd"),
    "XM22": ("pfet_01v8", 1, 0.15, 1, "up", "enp", "vdd"),
    "XM23": ("pfet_01v8", 1, 0.15, 1, "pmirror", "enp", "vdd"),
    "XM24": ("pfet_01v8", 1, 0.15, 1, "pbias", "enp", "vdd"),
    "XM26": ("nfet_01v8", 1, 0.15, 1, "down", "enn", "vss"),
    "XM27": ("nfet_01v8", 1, 0.15, 1, "nmirror", "enn", "vss"),
    "XM28": ("nfet_01v8", 1, 0.15, 1, "ib", "enn", "vss"),
}

# res_high_po w, total l, ends
RES = {
    "XRF": (0.35, 106, "gfs", "gfb"),
    "XRG": (0.35, 215, "gfb", "gfr"),
}
SEGMENT_MAX = 54.0

# cap_mim_m3_1 w, l
CAP = {
    "XCF": (5.2, 5.2),
    "XCG": (2.85, 2.85),
}

# rows from left to right; the input pairs are drawn interdigitated
PMOS_ROW = [("XM3", "XM4"), "XM29", "XM6", "XM9", "XM24", "XM12", "XM13", "XM14", "XM23", "XM22", "XM18",
            "XM21"]
NMOS_ROW = [("XM1", "XM2"), "XM5", "XM7", "XM8", "XM28", "XM15", "XM16", "XM17", "XM26", "XM27", "XM20",
            "XMTAP", "XMRG"]
WITH_DUMMIES = {"XM5", "XM6", "XM7", "XM8", "XM12", "XM13", "XM14", "XM15", "XM16", "XM18", "XM20"}
GAP = 1.2
PAIR_GAP = 2.6
TRACK = 0.4
TRACK_PITCH = 0.8
WIRE = 0.4
MET3_SPACE = 0.3
CAPM_CLEAR = 1.34
GFS_X = 43.5
PORTS = ("xb", "xt", "ib", "enp", "enn")
TERMINAL_NAMES = {"ib": "ib_buf"}


def box(x1, y1, x2, y2):
    return db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))


def device_polarity(name):
    return devices.MOS_KINDS[MOS[name][0]][0]


def diffusion_length(l, nf, dummies):
    return snap(0.30 + (nf + (2 if dummies else 0)) * snap(l + 0.28))


# interdigitated pair


def pair(layout, name, kind, w, l, nf, body_is_source):
    """Two devices a and b of nf fingers each in one diffusion, with end dummies.

    The a gates join a poly bar below the diffusion and the b gates one above it. Drains a and b
    and the common source run on three met2 bands over the diffusion. Every terminal ends in a
    met3 access square (ga, gb, da, db, s) and the body tap lies above the b bar (terminal b).
    """
    polarity, low_vt = devices.MOS_KINDS[kind]
    part = devices.Part(layout, name)
    w, l = snap(w), snap(l)
    pitch = snap(l + 0.28)
    gap = 0.34
    if nf == 1:
        order, nets = ["a", "b"], ["da", "s", "db"]
    else:
        units = (["a", "b", "b", "a"] * nf)[:nf]
        order = [unit for unit in units for _ in range(2)]
        nets = ["s"]
        for unit in units:
            nets += ["d" + unit, "s"]
    gates = [None] + order + [None]
    nets = [nets[0]] + nets + [nets[-1]]
    length = snap(0.30 + len(gates) * pitch)
    columns = [snap(0.15 + index * pitch) for index in range(len(gates) + 1)]
    xs = [snap(0.29 + index * pitch) for index in range(len(gates))]
    part.length = length

    # diffusion and implants
    part.box("diff", 0, 0, length, w)
    part.box("psdm" if polarity == "p" else "nsdm", -0.125, -0.125, length + 0.125, w + 0.125)
    if low_vt:
        part.box("lvtn", -0.18, -0.18, length + 0.18, w + 0.18)

    # gates, a to the bar below and b to the bar above
    for x, gate in zip(xs, gates):
        if gate == "a":
            part.box("poly", x, -gap, x + l, w + 0.13)
        elif gate == "b":
            part.box("poly", x, -0.13, x + l, snap(w + gap))
    straps = {}
    for gate, bar_y, contact_y in (("a", -gap - 0.27, -gap - 0.22), ("b", w + gap, w + gap + 0.05)):
        bar_y, contact_y = snap(bar_y), snap(contact_y)
        own = [x for x, other in zip(xs, gates) if other == gate]
        part.box("poly", own[0] - 0.1, bar_y, own[-1] + l + 0.1, bar_y + 0.27)
        centres = [snap(x + l / 2) for x in own]
        for centre in centres:
            part.box("licon", centre - 0.085, contact_y, centre + 0.085, contact_y + 0.17)
            part.box("mcon", centre - 0.085, contact_y, centre + 0.085, contact_y + 0.17)
        part.box("li", centres[0] - 0.165, contact_y, centres[-1] + 0.165, contact_y + 0.17)
        part.box("npc", own[0] - 0.2, contact_y - 0.1, own[-1] + l + 0.2, contact_y + 0.27)
        span = [centres[0] - 0.145, centres[-1] + 0.145]
        if span[1] - span[0] < 0.4:
            span = [devices.snap_down(centres[0] - 0.2), devices.snap_down(centres[0] - 0.2) + 0.4]
        straps[gate] = part.box("met1", span[0], contact_y - 0.03, span[1], contact_y + 0.2)

    # dummies, pad on the side away from the neighbour's bar, gate tied in li to the outer column
    licon_ys = devices.fit(0.06, w - 0.06, 0.17, 0.34)
    li_y = (snap(licon_ys[0] - 0.08), snap(licon_ys[-1] + 0.25))
    for x, outer, neighbour in ((xs[0], columns[0], gates[1]), (xs[-1], columns[-1], gates[-2])):
        centre = snap(x + l / 2)
        half = max(l, 0.27) / 2
        if neighbour == "a":
            part.box("poly", x, -0.13, x + l, w + 0.28)
            part.box("poly", snap(centre - half), w + 0.28, snap(centre + half), w + 0.61)
            part.box("licon", centre - 0.085, w + 0.36, centre + 0.085, w + 0.53)
            part.box("npc", centre - 0.185, w + 0.26, centre + 0.185, w + 0.63)
            part.box("li", outer - 0.085, li_y[1] - 0.1, outer + 0.085, w + 0.65)
            part.box("li", min(centre, outer) - 0.085, w + 0.28, max(centre, outer) + 0.085, w + 0.65)
        else:
            part.box("poly", x, -0.28, x + l, w + 0.13)
            part.box("poly", snap(centre - half), -0.61, snap(centre + half), -0.28)
            part.box("licon", centre - 0.085, -0.53, centre + 0.085, -0.36)
            part.box("npc", centre - 0.185, -0.63, centre + 0.185, -0.26)
            part.box("li", outer - 0.085, -0.65, outer + 0.085, li_y[0] + 0.1)
            part.box("li", min(centre, outer) - 0.085, -0.65, max(centre, outer) + 0.085, -0.28)

    # contact columns and the three met2 bands
    mcon_ys = devices.fit(li_y[0], li_y[1], 0.17, 0.36)
    metal_y = (snap(mcon_ys[0] - 0.06), snap(mcon_ys[-1] + 0.23))
    height = devices.snap_down((metal_y[1] - metal_y[0] - 0.4) / 3)
    if height < 0.32:
        raise ValueError(f"{name}: w = {w} leaves no room for three met2 bands")
    bands = {}
    for index, net in enumerate(("da", "s", "db")):
        bottom = snap(metal_y[0] + index * (height + 0.2))
        bands[net] = (bottom, snap(bottom + height))
    for x, net in zip(columns, nets):
        devices.contact_column(part, x, licon_ys, li_y, mcon_ys)
        part.box("met1", x - 0.13, metal_y[0], x + 0.13, metal_y[1])
        for y in devices.fit(bands[net][0] + 0.085, bands[net][1] - 0.085, 0.15, 0.32):
            part.box("via", x - 0.075, y, x + 0.075, y + 0.15)

    # bands run out to access squares beside the diffusion
    reach = {"da": (length + 0.3, length + 0.7), "db": (length + 1.2, length + 1.6), "s": (-0.7, -0.3)}
    for net, (bottom, top) in bands.items():
        own = [x for x, other in zip(columns, nets) if other == net]
        left, right = reach[net]
        middle = snap((bottom + top) / 2)
        part.box("met2", min(own[0] - 0.2, left), bottom, max(own[-1] + 0.2, right), top)
        access = box(left, middle - 0.2, right, middle + 0.2)
        devices.via_stack(layout, part.cell, access, "met2", "met3")
        part.terminal(net, "met3", access)

    # gate access squares, each pushed away from the diffusion
    for gate, strap in straps.items():
        x = strap.left if gate == "a" else strap.right - 0.4
        if gate == "a":
            access = box(x, strap.top - 0.4, x + 0.4, strap.top)
        else:
            access = box(x, strap.bottom, x + 0.4, strap.bottom + 0.4)
        devices.via_stack(layout, part.cell, access, "met1", "met3")
        part.terminal("g" + gate, "met3", access)

    # body tap above the b bar, tied to the source band at the left end when asked
    tap_bottom = snap(w + 1.0)
    strip = devices.tap_strip(part, 0, tap_bottom, length, "n" if polarity == "p" else "p")
    if body_is_source:
        link = box(-0.75, tap_bottom - 0.03, -0.25, tap_bottom + 0.37)
        part.box("met1", link.left, strip.bottom, strip.left + 0.1, strip.top)
        devices.via_stack(layout, part.cell, link, "met1", "met2")
        part.box("met2", -0.7, bands["s"][0], -0.3, link.top)
    if polarity == "p":
        part.box("nwell", -0.18, -0.18, length + 0.18, strip.top + 0.18)
    return part


# wiring bookkeeping


class Wiring:
    """Routed met2 and met3 shapes by net, so that a short between nets stops the script."""

    def __init__(self, part):
        self.part = part
        self.shapes = {"met2": [], "met3": []}

    def add(self, net, layer, shape):
        self.part.box(layer, shape.left, shape.bottom, shape.right, shape.top)
        if layer in self.shapes:
            self.shapes[layer].append((net, shape))

    def stack(self, net, shape, bottom, top):
        devices.via_stack(self.part.layout, self.part.cell, shape, bottom, top)
        low, high = devices.METALS.index(bottom), devices.METALS.index(top)
        for layer in devices.METALS[low:high + 1]:
            if layer in self.shapes:
                self.shapes[layer].append((net, shape))

    def check(self):
        space = {"met2": 0.14, "met3": MET3_SPACE}
        for layer, shapes in self.shapes.items():
            for index, (net, first) in enumerate(shapes):
                grown = first.enlarged(space[layer] - 0.001, space[layer] - 0.001)
                for other, second in shapes[index + 1:]:
                    if other != net and grown.overlaps(second):
                        raise SystemExit(f"buffer: {layer} of {net} {first} meets {other} {second}")


class Pin:
    def __init__(self, net, x, y, row):
        self.net, self.x, self.y, self.row = net, snap(x), snap(y), row


def access_gate(wiring, net, strap, diffusion_middle):
    if strap.center().y < diffusion_middle:
        shape = box(strap.left, strap.top - 0.4, strap.left + 0.4, strap.top)
    else:
        shape = box(strap.left, strap.bottom, strap.left + 0.4, strap.bottom + 0.4)
    wiring.stack(net, shape, "met1", "met3")
    return shape.center()


def access_drain(wiring, net, band, right):
    middle = snap(band.center().y)
    shape = box(right + 0.3, middle - 0.2, right + 0.7, middle + 0.2)
    wiring.add(net, "met2", box(band.right - 0.1, band.bottom, right + 0.7, band.top))
    wiring.stack(net, shape, "met2", "met3")
    return shape.center()


# channel order


def track_order(pins):
    """Nets from the top track down, so that no upper-row drop crosses a lower-row rise."""
    nets = sorted({pin.net for pin in pins})
    above = {net: set() for net in nets}
    for upper in (pin for pin in pins if pin.row == "p"):
        for lower in (pin for pin in pins if pin.row == "n"):
            if upper.net != lower.net and abs(upper.x - lower.x) < WIRE + MET3_SPACE:
                above[upper.net].add(lower.net)
    share = {net: sum(1 if pin.row == "p" else -1 for pin in pins if pin.net == net) for net in nets}
    order, placed = [], set()
    while len(order) < len(nets):
        ready = [net for net in nets if net not in placed
                 and not any(net in above[other] for other in nets if other not in placed)]
        if not ready:
            left = [net for net in nets if net not in placed]
            raise SystemExit(f"buffer: channel order has a cycle among {left}")
        best = max(ready, key=lambda net: (share[net], net))
        order.append(best)
        placed.add(best)
    return order


# draw


def row_parts(layout, row, polarity):
    parts = []
    for entry in row:
        if isinstance(entry, tuple):
            first, second = (MOS[name] for name in entry)
            kind, w, l, nf = first[:4]
            part = pair(layout, "pair_" + "_".join(name.lower() for name in entry), kind, w / nf, l, nf,
                        body_is_source=polarity == "p")
            nets = {"ga": first[5], "gb": second[5], "da": first[4], "db": second[4], "s": first[6]}
            parts.append((entry, part, nets))
        else:
            kind, w, l, nf, drain, gate, source = MOS[entry]
            dummies = entry in WITH_DUMMIES
            own_body = device_polarity(entry) != polarity
            part = devices.mos(layout, entry.lower(), kind, w / nf, l, nf, dummies=dummies,
                               taps=("bottom",) if own_body else ("top",), body_is_source=not own_body)
            part.length = diffusion_length(l, nf, dummies)
            part.w = snap(w / nf)
            parts.append((entry, part, {"g": gate, "d": drain}))
    return parts


def place_row(cell, parts, x_start, rail, mirror):
    """Places a row with every source rail (or the pair's tap) at the rail line."""
    placed, x = [], x_start
    for index, (entry, part, nets) in enumerate(parts):
        if isinstance(entry, tuple):
            w = snap(MOS[entry[0]][1] / MOS[entry[0]][3])
            offset = w + 0.3 if not mirror else w + 1.0
        else:
            offset = part.w + 0.3
        y = rail + offset if mirror else rail - offset
        trans = db.DCplxTrans(1.0, 0, mirror, snap(x), snap(y))
        if cell is not None:
            cell.insert(db.DCellInstArray(part.cell.cell_index(), trans))
        placed.append((entry, devices.Placed(part, trans), nets, snap(x)))
        x = snap(x + part.length + (PAIR_GAP if isinstance(entry, tuple) else GAP))
    return placed


def row_pins(wiring, placed, row):
    pins = []
    for entry, device, nets, x in placed:
        right = x + device.part.length
        if isinstance(entry, tuple):
            for name, net in nets.items():
                centre = device[name].center()
                pins.append(Pin(net, centre.x, centre.y, row))
            continue
        diffusion = device.trans * db.DBox(0, 0, device.part.length, device.part.w)
        if wiring is not None:
            centre = access_gate(wiring, nets["g"], device["g"], diffusion.center().y)
            pins.append(Pin(nets["g"], centre.x, centre.y, row))
            centre = access_drain(wiring, nets["d"], device["d"], right)
            pins.append(Pin(nets["d"], centre.x, centre.y, row))
        else:
            strap = device["g"]
            pins.append(Pin(nets["g"], strap.left + 0.2, 0, row))
            pins.append(Pin(nets["d"], right + 0.5, 0, row))
    return pins


def extent(placed, pins, lowest):
    ys = []
    for entry, device, nets, x in placed:
        bbox = device.bbox()
        ys.append(bbox.bottom if lowest else bbox.top)
    ys += [pin.y + (-0.2 if lowest else 0.2) for pin in pins]
    return min(ys) if lowest else max(ys)


def draw(layout, region, terminals):
    part = devices.Part(layout, "ldo_buffer")
    cell = part.cell
    wiring = Wiring(part)
    top = region.top
    left = region.left

    # pmos row, sources on a vdd bar at the top
    rail_p = snap(top - 1.6)
    p_parts = row_parts(layout, PMOS_ROW, "p")
    p_placed = place_row(cell, p_parts, left + 2.5, rail_p, False)
    p_pins = row_pins(wiring, p_placed, "p")
    vdd_devices = [item for item in p_placed if not isinstance(item[0], tuple)]
    bar_left = vdd_devices[0][3]
    bar_right = vdd_devices[-1][3] + vdd_devices[-1][1].part.length
    vdd_bar = part.box("met1", bar_left, rail_p, bar_right, rail_p + 0.94)
    pfets = [item for item in vdd_devices if device_polarity(item[0]) == "p"]
    bottoms = [item[1].bbox().bottom for item in pfets]
    well_left = pfets[0][3]
    well_right = pfets[-1][3] + pfets[-1][1].part.length
    part.box("nwell", well_left - 0.18, min(bottoms), well_right + 0.18, rail_p + 1.12)

    # gf leaves upwards from the drain access of the last pmos
    gf_pin = [pin for pin in p_pins if pin.net == "gf"][-1]
    gf_exit = box(gf_pin.x - 0.2, gf_pin.y, gf_pin.x + 0.2, top)
    wiring.add("gf", "met3", gf_exit)
    part.terminal("gf", "met3", box(gf_exit.left, top - 0.6, gf_exit.right, top))

    # vdd taken to met4 over the bar
    vdd_x = snap(max(bar_left + 1.0, 4.0))
    vdd_stack = box(vdd_x, rail_p, vdd_x + 10.0, rail_p + 0.94)
    wiring.stack("vdd", vdd_stack, "met1", "met4")
    part.terminal("vdd", "met4", vdd_stack)
    part.terminal("vdd", "met1", vdd_bar)

    # nmos row, mirrored so that its gates face the channel; x positions first
    n_parts = row_parts(layout, NMOS_ROW, "n")
    n_trial = place_row(None, n_parts, left + 2.5, 0.0, True)
    n_right = max(x + device.part.length for entry, device, nets, x in n_trial)
    p_right = max(x + device.part.length for entry, device, nets, x in p_placed)
    x_end = devices.snap_down(GFS_X - CAPM_CLEAR - CAP["XCF"][0] - 3.25)
    column = snap(x_end + 3.2)
    if max(n_right, p_right - 3.0) + 1.0 > x_end:
        raise SystemExit(f"buffer: rows reach {max(n_right, p_right)}, no room for the divider ends at {x_end}")
    gfr_x, gfb_x = snap(x_end + 0.6), snap(x_end + 1.5)
    trial_pins = row_pins(None, n_trial, "n") + [Pin("gfr", gfr_x, 0, "n"), Pin("gfb", gfb_x, 0, "n")]

    # channel
    for name in PORTS:
        trial_pins.append(Pin(name, left + 0.4, 0, "edge"))
    order = track_order(p_pins + trial_pins)
    channel_top = extent(p_placed, p_pins, True) - 0.6
    tracks = {net: snap(channel_top - TRACK / 2 - index * TRACK_PITCH) for index, net in enumerate(order)}
    channel_bottom = channel_top - len(order) * TRACK_PITCH - 0.2

    # nmos row below the channel
    rail_n = snap(channel_bottom - extent(n_trial, [], False) - 0.6)
    n_placed = place_row(cell, n_parts, left + 2.5, rail_n, True)
    n_pins = row_pins(wiring, n_placed, "n")
    n_left = n_placed[0][3]
    vss_bar = part.box("met1", left, rail_n - 0.94, column + CAP["XCG"][0], rail_n)
    part.terminal("vss", "met1", box(left, rail_n - 0.94, left + 1.0, rail_n))
    if n_left < left + 1.0:
        raise SystemExit("buffer: nmos row starts at the region edge")

    # divider strings, rotated so that the segments run along x with every free end on the right
    strings = {}
    bottom = snap(rail_n - 0.94 - 1.5 - 5.5)
    offset = 0.0
    for name in ("XRF", "XRG"):
        width, length, first, last = RES[name]
        count = max(1, math.ceil(length / SEGMENT_MAX - 1e-9))
        count += count % 2
        string = devices.res_high_po(layout, name.lower(), width, snap(length / count), segments=count)
        strings[name] = devices.place(cell, string, x_end, snap(bottom + offset), rotation=90)
        offset += count * snap(width + 0.6)

    # one implant, rpm and npc box over both strings, so that the gap between them is filled
    union = db.DBox()
    for string in strings.values():
        union += string.bbox()
    for layer in ("rpm", "psdm", "npc"):
        part.box(layer, union.left, union.bottom, union.right, union.top)
    heads = {
        "gfs": strings["XRF"]["a"],
        "gfb_f": strings["XRF"]["b"],
        "gfb_g": strings["XRG"]["a"],
        "gfr": strings["XRG"]["b"],
    }
    if RES["XRF"][2:] != ("gfs", "gfb") or RES["XRG"][2:] != ("gfb", "gfr"):
        raise SystemExit("buffer: divider ends differ from the drawn order")
    gfs_y = snap(heads["gfs"].center().y)

    # gfr up to its track
    middle = snap(heads["gfr"].center().y)
    part.box("met1", x_end - 0.1, middle - 0.2, x_end + 0.8, middle + 0.2)
    wiring.stack("gfr", box(gfr_x - 0.2, middle - 0.2, gfr_x + 0.2, middle + 0.2), "met1", "met3")
    n_pins.append(Pin("gfr", gfr_x, middle, "n"))

    # gfb joins both strings, XCF's bottom plate and XCG's top plate
    low = snap(min(heads["gfb_f"].center().y, heads["gfb_g"].center().y))
    high = snap(max(heads["gfb_f"].center().y, heads["gfb_g"].center().y))
    part.box("met1", x_end - 0.1, low - 0.2, gfb_x + 0.2, high + 0.2)
    middle = snap((low + high) / 2)
    wiring.stack("gfb", box(gfb_x - 0.2, middle - 0.2, gfb_x + 0.2, middle + 0.2), "met1", "met3")

    # gfs on met2 under the gfb wire, then up the right edge
    part.box("met1", x_end - 0.1, gfs_y - 0.2, x_end + 0.8, gfs_y + 0.2)
    wiring.stack("gfs", box(x_end + 0.4, gfs_y - 0.2, x_end + 0.8, gfs_y + 0.2), "met1", "met2")
    wiring.add("gfs", "met2", box(x_end + 0.4, gfs_y - 0.2, GFS_X + 0.4, gfs_y + 0.2))
    wiring.stack("gfs", box(GFS_X, gfs_y - 0.2, GFS_X + 0.4, gfs_y + 0.2), "met2", "met3")
    gfs_wire = box(GFS_X, gfs_y - 0.2, GFS_X + 0.4, top)
    wiring.add("gfs", "met3", gfs_wire)
    part.terminal("gfs", "met3", box(GFS_X, top - 0.6, GFS_X + 0.4, top))

    # XCF beside the strings
    width, length = CAP["XCF"]
    capf = devices.place(cell, devices.cap_mim(layout, "xcf", width, length), column,
                         snap(bottom + 5.3 - length))
    tab = capf["bottom"]
    wiring.add("gfb", "met3", box(gfb_x - 0.2, tab.bottom, tab.right, tab.top))
    plate = capf["top"]
    lead = box(plate.right - 1.0, plate.bottom + 1.0, GFS_X + 0.4, plate.bottom + 2.5)
    part.box("met4", lead.left, lead.bottom, lead.right, lead.top)
    wiring.stack("gfs", box(GFS_X, lead.bottom, GFS_X + 0.4, lead.top), "met3", "met4")
    wiring.add("gfs", "met3", box(GFS_X, min(lead.bottom, gfs_y - 0.2), GFS_X + 0.4, gfs_y + 0.2))
    wiring.add("gfb", "met3", box(gfb_x - 0.2, tab.bottom, gfb_x + 0.2, middle + 0.2))
    n_pins.append(Pin("gfb", gfb_x, middle, "n"))

    # XCG beside the nmos row, bottom plate on the vss bar
    width, length = CAP["XCG"]
    capg = devices.place(cell, devices.cap_mim(layout, "xcg", width, length, tab=1.0), column,
                         snap(rail_n + 0.34))
    tab = capg["bottom"]
    wiring.add("vss", "met3", tab)
    wiring.stack("vss", box(tab.left + 0.14, rail_n - 0.8, tab.right - 0.14, rail_n), "met1", "met3")
    plate = capg["top"]
    lead = box(gfb_x - 0.2, plate.bottom + 0.6, plate.left + 1.0, plate.top - 0.6)
    part.box("met4", lead.left, lead.bottom, lead.right, lead.top)
    wiring.stack("gfb", box(gfb_x - 0.2, lead.bottom, gfb_x + 0.2, lead.top), "met3", "met4")

    # drops, rises and tracks
    pins = p_pins + n_pins
    spans = {}
    for pin in pins:
        y = tracks[pin.net]
        if pin.row == "p":
            wiring.add(pin.net, "met3", box(pin.x - 0.2, y - 0.2, pin.x + 0.2, pin.y + 0.2))
        else:
            wiring.add(pin.net, "met3", box(pin.x - 0.2, pin.y - 0.2, pin.x + 0.2, y + 0.2))
        # a drop and a rise that overlap share one crossing, as two would merge into an oblong via2
        if all(abs(pin.x - x) >= WIRE for x in spans.get(pin.net, [])):
            wiring.stack(pin.net, box(pin.x - 0.2, y - 0.2, pin.x + 0.2, y + 0.2), "met2", "met3")
        spans.setdefault(pin.net, []).append(pin.x)
    for name in PORTS:
        y = tracks[name]
        pad = box(left, y - 0.2, left + 0.8, y + 0.2)
        wiring.stack(name, pad, "met2", "met3")
        part.terminal(TERMINAL_NAMES.get(name, name), "met3", pad)
        spans[name].append(left + 0.4)
    for net, xs in spans.items():
        y = tracks[net]
        wiring.add(net, "met2", box(min(xs) - 0.2, y - 0.2, max(xs) + 0.2, y + 0.2))
    wiring.check()

    # wires to the fast section, outside the region
    if {"gf", "gfs", "vdd"} <= set(terminals):
        part.links = links(layout, terminals, gf_exit, gfs_wire, vdd_stack)
    return part


def feed(layout, part, pad, wire, start, rise):
    """Runs met3 up from a buffer wire by rise um, across and down onto a fast-section pad."""
    x = snap(pad.center().x)
    landing = box(x - 0.5, pad.bottom + 0.1, x + 0.5, pad.bottom + 1.1)
    devices.via_stack(layout, part.cell, landing, "met1", "met3")
    part.box("met3", wire.left, start, wire.right, start + rise + 0.4)
    part.box("met3", min(x - 0.2, wire.left), start + rise, max(x + 0.2, wire.right), start + rise + 0.4)
    part.box("met3", x - 0.2, start + rise, x + 0.2, landing.top)


def links(layout, terminals, gf_exit, gfs_wire, vdd_stack):
    part = devices.Part(layout, "ldo_buffer_links")
    start = gf_exit.top

    feed(layout, part, terminals["gf"][0][1], gf_exit, start, 2.0)
    feed(layout, part, terminals["gfs"][0][1], gfs_wire, start, 3.0)

    # vdd on met4 over the vout rail
    rail = terminals["vdd"][0][1]
    strap = box(vdd_stack.left, vdd_stack.bottom, vdd_stack.right, rail.top - 0.5)
    part.box("met4", strap.left, strap.bottom, strap.right, strap.top)
    devices.via_stack(layout, part.cell, box(strap.left, rail.bottom + 0.5, strap.right, rail.top - 0.5),
                      "met3", "met4")
    return part
