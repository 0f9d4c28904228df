import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402

FINGERS = 80
FINGER_W = 5.0
LENGTH = 0.15
RAIL_HEIGHT = 10.0


def draw(layout):
    """Fast pass section: pfet_01v8 400/0.15 in one row, vdd rail above, vout rail over and below.

    Terminals: vdd and vout (met3), gf (met1, left end of the gate strap) and gfs (met1 pad
    beside the right end, not joined to the strap).
    """
    part = devices.Part(layout, "fast_section")
    cell = part.cell
    pfet = devices.mos(layout, "fast_pfet", "pfet_01v8", FINGER_W, LENGTH, FINGERS,
                       taps=("top",), body_is_source=True, rail=2.0)
    device = devices.place(cell, pfet)
    source, drain, gate = device["s"], device["d"], device["g"]

    # vdd: met1 rail, met2 over it, met3 rail above
    devices.via_stack(layout, cell, source, "met1", "met2")
    feed = db.DBox(source.left, source.bottom + 0.2, source.right, source.top)
    devices.via_stack(layout, cell, feed, "met2", "met3")
    vdd = part.box("met3", source.left, feed.bottom, source.right, feed.bottom + RAIL_HEIGHT)
    part.terminal("vdd", "met3", vdd)

    # vout: via2 over the whole drain band, met3 rail reaching below the gate strap
    devices.via_stack(layout, cell, drain, "met2", "met3")
    vout = part.box("met3", source.left, drain.top - RAIL_HEIGHT - 1.0, source.right, drain.top)
    part.terminal("vout", "met3", vout)

    # gate feed at the left end, sense pad at the right end
    pad_bottom, pad_top = gate.bottom - 1.5, gate.top
    part.box("met1", gate.left - 0.6, gate.bottom, gate.left, gate.top)
    gf = part.box("met1", gate.left - 2.1, pad_bottom, gate.left - 0.6, pad_top)
    part.terminal("gf", "met1", gf)
    gfs = part.box("met1", gate.right + 0.6, pad_bottom, gate.right + 2.1, pad_top)
    part.terminal("gfs", "met1", gfs)
    return part


def main(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ldo_pass_fast")
    fast = devices.place(top, draw(layout))
    for name in ("vdd", "gf", "vout"):
        layer, box = fast.terminals[name][0]
        devices.port(layout, top, layer, box, name)
    devices.write(layout, top, path)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/scratch/fast.gds")
