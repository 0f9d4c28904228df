import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402

# devices of ldo_fvf: kind, total w, l, drawn fingers.
# The common gate is drawn in fingers of 2 um to match its replica, and the sink in fingers of 2 um
# to match the bias diode, so both have more fingers than nf in spice/ldo_fvf.spice (LVS compares w).
MOS = {
    "xmb": ("nfet_01v8", 2.0, 2.0, 1),
    "xmboff": ("nfet_01v8", 0.42, 0.15, 1),
    "xmcg": ("pfet_01v8_lvt", 20.0, 0.35, 10),
    "xmsx": ("nfet_01v8", 28.0, 2.0, 14),
    "xmpr": ("pfet_01v8_lvt", 5.0, 0.5, 1),
    "xmpsw": ("pfet_01v8", 4.0, 0.15, 1),
    "xmpsr": ("pfet_01v8_lvt", 30.0, 0.5, 6),
    "xmrep": ("pfet_01v8_lvt", 2.0, 0.35, 1),
    "xmrs": ("nfet_01v8", 0.8, 2.0, 1),
}

# res_high_po: width, total length, segments
RESISTORS = {
    "xrx": (0.69, 26.7, 3),
    "xrd": (0.69, 11.2, 2),
}

SWITCHES = ("xmboff", "xmpsw")

ROW_GAP = 1.0         # between n-channel devices of the mirror row
MATCH_GAP = 0.5       # between devices sharing one n-well
WELL_GAP = 1.27       # between n-wells of different nets
LANE = 0.3            # met1 lane width
PAD = 0.4             # via pad side
EDGE = 2.0            # from the outermost device to the part's edge


def snap(value):
    return devices.snap(value)


def box(part, layer, x1, y1, x2, y2):
    return part.box(layer, snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))


def via(part, x1, y1, x2, y2, bottom, top):
    area = db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2)))
    devices.via_stack(part.layout, part.cell, area, bottom, top)
    return area


def pad(part, x, y, bottom, top):
    """Square via pad centred on (x, y)."""
    half = PAD / 2
    return via(part, x - half, y - half, x + half, y + half, bottom, top)


def drawn_length(name):
    l, fingers = MOS[name][2:]
    gates = fingers + (0 if name in SWITCHES else 2)
    return snap(0.30 + gates * snap(snap(l) + 0.28))


class Device:
    """One finger array placed in the body, with its column positions."""

    def __init__(self, body, name, x, y):
        kind, w, l, fingers = MOS[name]
        self.dummies = name not in SWITCHES
        self.w = w / fingers
        self.pitch = snap(snap(l) + 0.28)
        part = devices.mos(body.layout, name, kind, self.w, l, fingers, dummies=self.dummies,
                           body_is_source=name != "xmpsw")
        self.placed = devices.place(body.cell, part, x, y)
        self.x, self.y = x, y
        self.box = self.placed.bbox()
        self.length = drawn_length(name)

    def __getitem__(self, name):
        return self.placed[name]

    def column(self, index):
        return snap(self.x + 0.15 + index * self.pitch)

    def diode(self, body):
        """Joins the first drain column to the gate strap in met1."""
        drain = self.column(2 if self.dummies else 1)
        gate = self["g"]
        box(body, "met1", gate.left, gate.bottom, drain + 0.13, gate.top)
        box(body, "met1", drain - 0.13, gate.bottom, drain + 0.13, self.y + 0.3)


def cover(body, devices_in_well, layers):
    """One box per layer over devices that share a well, so no narrow gaps remain between them."""
    left = min(device.x for device in devices_in_well)
    right = max(device.x + device.length for device in devices_in_well)
    y = devices_in_well[0].y
    w = max(device.w for device in devices_in_well)
    tap_top = max(device["b"].top for device in devices_in_well)
    for layer in layers:
        if layer == "nwell":
            box(body, layer, left - 0.18, y - 0.18, right + 0.18, tap_top + 0.18)
        elif layer == "lvtn":
            box(body, layer, left - 0.18, y - 0.18, right + 0.18, y + w + 0.18)
        elif layer == "psdm":
            box(body, layer, left - 0.125, y - 0.125, right + 0.125, y + w + 0.125)
        elif layer == "nsdm":
            tap = min(device["b"].bottom for device in devices_in_well)
            box(body, layer, left - 0.125, tap - 0.125, right + 0.125, tap_top + 0.125)


