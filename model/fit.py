import cmath, itertools, math, os, sys


def read_table(path):
    """wrdata table: frequency, then each vector as a real and an imaginary column"""
    with open(path) as handle:
        lines = handle.read().split("\n")
    head = lines[0].split()
    if not head or head[0] != "frequency":
        raise SystemExit(f"{path}: no wrdata header")
    rows = [[float(value) for value in line.split()] for line in lines[1:] if line.strip()]
    if not rows or any(len(row) != len(head) for row in rows):
        raise SystemExit(f"{path}: garbled table")
    table = {"frequency": [row[0] for row in rows]}
    column = 1
    while column < len(head):
        name = head[column]
        if column + 1 < len(head) and head[column + 1] == name:
            table[name] = [complex(row[column], row[column + 1]) for row in rows]
            column += 2
        else:
            table[name] = [complex(row[column], 0) for row in rows]
            column += 1
    return table


def response(form, values, s):
    """gain * prod(1 + s/zero) / prod(1 + s/pole) / prod(1 + s/(w q) + (s/w)^2), over s for an integrator,
    times s/pole1 for a high-pass; values are the gain, the zeros, the poles, then w and q of each pair"""
    poles, zeros, pairs, kind = form
    h = values[0]
    index = 1
    for _ in range(zeros):
        h *= 1 + s / values[index]
        index += 1
    for _ in range(poles):
        h /= 1 + s / values[index]
        index += 1
    for _ in range(pairs):
        w, q = values[index], values[index + 1]
        h /= 1 + s / (w * q) + (s / w) ** 2
        index += 2
    if kind == "integrator":
        h /= s
    elif kind == "high-pass":
        h *= s / values[1 + zeros]
    return h


def nelder_mead(cost, start, steps=4000):
    size = len(start)
    simplex = [list(start)]
    for index in range(size):
        point = list(start)
        point[index] += 0.5
        simplex.append(point)
    scores = [cost(point) for point in simplex]
    for _ in range(steps):
        order = sorted(range(size + 1), key=lambda k: scores[k])
        simplex = [simplex[k] for k in order]
        scores = [scores[k] for k in order]
        if scores[-1] - scores[0] < 1e-12:
            break
        centre = [sum(point[k] for point in simplex[:-1]) / size for k in range(size)]
        worst = simplex[-1]
        reflected = [centre[k] + (centre[k] - worst[k]) for k in range(size)]
        score = cost(reflected)
        if score < scores[0]:
            expanded = [centre[k] + 2 * (centre[k] - worst[k]) for k in range(size)]
            expanded_score = cost(expanded)
            simplex[-1], scores[-1] = (expanded, expanded_score) if expanded_score < score else (reflected, score)
        elif score < scores[-2]:
            simplex[-1], scores[-1] = reflected, score
        else:
            contracted = [centre[k] + 0.5 * (worst[k] - centre[k]) for k in range(size)]
            contracted_score = cost(contracted)
            if contracted_score < scores[-1]:
                simplex[-1], scores[-1] = contracted, contracted_score
            else:
                best = simplex[0]
                simplex = [best] + [[best[k] + 0.5 * (point[k] - best[k]) for k in range(size)] for point in simplex[1:]]
                scores = [scores[0]] + [cost(point) for point in simplex[1:]]
    best = min(range(size + 1), key=lambda k: scores[k])
    return simplex[best], scores[best]


def fit(frequencies, measured, form, low=1e4, high=3e7, half_planes=None, scale=None):
    """least complex error over low..high, relative to the measured transfer or to |scale|; corners are fitted as
    logarithms, and half_planes gives each zero's sign (left, 1, by default)"""
    if scale is None:
        scale = measured
    points = [(2j * math.pi * f, h, abs(r)) for f, h, r in zip(frequencies, measured, scale) if low <= f <= high]
    if not points:
        raise SystemExit("no points to fit")
    poles, zeros, pairs, kind = form
    s0, h0, _ = points[-1] if kind == "high-pass" else points[0]
    gain = (h0 * s0).real if kind == "integrator" else h0.real
    sign = -1 if gain < 0 else 1

    def unpack(vector, half_planes):
        # corners are held between 100 Hz and 320 MHz, so the model's step resolves every section
        corner = lambda v: math.exp(min(max(v, 6.4), 21.4))
        values = [sign * math.exp(vector[0])]
        values += [half * corner(v) for half, v in zip(half_planes, vector[1:1 + zeros])]
        values += [corner(v) for v in vector[1 + zeros:1 + zeros + poles]]
        for index in range(1 + zeros + poles, len(vector), 2):
            values += [corner(vector[index]), math.exp(min(max(vector[index + 1], -1.2), 1.1))]
        return values

    half_planes = half_planes or (1,) * zeros

    def cost(vector):
        values = unpack(vector, half_planes)
        return sum(abs(response(form, values, s) - h) ** 2 / r ** 2 for s, h, r in points)

    starts = []
    for spread in (1e5, 1e6, 1e7, 1e8):
        single = [math.log(2 * math.pi * spread * (3 ** k)) for k in range(zeros + poles)]
        # a pair starts anywhere from 3 to 30 MHz, damped or ringing
        for pair_start in itertools.product((3e6, 1e7, 3e7), (0.5, 1.0)) if pairs else [None]:
            paired = [value for k in range(pairs)
                      for value in (math.log(2 * math.pi * pair_start[0] * (3 ** k)), math.log(pair_start[1]))]
            starts.append([math.log(abs(gain))] + single + paired)
            # poles below the zeros as well as above them
            starts.append([math.log(abs(gain))] + single[poles:] + single[:poles] + paired)

    best, best_score = None, float("inf")
    for start in starts:
        vector, score = nelder_mead(cost, start)
        for _ in range(2 if pairs else 1):
            vector, score = nelder_mead(cost, vector)
        if score < best_score:
            best, best_score = unpack(vector, half_planes), score
    return best, math.sqrt(best_score / len(points))


