#!/usr/bin/env python3
import math, os, re, subprocess, sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import extract, fit, tones

ROOT = extract.ROOT
BAND = (10e3, 10e6)
COMPARED = [30e3, 100e3, 1e6, 10e6]
NAMES = {30e3: "psr_30khz_error_db", 100e3: "psr_100khz_error_db", 1e6: "psr_1mhz_error_db", 10e6: "psr_10mhz_error_db"}


def blocks(workdir):
    text = extract.run_deck(os.path.join(ROOT, "model", "blocks.sp"), workdir)
    values = extract.printed(text, ["dc_vout", "dc_x", "dc_gs", "dc_vb", "dc_xb", "dc_gpsr", "dc_isense", "dc_ifast",
                                    "dc_idivider"])
    text = extract.run_deck(os.path.join(ROOT, "model", "clamp.sp"), workdir)
    values.update(extract.printed(text, ["clamp_gs"]))
    return values


# set by the model itself from the netlist's values, not by the block runs
FIXED = {"STEP", "START_SETTLED", "VREF", "SOFT_START_TAU"}


def check_parameters(values):
    """every parameter of the model must come from this run, or a stale default would stand in silently"""
    with open(os.path.join(ROOT, "model", "ldo_model.sv")) as handle:
        declared = set(re.findall(r"parameter\s+(?:real|bit)\s+(\w+)", handle.read()))
    missing = declared - FIXED - set(values)
    unknown = set(values) - declared
    if missing or unknown:
        raise SystemExit(f"parameters not written: {sorted(missing)}, not in the model: {sorted(unknown)}")


def check_copies(op):
    """the block runs must sit at the regulator's own operating point, or their transfers describe another circuit"""
    for copy, regulator, tolerance in [("dc_vout", "op_vout", 1e-3), ("dc_x", "op_x", 5e-3), ("dc_gs", "op_gs", 5e-3),
                                       ("dc_vb", "op_vb", 5e-3), ("dc_xb", "op_xb", 5e-3), ("dc_gpsr", "op_gpsr", 5e-3)]:
        if abs(op[copy] - op[regulator]) > tolerance:
            raise SystemExit(f"block runs at {copy} = {op[copy]:.4f} V, the regulator at {op[regulator]:.4f} V")


def simulate(workdir):
    """the tone record, compiled by Verilator because Icarus takes minutes over it"""
    build = subprocess.run(["verilator", "--binary", "--timing", "-O2", "-Wno-fatal", "-Wno-lint", "-Wno-style",
                            "-I" + workdir, "--top-module", "tb_tones", "--Mdir", os.path.join(workdir, "tones_obj"),
                            "-o", "tones", os.path.join(ROOT, "model", "ldo_model.sv"),
                            os.path.join(ROOT, "model", "tb_tones.sv")],
                           capture_output=True, text=True)
    with open(os.path.join(workdir, "verilator.log"), "w") as log:
        log.write(build.stdout + build.stderr)
    if build.returncode != 0:
        raise SystemExit("verilator failed, see verilator.log")
    run = subprocess.run([os.path.join(workdir, "tones_obj", "tones")], cwd=workdir, capture_output=True, text=True)
    with open(os.path.join(workdir, "tones.log"), "w") as log:
        log.write(run.stdout + run.stderr)
    if run.returncode != 0:
        raise SystemExit("the tone record failed, see tones.log")


def transistor_psr(workdir):
    table = fit.read_table(os.path.join(workdir, "regulator_ac.dat"))
    values = [20 * math.log10(abs(complex(re.real, im.real))) for re, im in zip(table["psr_re"], table["psr_im"])]
    return table["frequency"], values


def main():
    workdir = os.path.abspath(os.environ.get("SIGNOFF_DIR") or sys.argv[1])
    if "SIGNOFF_ILOAD" not in os.environ:
        raise SystemExit("SIGNOFF_ILOAD is not set")
    iload = float(os.environ["SIGNOFF_ILOAD"])
    op = extract.operating_point(workdir)
    op.update(blocks(workdir))
    check_copies(op)
    op["iload"] = iload
    params, residuals, _, _ = fit.derive(workdir)
    with open(os.path.join(workdir, "fit.log"), "w") as log:
        for name, residual in residuals.items():
            note = "trim ota at the end of its range" if math.isnan(residual) else f"rms relative error {residual:.4f}"
            log.write(f"{name} {params[name]} {note}\n")
    values = fit.model_parameters(params, op, op["dc_idivider"] / op["op_vout"])
    check_parameters(values)
    fit.write_parameters(os.path.join(workdir, "params.svh"), values)
    simulate(workdir)

    model = tones.rejection(os.path.join(workdir, "tones.dat"))
    frequencies, transistors = transistor_psr(workdir)
    with open(os.path.join(workdir, "model_psr.dat"), "w") as table:
        table.write("frequency model_psr_db transistor_psr_db\n")
        for frequency, value in model.items():
            table.write(f"{frequency:g} {value:.3f} {tones.interpolate_db(frequencies, transistors, frequency):.3f}\n")

    print(f"psr_db = {tones.worst_in_band(model, *BAND):.3f}")
    errors = tones.errors_db(model, frequencies, transistors, COMPARED)
    for frequency, error in errors.items():
        print(f"{NAMES[frequency]} = {error:.3f}")
    print(f"psr_error_db = {max(errors.values()):.3f}")


if __name__ == "__main__":
    main()