def bridge(body, left, right):
    """Joins the source rails of two neighbours in one row."""
    a, b = left["s"], right["s"]
    box(body, "met1", a.right - 0.1, min(a.bottom, b.bottom), b.left + 0.1, max(a.top, b.top))


def resistor_array(body, x, y):
    """R_X and R_D as interleaved segments X D X D X, all 0.69 um wide.

    R_X joins in met1 strips at its ends, R_D joins in met2, so the two strings never cross
    on one layer. Returns the heads: {name: [(bottom, top) per segment]} in body um.
    """
    width_x, length_x, count_x = RESISTORS["xrx"]
    width_d, length_d, count_d = RESISTORS["xrd"]
    segment_x = snap(length_x / count_x)
    segment_d = snap(length_d / count_d)
    height_x = snap(4.32 + segment_x)
    height_d = snap(4.32 + segment_d)
    lift = snap((height_x - height_d) / 2)
    pitch = snap(width_x + 0.6)
    order = []
    for index in range(count_x + count_d):
        order.append("xrx" if index % 2 == 0 else "xrd")
    heads = {"xrx": [], "xrd": []}
    for index, name in enumerate(order):
        width, segment = (width_x, segment_x) if name == "xrx" else (width_d, segment_d)
        part = devices.res_high_po(body.layout, f"{name}_segment", width, segment)
        shift = 0.0 if name == "xrx" else lift
        placed = devices.place(body.cell, part, snap(x + index * pitch), snap(y + shift))
        heads[name].append((placed["a"], placed["b"]))
    right = x + (len(order) - 1) * pitch + width_x
    for layer in ("rpm", "psdm", "npc"):
        box(body, layer, x - 0.295, y - 0.2, right + 0.295, y + height_x + 0.2)
    return heads, db.DBox(x - 0.295, y - 0.2, right + 0.295, y + height_x + 0.2)


def head_pad(part, head, y, bottom="met1", top="met2"):
    centre = (head.left + head.right) / 2
    return pad(part, centre, y, bottom, top)