# transfer forms: (poles, zeros, pole pairs, kind), kind None, "integrator" or "high-pass"
FORMS = {
    "ea": (2, 1, 1, None),
    "ea_supply": (2, 3, 1, None),
    "fvf_sense": (2, 1, 0, None),
    "fvf_supply": (2, 1, 0, None),
    "fvf_gate": (2, 1, 0, None),
    "fvf_injector": (2, 1, 0, None),
    "injector_gate": (2, 1, 0, None),
    "injector_supply": (1, 1, 0, None),
    "coupling": (1, 0, 0, "high-pass"),
    "split": (1, 0, 0, None),
    "buffer": (3, 2, 0, None),
    "buffer_supply": (2, 2, 0, None),
    "trim": (2, 1, 0, "integrator"),
    "trim_sense": (2, 1, 0, None),
    "trim_supply": (2, 1, 0, None),
}
RANGES = {"ea": (1e3, 1e7), "ea_supply": (1e4, 3e7), "trim": (1e3, 1e5), "trim_sense": (1e3, 1e7),
          "trim_supply": (1e3, 1e7)}
# these turn through half a turn more than their magnitudes allow, so one zero of each lies in the right half-plane:
# the supply path to gs, the injector gate, which vdd lowers through the replica's bias below the filter corner and
# lifts through M_PSR's gate capacitance above it, and the trim ota, whose phase falls with its gain flat
HALF_PLANES = {"ea_supply": (1, 1, -1), "injector_supply": (-1,), "trim": (-1,)}
# ea_supply is a small part of gs's own supply ripple, so its error is taken against that ripple
SCALES = {"ea_supply": "gsd"}


def at(frequencies, values, frequency):
    index = min(range(len(frequencies)), key=lambda k: abs(math.log(frequencies[k] / frequency)))
    return values[index]


def block_transfers(table):
    """each block's own transfer, from the whole-regulator copies of the block runs"""
    f = table["frequency"]
    n = len(f)
    xv, xd, xg, xp, xs = (table[name] for name in ("xv", "xd", "xg", "xp", "xs"))
    gsv, gsd, gsg, gss = (table[name] for name in ("gsv", "gsd", "gsg", "gss"))
    xbg, xbs = table["xbg"], table["xbs"]

    # xb from x and gs: the vbg run moves x with gs nearly still, the gs run the other way round
    coupling, split = [], []
    for k in range(n):
        determinant = xg[k] * gss[k] - gsg[k] * xs[k]
        coupling.append((xbg[k] * gss[k] - gsg[k] * xbs[k]) / determinant)
        split.append((xg[k] * xbs[k] - xs[k] * xbg[k]) / determinant)
    injector = [xp[k] / table["gpp"][k] for k in range(n)]
    buffer = [table["gfg"][k] / xbg[k] for k in range(n)]
    trim = [table["trimvb"][k] / (table["trimx"][k] - table["trimxref"][k]) for k in range(n)]

    # the supply reaches gs through the pair, amplified with the signal, and through the output stage
    ea = gsv
    leak = [1 - h for h in gsd]
    epsilon = (leak[0] / ea[0]).real
    return f, {
        "ea": ea,
        "ea_supply": [leak[k] - epsilon * ea[k] for k in range(n)],
        "fvf_sense": [xv[k] - injector[k] * table["gpv"][k] for k in range(n)],
        "fvf_supply": [xd[k] - injector[k] * table["gpd"][k] for k in range(n)],
        "fvf_gate": xg,
        "fvf_injector": injector,
        "injector_gate": table["gpv"],
        "injector_supply": table["gpd"],
        "coupling": coupling,
        "split": split,
        "buffer": buffer,
        # gf from vdd with x and gs held, which keeps what xb picks up from vdd
        "buffer_supply": [table["gfd"][k] - buffer[k] * (coupling[k] * xd[k] + split[k] * gsd[k]) for k in range(n)],
        "trim": trim,
        "trim_sense": [table["vbv"][k] - trim[k] * (table["xvb"][k] - table["xrefvb"][k]) for k in range(n)],
        "trim_supply": [table["vbd"][k] - trim[k] * (table["xdb"][k] - table["xrefdb"][k]) for k in range(n)],
    }, epsilon


