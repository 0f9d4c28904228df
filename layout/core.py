import importlib.util
import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
import devices  # noqa: E402
import fast  # noqa: E402

PORTS = ["vdd", "vss", "vsns", "vout", "x", "gf", "gfs", "vbg", "vr", "xb", "xt", "gpsr",
         "ib_buf", "ib_fvf", "ib_psr", "enp", "enn"]
PORT_LAYERS = ("met1", "met3", "met4")

# reserved regions in ldo_core's um (x1, y1, x2, y2), 5 um clear of the fast section,
# which spans (-1.88, -6.26) to (36.58, 15.5)
BUFFER_REGION = (-30.0, -90.0, 45.0, -12.0)
FVF_REGION = (-200.0, -11.0, -35.0, 20.0)
COUPLING_REGION = (-70.0, -45.0, -35.0, -11.0)


def load(name):
    """The part module layout/NAME.py, or None while it is not written."""
    path = os.path.join(HERE, f"{name}.py")
    if not os.path.exists(path):
        return None
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def place_fast(layout, top, placed):
    placed["fast"] = devices.place(top, fast.draw(layout))


def place_part(layout, top, placed, name, region):
    """Places layout/NAME.py's draw(layout, region, terminals) as drawn, in ldo_core's um.

    The part gets the terminals of the parts already placed, so that it can run its own
    wires to them, and must stay inside its region.
    """
    module = load(name)
    if module is None:
        print(f"{name}: layout/{name}.py not written yet, region left empty")
        return
    region = db.DBox(*region)
    terminals = {}
    for other in placed.values():
        for net, boxes in other.terminals.items():
            terminals.setdefault(net, []).extend(boxes)
    part = module.draw(layout, region, terminals)
    placed[name] = devices.place(top, part)
    bbox = placed[name].bbox()
    if not (region.contains(bbox.p1) and region.contains(bbox.p2)):
        raise SystemExit(f"{name}: {placed[name].bbox()} leaves its region {region}")

    # wires a part runs to earlier parts lie outside its region, so they come as a cell of their own
    links = getattr(part, "links", None)
    if links is not None:
        devices.place(top, links)


def label_ports(layout, top, placed):
    for net in PORTS:
        for part in placed.values():
            usable = [(layer, box) for layer, box in part.terminals.get(net, []) if layer in PORT_LAYERS]
            if usable:
                devices.port(layout, top, usable[0][0], usable[0][1], net)
                break
        else:
            print(f"port {net}: no terminal yet")


def build(path):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("ldo_core")
    placed = {}
    place_fast(layout, top, placed)
    place_part(layout, top, placed, "buffer", BUFFER_REGION)
    place_part(layout, top, placed, "fvf", FVF_REGION)
    place_part(layout, top, placed, "coupling", COUPLING_REGION)
    label_ports(layout, top, placed)
    devices.write(layout, top, path)


if __name__ == "__main__":
    build(sys.argv[1] if len(sys.argv) > 1 else "build/ldo_core.gds")