def draw_body(layout):
    body = devices.Part(layout, "fvf_body")

    # mirror row: floor, diode, sink, switch
    row = {}
    x = 0.0
    for name in ("xmrs", "xmb", "xmsx"):
        row[name] = Device(body, name, x, 0.0)
        x = snap(x + row[name].length + ROW_GAP)
    row["xmboff"] = Device(body, "xmboff", snap(x + 0.5), 0.6)
    msx, mb, mrs, mboff = row["xmsx"], row["xmb"], row["xmrs"], row["xmboff"]
    mb.diode(body)
    bridge(body, mrs, mb)
    bridge(body, mb, msx)
    bridge(body, msx, mboff)
    nfet_top = max(device["b"].top for device in row.values())

    # p-channel row, placed so the x trunk between the common gate and M_PSR lands on the sink's drain band
    y_p = snap(nfet_top + 2.95)
    trunk_offset = snap(drawn_length("xmrep") + MATCH_GAP + drawn_length("xmcg") + 0.18 + 0.2)
    origin = max(0.0, snap(msx["d"].left + 0.3 - trunk_offset))

    mrep = Device(body, "xmrep", origin, y_p)
    mcg = Device(body, "xmcg", snap(mrep.x + mrep.length + MATCH_GAP), y_p)
    mpsr = Device(body, "xmpsr", snap(mcg.x + mcg.length + WELL_GAP + 0.36), y_p)
    mpr = Device(body, "xmpr", snap(mpsr.x + mpsr.length + WELL_GAP + 0.36), y_p)
    cover(body, [mrep, mcg], ("nwell", "lvtn", "psdm", "nsdm"))
    mrep.diode(body)
    mpr.diode(body)
    box(body, "met1", mrep["s"].right - 0.1, mrep["s"].bottom, mcg["s"].left + 0.1, mrep["s"].top)

    # resistors, then the enable switch at the right
    array_x = snap(mpr.x + mpr.length + 0.18 + 2.0)
    heads, array = resistor_array(body, array_x, snap(y_p - 0.3))
    mpsw = Device(body, "xmpsw", snap(array.right + 2.0), y_p)

    right = snap(max(mboff.box.right, mpsw.box.right) + EDGE + 0.5)
    left = -EDGE

    # x: common gate and M_PSR drains, trunk to the sink's drain band, R_X, exit in met3
    cg_band, psr_band, sx_band = mcg["d"], mpsr["d"], msx["d"]
    join_y = snap(psr_band.bottom)
    box(body, "met2", cg_band.right - 0.3, join_y, psr_band.left + 0.3, join_y + 0.6)
    trunk = snap(mcg.x + mcg.length + 0.18 + 0.2)
    box(body, "met2", trunk, sx_band.bottom + 0.5, trunk + 0.4, join_y + 0.6)
    x_bottom = heads["xrx"][-1][0]
    centre = (x_bottom.left + x_bottom.right) / 2
    head_pad(body, x_bottom, x_bottom.bottom + 1.0)
    box(body, "met2", centre - 0.2, sx_band.bottom + 0.5, centre + 0.2, x_bottom.bottom + 1.2)
    exit_y = snap((sx_band.bottom + sx_band.top) / 2 - 0.4)
    via(body, sx_band.right - 0.8, exit_y, sx_band.right, exit_y + 0.8, "met2", "met3")
    x_exit = box(body, "met3", sx_band.right - 0.8, exit_y, right, exit_y + 0.8)
    body.terminal("x", "met3", x_exit)

    # ib: gate line under the mirror row, switch drain, port at the left
    gate_line = msx["g"]
    box(body, "met1", left, gate_line.bottom, mboff["d"].right, gate_line.top)
    drain = mboff["d"]
    switch_pad = pad(body, (drain.left + drain.right) / 2, gate_line.bottom, "met1", "met2")
    box(body, "met2", drain.left, switch_pad.bottom, drain.right, drain.top)
    body.terminal("ib_fvf", "met1", box(body, "met1", left, gate_line.bottom - 0.2, left + 1.0, gate_line.top + 0.1))

    # vr: floor drain up to the replica, port at the left
    floor, replica = mrs["d"], mrep["d"]
    riser = snap(floor.left + 1.5)
    box(body, "met2", riser, floor.bottom, riser + 0.4, replica.bottom + 1.0)
    box(body, "met2", riser, replica.bottom + 0.6, replica.right, replica.bottom + 1.0)
    vr_y = snap(nfet_top - 0.8)
    box(body, "met2", left, vr_y, riser + 0.4, vr_y + 0.5)
    via(body, left, vr_y, left + 1.0, vr_y + 0.5, "met1", "met2")
    body.terminal("vr", "met1", db.DBox(left, vr_y, left + 1.0, vr_y + 0.5))

    # vbg, gpsr and ib_psr lanes under the p-channel row, each from its gate to the left edge
    for net, gate, lane_y in (("vbg", mcg["g"], y_p - 1.15), ("gpsr", mpsr["g"], y_p - 1.75),
                              ("ib_psr", mpr["g"], y_p - 2.35)):
        lane_y = snap(lane_y)
        box(body, "met1", gate.left, lane_y, gate.left + LANE, gate.top)
        box(body, "met1", left, lane_y, gate.left + LANE, lane_y + LANE)
        body.terminal(net, "met1", box(body, "met1", left, lane_y - 0.05, left + 1.0, lane_y + LANE + 0.05))

    # vsns: replica and common-gate rail to the left port, over M_PSR to the gate replica
    rail = mrep["s"]
    box(body, "met1", left, rail.bottom, rail.left + 0.1, rail.top)
    body.terminal("vsns", "met1", box(body, "met1", left, rail.bottom, left + 1.0, rail.top))
    rail, replica_rail = mcg["s"], mpr["s"]
    hop = snap(max(mpsr["b"].top, replica_rail.top) + 0.4)
    tap = via(body, rail.right - 0.7, rail.bottom, rail.right - 0.1, rail.top, "met1", "met2")
    box(body, "met2", tap.left, tap.bottom, tap.right, hop + 0.4)
    box(body, "met2", tap.left, hop, replica_rail.left + 1.1, hop + 0.4)
    drop = via(body, replica_rail.left + 0.5, replica_rail.bottom, replica_rail.left + 1.1, replica_rail.top,
               "met1", "met2")
    box(body, "met2", drop.left, drop.bottom, drop.right, hop + 0.4)

    # psrs: M_PSR source rail to the switch drain in met3
    rail, switch_drain = mpsr["s"], mpsw["d"]
    via(body, rail.left + 1.0, rail.bottom, rail.left + 2.0, rail.top, "met1", "met3")
    box(body, "met3", rail.left + 1.0, rail.bottom, switch_drain.right, rail.top)
    via(body, switch_drain.left, switch_drain.bottom, switch_drain.right, switch_drain.top, "met2", "met3")
    box(body, "met3", switch_drain.left, switch_drain.bottom, switch_drain.right, rail.top)

    # R_X joins at alternate ends, vss end to the sink's source rail
    segments = heads["xrx"]
    for index in range(len(segments) - 1):
        end = 0 if index % 2 == 0 else 1
        first, second = segments[index][end], segments[index + 1][end]
        strip_y = first.bottom if end == 0 else first.top - 0.4
        box(body, "met1", first.left, strip_y, second.right, strip_y + 0.4)
    ground_head = segments[0][1]
    ground = head_pad(body, ground_head, ground_head.top - 1.0)
    ground_x = snap(array.left - 1.0)
    box(body, "met2", ground_x, ground.bottom, ground.right, ground.top)
    rail = msx["s"]
    box(body, "met2", ground_x, rail.bottom, ground_x + 0.4, ground.top)
    via(body, ground_x, rail.bottom, ground_x + 0.4, rail.top, "met1", "met2")

    # R_D: joined at the bottom in met2, vdd at the first top head, psrd at the last
    segments = heads["xrd"]
    joins = [head_pad(body, bottom, bottom.bottom + 0.8) for bottom, top in segments]
    box(body, "met2", joins[0].left, joins[0].bottom, joins[-1].right, joins[0].top)
    supply = head_pad(body, segments[0][1], segments[0][1].top - 0.8)
    psrd = head_pad(body, segments[-1][1], segments[-1][1].top - 1.3)

    # psrd to the switch source rail
    rail = mpsw["s"]
    box(body, "met2", psrd.left, psrd.bottom, rail.left + 0.45, psrd.top)
    box(body, "met2", rail.left, rail.bottom, rail.left + 0.45, psrd.top)
    via(body, rail.left, rail.bottom, rail.left + 0.45, rail.top, "met1", "met2")

    # vdd: met3 lane over the array, to the switch's n-well tap and the right edge
    lane = snap(array.top + 0.4)
    box(body, "met2", supply.left, supply.bottom, supply.right, lane + 0.6)
    via(body, supply.left, lane, supply.right, lane + 1.0, "met2", "met3")
    box(body, "met3", supply.left, lane, right, lane + 1.0)
    well_tap = mpsw["b"]
    tap_x = snap(well_tap.right + 0.5)
    box(body, "met1", well_tap.left, well_tap.bottom, tap_x + PAD, well_tap.top)
    tap_pad = via(body, tap_x, well_tap.bottom - 0.03, tap_x + PAD, well_tap.bottom + PAD - 0.03, "met1", "met2")
    box(body, "met2", tap_pad.left, tap_pad.bottom, tap_pad.right, lane + 1.0)
    via(body, tap_pad.left, lane, tap_pad.right, lane + 1.0, "met2", "met3")
    body.terminal("vdd", "met3", box(body, "met3", right - 1.0, lane, right, lane + 1.0))

    # enn: switch gates, lane to the right edge
    gate = mpsw["g"]
    enn_y = snap(y_p - 1.15)
    box(body, "met1", gate.left, enn_y, gate.left + LANE, gate.top)
    box(body, "met1", gate.left, enn_y, right, enn_y + LANE)
    body.terminal("enn", "met1", box(body, "met1", right - 1.0, enn_y - 0.05, right, enn_y + LANE + 0.05))
    gate = mboff["g"]
    enn_x = snap(mboff.box.right + 0.7)
    box(body, "met1", gate.left, gate.bottom, enn_x + PAD, gate.top)
    low = via(body, enn_x, gate.bottom - 0.05, enn_x + PAD, gate.bottom + PAD - 0.05, "met1", "met2")
    high = via(body, enn_x, enn_y - 0.05, enn_x + PAD, enn_y + PAD - 0.05, "met1", "met2")
    box(body, "met2", low.left, low.bottom, high.right, high.top)

    # vss: switch rail to the right edge
    rail = mboff["s"]
    box(body, "met1", rail.right - 0.1, rail.bottom, right, rail.top)
    body.terminal("vss", "met1", box(body, "met1", right - 1.0, rail.bottom, right, rail.top))
    return body


