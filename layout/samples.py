import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import devices  # noqa: E402
import fast  # noqa: E402

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")


def corners():
    """The [[corner]] tables of signoff/core.toml, so the check configurations run the same corners."""
    with open(os.path.join(ROOT, "signoff", "core.toml")) as stream:
        text = stream.read()
    start = text.index("[[corner]]")
    return text[start:text.index("[library]", start)]


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout


def drain_port(layout, top, placed, name="d"):
    band = placed["d"]
    box = db.DBox(band.right, band.bottom, band.right + 1.0, band.bottom + 1.0)
    devices.draw(layout, top, "met2", db.DBox(band.left, band.bottom, box.right, band.top))
    devices.via_stack(layout, top, box, "met2", "met3")
    devices.port(layout, top, "met3", box, name)


def nfet_lvt(layout, top):
    placed = devices.place(top, devices.mos(layout, "nlvt", "nfet_01v8_lvt", 1.0, 0.5, 2,
                                            taps=("top", "bottom")))
    devices.port(layout, top, "met1", placed["g"], "g")
    devices.port(layout, top, "met1", placed["s"], "s")
    drain_port(layout, top, placed)
    upper, lower = (box for layer, box in placed.terminals["b"])
    devices.port(layout, top, "met1", upper, "vss")
    devices.draw(layout, top, "met1", db.DBox(-0.6, lower.bottom, -0.2, upper.top))
    for strip in (upper, lower):
        devices.draw(layout, top, "met1", db.DBox(-0.6, strip.bottom, strip.left + 0.1, strip.top))
    return "XM1 d g s vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58", "d g s vss"


def pfet_lvt_dummies(layout, top):
    placed = devices.place(top, devices.mos(layout, "plvt", "pfet_01v8_lvt", 2.0, 0.35, 3, dummies=True))
    devices.port(layout, top, "met1", placed["g"], "g")
    rail = placed["s"]
    devices.via_stack(layout, top, rail, "met1", "met4")
    devices.port(layout, top, "met4", rail, "s")
    drain_port(layout, top, placed)
    devices.port(layout, top, "met1", placed["b"], "b")
    return "XM1 d g s b sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35 nf=3 ad=1.74 as=1.74 pd=12.7 ps=12.7", "d g s b"


def nfet_body_source(layout, top):
    placed = devices.place(top, devices.mos(layout, "nsvt", "nfet_01v8", 2.0, 1.0, 4,
                                            dummies=True, taps=("top",), body_is_source=True))
    devices.port(layout, top, "met1", placed["g"], "g")
    devices.port(layout, top, "met1", placed["s"], "vss")
    drain_port(layout, top, placed)
    return "XM1 d g vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 nf=4 ad=2.32 as=2.32 pd=16.6 ps=16.6", "d g vss"


def nfet_narrow(layout, top):
    placed = devices.place(top, devices.mos(layout, "nmin", "nfet_01v8", 0.42, 0.15, 1))
    devices.port(layout, top, "met1", placed["g"], "g")
    devices.port(layout, top, "met1", placed["s"], "s")
    drain_port(layout, top, placed)
    devices.port(layout, top, "met1", placed["b"], "vss")
    return "XM1 d g s vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.4 ps=1.4", "d g s vss"


def pfet_long(layout, top):
    placed = devices.place(top, devices.mos(layout, "plong", "pfet_01v8", 0.42, 4.0, 1, dummies=True,
                                            body_is_source=True))
    devices.port(layout, top, "met1", placed["g"], "g")
    devices.port(layout, top, "met1", placed["s"], "vdd")
    drain_port(layout, top, placed)
    return "XM1 d g vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.12 as=0.12 pd=1.4 ps=1.4", "d g vdd"


def substrate(layout, top, x, y, length):
    ptap = devices.place(top, devices.tap(layout, "ptap", length, "p"), x, y)
    devices.port(layout, top, "met1", ptap["b"], "vss")


def res_string(layout, top, width, length):
    placed = devices.place(top, devices.res_high_po(layout, "res", width, length, segments=2))
    devices.port(layout, top, "met1", placed["a"], "a")
    devices.port(layout, top, "met1", placed["b"], "b")
    substrate(layout, top, -1.0, -2.5, placed.bbox().width() + 1.0)
    total = 2 * length
    return f"XR1 a b vss sky130_fd_pr__res_high_po w={width} l={total:g}", "a b vss"


def res_narrow(layout, top):
    return res_string(layout, top, 0.35, 10.0)


def res_medium(layout, top):
    return res_string(layout, top, 0.69, 8.0)


def res_wide(layout, top):
    return res_string(layout, top, 1.41, 5.0)


def mim(layout, top):
    placed = devices.place(top, devices.cap_mim(layout, "mim", 10.0, 10.0))
    devices.port(layout, top, "met4", placed["top"], "top")
    devices.port(layout, top, "met3", placed["bottom"], "bottom")
    return "XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10", "top bottom"


def mim_lead(layout, top):
    placed = devices.place(top, devices.cap_mim(layout, "mim", 10.0, 10.0))
    plate = placed["top"]
    lead = db.DBox(plate.right - 1.0, plate.bottom + 4.0, plate.right + 3.0, plate.bottom + 6.0)
    devices.draw(layout, top, "met4", lead)
    devices.port(layout, top, "met4", db.DBox(lead.right - 1.0, lead.bottom, lead.right, lead.top), "top")
    devices.port(layout, top, "met3", placed["bottom"], "bottom")
    return "XC1 top bottom sky130_fd_pr__cap_mim_m3_1 w=10 l=10", "top bottom"


SAMPLES = {
    "sample_nfet_lvt": nfet_lvt,
    "sample_pfet_lvt_dummies": pfet_lvt_dummies,
    "sample_nfet_body_source": nfet_body_source,
    "sample_nfet_narrow": nfet_narrow,
    "sample_pfet_long": pfet_long,
    "sample_res_0p35": res_narrow,
    "sample_res_0p69": res_medium,
    "sample_res_1p41": res_wide,
    "sample_mim": mim,
    "sample_mim_lead": mim_lead,
}


def write_config(path, name, cells, layout, schematic):
    with open(path, "w") as stream:
        stream.write(f'kind = "analog"\nkit = "sky130"\nname = "{name}"\n{corners()}\n[library]\n'
                     f'cells = [{cells}]\nlayout = "{layout}"\nschematic = "{schematic}"\n')


def main(folder):
    os.makedirs(folder, exist_ok=True)
    for name, drawer in SAMPLES.items():
        layout = new_layout()
        top = layout.create_cell(name)
        line, ports = drawer(layout, top)
        layout.write(os.path.join(folder, f"{name}.gds"))
        with open(os.path.join(folder, f"{name}.spice"), "w") as stream:
            stream.write(f".subckt {name} {ports}\n{line}\n.ends {name}\n")
    cells = ", ".join(f'"{name}"' for name in SAMPLES)
    write_config(os.path.join(folder, "samples.toml"), "samples", cells,
                 f"{folder}/{{cell}}.gds", f"{folder}/{{cell}}.spice")

    # fast section alone, against its own schematic
    fast.main(os.path.join(folder, "ldo_pass_fast.gds"))
    write_config(os.path.join(folder, "fast.toml"), "scratch_fast", '"ldo_pass_fast"',
                 f"{folder}/ldo_pass_fast.gds", "spice/ldo_pass_fast.spice")
    print(f"{len(SAMPLES)} sample cells in {folder}")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/scratch/samples")