def trim_railed(frequencies, trim):
    """a trim ota at the end of its range has no integrator left: below 10 kHz vb then keeps only what x couples
    into it, which the model leaves out"""
    return abs(at(frequencies, trim, 1e3)) < 3 * abs(at(frequencies, trim, 1e4))


def derive(workdir):
    table = read_table(os.path.join(workdir, "blocks_ac.dat"))
    frequencies, blocks, epsilon = block_transfers(table)
    params = {"ea_input_supply": epsilon}
    errors = {}
    railed = trim_railed(frequencies, blocks["trim"])
    for name, form in FORMS.items():
        if name == "trim" and railed:
            continue
        low, high = RANGES.get(name, (1e4, 3e7))
        scale = table[SCALES[name]] if name in SCALES else None
        values, error = fit(frequencies, blocks[name], form, low, high, HALF_PLANES.get(name), scale)
        params[name] = values
        errors[name] = error
    if railed:
        # the trim current reaches vb through the same 200 kOhm and 10 pF as the replica
        params["trim"] = [0.0] + params["trim_sense"][1:]
        errors["trim"] = float("nan")
    w1 = 2 * math.pi * 1e6
    one = lambda name: at(frequencies, table[name], 1e6)
    params.update({
        "gm_slow": -table["slow_g"][0].real,
        "gds_slow": -table["slow_d"][0].real,
        "c_drain_slow": -one("slow_d").imag / w1,
        "gm_fast": -table["fast_g"][0].real,
        "gds_fast": -table["fast_d"][0].real,
        "c_drain_fast": -one("fast_d").imag / w1,
        "c_out": one("cout").imag / w1,
        # read above the trim loop, whose open integrator in the block runs moves the replica current
        "g_sense": at(frequencies, table["isns"], 1e5).real,
        "g_sense_supply": at(frequencies, table["isnsd"], 1e5).real,
        "g_sense_gate": at(frequencies, table["isnsg"], 1e5).real,
    })
    return params, errors, frequencies, blocks


PREFIXES = {"ea": "EA", "ea_supply": "EA_SUPPLY", "fvf_sense": "FVF_SENSE", "fvf_supply": "FVF_SUPPLY",
            "fvf_gate": "FVF_GATE", "fvf_injector": "FVF_INJECTOR", "injector_gate": "INJECTOR_GATE",
            "injector_supply": "INJECTOR_SUPPLY",
            "coupling": "COUPLING", "split": "SPLIT", "buffer": "BUFFER", "buffer_supply": "BUFFER_SUPPLY",
            "trim": "TRIM", "trim_sense": "TRIM_SENSE", "trim_supply": "TRIM_SUPPLY"}


def model_parameters(params, op, divider):
    """parameter list of ldo_model, in the names of the model"""
    out = {
        "VDD_OP": op["op_vd"], "VOUT_OP": op["op_vout"], "GS_OP": op["op_gs"], "GF_OP": op["op_gf"],
        "X_OP": op["op_x"], "XB_OP": op["op_xb"], "GPSR_OP": op["op_gpsr"], "VB_OP": op["op_vb"],
        "I_SLOW_OP": op["op_islow"], "I_FAST_OP": op["dc_ifast"], "I_SENSE_OP": op["dc_isense"],
        "ILOAD_OP": op["iload"],
        "G_DIVIDER": divider,
        "XREF_RATIO": op["op_xref"] / op["op_vout"],
        "SLOW_CLAMP_VSG": op["op_vd"] - op["clamp_gs"],
        "PULLUP_VGS": op["op_vth_pullup"],
        "EA_INPUT_SUPPLY": params["ea_input_supply"],
    }
    for name, prefix in PREFIXES.items():
        poles, zeros, pairs, kind = FORMS[name]
        values = params[name]
        # zeros and poles paired in order, which keeps each lead section's pole-zero ratio small
        zero_values = sorted(values[1:1 + zeros], key=abs)
        # the dominant pole first, so the model can hold it inside the rails
        pole_values = sorted(values[1 + zeros:1 + zeros + poles])
        pair_values = sorted(zip(values[1 + zeros + poles::2], values[2 + zeros + poles::2]))
        out[prefix + "_GAIN"] = values[0]
        for index, value in enumerate(zero_values):
            out[f"{prefix}_Z{index + 1}"] = value
        for index, value in enumerate(pole_values):
            out[f"{prefix}_P{index + 1}"] = value
        for index, (w, q) in enumerate(pair_values):
            out[f"{prefix}_W{index + 1}"] = w
            out[f"{prefix}_Q{index + 1}"] = q
    for name in ["gm_slow", "gds_slow", "gm_fast", "gds_fast", "c_out",
                 "g_sense", "g_sense_supply", "g_sense_gate"]:
        out[name.upper()] = params[name]
    out["C_DRAINS"] = params["c_drain_slow"] + params["c_drain_fast"]
    return out


def write_parameters(path, values):
    with open(path, "w") as handle:
        handle.write("// ldo_model parameters from the block runs, written by model/fit.py\n")
        handle.write(",\n".join(f".{name}({value:.10e})" for name, value in values.items()) + "\n")