def outside(terminals, net, layer, region):
    """Boxes of net on layer that other parts placed right of the region."""
    return [box for kind, box in terminals.get(net, []) if kind == layer and box.left >= region.right]


def draw(layout, region, terminals):
    body = draw_body(layout)
    extent = body.cell.dbbox()
    part = devices.Part(layout, "fvf")

    # right edge on the region's, vdd level with the fast rail
    dx = snap(region.right - extent.right)
    own = {net: boxes[0][1] for net, boxes in body.terminals.items()}
    rails = outside(terminals, "vdd", "met3", region)
    if rails:
        dy = rails[0].center().y - own["vdd"].center().y
    else:
        dy = region.top - 2.0 - extent.top
    dy = snap(min(max(dy, region.bottom - extent.bottom), region.top - extent.top))
    placed = devices.place(part.cell, body, dx, dy)
    part.terminals = placed.terminals
    own = {net: boxes[0][1] for net, boxes in part.terminals.items()}

    # links to other parts, outside the region
    links = devices.Part(layout, "fvf_links")
    edge = region.right
    buffer_enn = outside(terminals, "enn", "met3", region)
    if buffer_enn:
        target, start = buffer_enn[0], own["enn"]
        column = snap(edge + 1.2)
        via(links, start.right - 0.9, start.bottom, start.right - 0.1, start.top, "met1", "met2")
        links.box("met2", start.right - 0.9, start.bottom, column + 0.4, start.top)
        links.box("met2", column, min(start.bottom, target.bottom), column + 0.4, max(start.top, target.top))
        via(links, column, target.bottom, column + 0.4, target.top, "met2", "met3")
        links.box("met3", column, target.bottom, target.right, target.top)
    buffer_vss = outside(terminals, "vss", "met1", region)
    if buffer_vss:
        target, start = buffer_vss[0], own["vss"]
        column = snap(edge + 0.4)
        middle = snap(target.center().y)
        via(links, start.right - 0.9, start.bottom, start.right - 0.1, start.top, "met1", "met2")
        links.box("met2", start.right - 0.9, start.bottom, column + 0.4, start.top)
        links.box("met2", column, min(start.bottom, middle - 0.2), column + 0.4, max(start.top, middle + 0.2))
        links.box("met2", column, middle - 0.2, target.right - 0.1, middle + 0.2)
        via(links, target.left + 0.1, middle - 0.2, target.right - 0.1, middle + 0.2, "met1", "met2")
    if rails:
        rail, start = rails[0], own["vdd"]
        column = snap(edge + 2.0)
        y1 = max(rail.bottom + 0.5, min(start.bottom, rail.top - 1.5))
        links.box("met3", start.left, start.bottom, column + 1.0, start.top)
        links.box("met3", column, min(start.bottom, y1), column + 1.0, max(start.top, y1 + 1.0))
        links.box("met3", column, y1, rail.left + 1.0, y1 + 1.0)
    if links.cell.bbox().empty():
        layout.delete_cell(links.cell.cell_index())
    else:
        part.links = links
    return part
