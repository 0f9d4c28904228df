import os, re, subprocess, sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def top_level(path):
    """ldo_loops and ldo from the top-level netlist, without its includes of the cells"""
    with open(path) as handle:
        return "".join(line for line in handle if not line.lower().startswith(".include"))


def run_deck(deck, workdir):
    result = subprocess.run(["ngspice", "-b", deck], cwd=workdir, capture_output=True, text=True)
    with open(os.path.join(workdir, os.path.basename(deck) + ".log"), "w") as log:
        log.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise SystemExit(f"{deck}: ngspice exited with {result.returncode}")
    return result.stdout


def printed(text, names):
    values = {}
    for name in names:
        match = re.search(r"^%s\s*=\s*([-+0-9.eE]+)" % name, text, re.M)
        if not match:
            raise SystemExit(f"{name} missing from the ngspice output")
        values[name] = float(match.group(1))
    return values


OPERATING_POINT = ["op_vd", "op_vout", "op_gf", "op_vb", "op_gs", "op_x", "op_fb", "op_vr", "op_isup", "op_islow"]


def operating_point(workdir):
    with open(os.path.join(workdir, "top.spice"), "w") as handle:
        handle.write(top_level(os.path.join(ROOT, "spice", "ldo.spice")))
    text = run_deck(os.path.join(ROOT, "model", "regulator.sp"), workdir)
    values = printed(text, OPERATING_POINT)
    values["op_islow"] = abs(values["op_islow"])
    with open(os.path.join(workdir, "operating_point.spice"), "w") as handle:
        for name, value in values.items():
            handle.write(".param %s=%.10g\n" % (name, value))
    return values
