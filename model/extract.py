import os, re, subprocess, sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


# inner nets of ldo_loops that the block runs drive or read as ports
PROBED = ["x", "xb", "gs", "gpsr", "xref"]


def top_level(path):
    """ldo_loops and ldo from the top-level netlist, without its includes of the cells"""
    with open(path) as handle:
        return "".join(line for line in handle if not line.lower().startswith(".include"))


def probe_level(text):
    """ldo_probe: ldo_loops with its inner nets PROBED brought out, wire loads and neighbours unchanged"""
    match = re.search(r"^\.subckt\s+ldo_loops\s+([^\n]*)\n(.*?)^\.ends\b[^\n]*\n", text, re.M | re.S | re.I)
    if not match:
        raise SystemExit("no ldo_loops in the top-level netlist")
    ports = match.group(1).split()
    for net in PROBED:
        if net in ports or not re.search(r"\s%s(\s|$)" % net, match.group(2), re.M):
            raise SystemExit(f"ldo_loops has no inner net {net}")
    return ".subckt ldo_probe %s\n%s.ends ldo_probe\n" % (" ".join(ports + PROBED), match.group(2))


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


OPERATING_POINT = ["op_vd", "op_vout", "op_gf", "op_vb", "op_gs", "op_x", "op_xb", "op_xref", "op_gpsr", "op_fb", "op_vr",
                   "op_isup", "op_islow", "op_vth_pullup"]


def operating_point(workdir):
    with open(os.path.join(workdir, "top.spice"), "w") as handle:
        text = top_level(os.path.join(ROOT, "spice", "ldo.spice"))
        handle.write(text + "\n" + probe_level(text))
    text = run_deck(os.path.join(ROOT, "model", "regulator.sp"), workdir)
    values = printed(text, OPERATING_POINT)
    values["op_islow"] = abs(values["op_islow"])
    with open(os.path.join(workdir, "operating_point.spice"), "w") as handle:
        for name, value in values.items():
            handle.write(".param %s=%.10g\n" % (name, value))
    return values
