import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402
from devices import snap  # noqa: E402

# XCC of spice/ldo_core.spice: cap_mim_m3_1 w, l, top plate, bottom plate
CAP = {"XCC": (30.0, 30.0, "x", "xb")}
TAB = 1.0
EDGE = 0.3
CAPM_CLEAR = 1.34
LEAD = 0.8


def box(x1, y1, x2, y2):
    return db.DBox(snap(x1), snap(y1), snap(x2), snap(y2))


def first(terminals, net, layer):
    boxes = [shape for kind, shape in terminals.get(net, []) if kind == layer]
    return boxes[0] if boxes else None


def draw(layout, region, terminals):
    part = devices.Part(layout, "coupling")
    width, length, top_net, bottom_net = CAP["XCC"]

    # rotated a quarter turn, so that the bottom plate's tab faces the buffer at the right
    right = snap(region.right - EDGE - TAB - 0.14)
    plate_top = snap(region.top - 0.5 - 0.14)
    cap = devices.cap_mim(layout, "xcc", width, length, tab=TAB)
    placed = devices.place(part.cell, cap, right, snap(plate_top - width), rotation=90)
    plate, tab = placed["top"], placed["bottom"]
    part.terminal(top_net, "met4", plate)
    part.terminal(bottom_net, "met3", tab)

    exit_x = first(terminals, top_net, "met3")
    buffer_xb = first(terminals, bottom_net, "met3")
    if exit_x is None or buffer_xb is None:
        return part
    links = devices.Part(layout, "coupling_links")

    # x lead in met4 from the fvf's exit onto the top plate's corner
    lead = box(plate.right - 0.2 - LEAD, plate.top - 1.0, plate.right - 0.2, exit_x.top)
    if lead.left < exit_x.left or exit_x.bottom - plate.top < CAPM_CLEAR:
        raise SystemExit(f"coupling: the x exit {exit_x} is not above the plate's corner {plate}")
    links.box("met4", lead.left, lead.bottom, lead.right, lead.top)
    devices.via_stack(layout, links.cell, box(lead.left, exit_x.bottom, lead.right, exit_x.top), "met3", "met4")

    # xb straight from the tab onto the buffer's input pad
    if not (tab.bottom <= buffer_xb.bottom and buffer_xb.top <= tab.top):
        raise SystemExit(f"coupling: the buffer's xb pad {buffer_xb} is not level with the tab {tab}")
    links.box("met3", tab.left, buffer_xb.bottom, buffer_xb.right, buffer_xb.top)
    part.links = links
    return part
