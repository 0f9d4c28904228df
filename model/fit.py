import cmath, math, os, sys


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
    """gain * prod(1 + s/zero) / prod(1 + s/pole), with an integrator for form 'i'"""
    gain = values[0]
    poles, zeros, integrator = form
    h = gain
    index = 1
    for _ in range(zeros):
        h *= 1 + s / values[index]
        index += 1
    for _ in range(poles):
        h /= 1 + s / values[index]
        index += 1
    if integrator:
        h /= s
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


def fit(frequencies, measured, form, low=1e4, high=3e7):
    """least relative complex error over low..high; corner frequencies are fitted as logarithms"""
    points = [(2j * math.pi * f, h) for f, h in zip(frequencies, measured) if low <= f <= high]
    if not points:
        raise SystemExit("no points to fit")
    poles, zeros, integrator = form
    s0, h0 = points[len(points) // 2] if integrator else points[0]
    gain = h0.real if not integrator else (h0 * s0).real
    sign = -1 if gain < 0 else 1

    def unpack(vector):
        # corners are held between 100 Hz and 320 MHz, so the model's step resolves every lead section's pole
        return [sign * math.exp(vector[0])] + [math.exp(min(max(v, 6.4), 21.4)) for v in vector[1:]]

    def cost(vector):
        values = unpack(vector)
        return sum(abs(response(form, values, s) / h - 1) ** 2 for s, h in points)

    best, best_score = None, float("inf")
    starts = []
    for spread in (1e5, 1e6, 1e7, 1e8):
        corners = [math.log(2 * math.pi * spread * (3 ** k)) for k in range(zeros + poles)]
        starts.append([math.log(abs(gain))] + corners)
        # poles below the zeros as well as above them
        starts.append([math.log(abs(gain))] + corners[poles:] + corners[:poles])
    for start in starts:
        vector, score = nelder_mead(cost, start)
        vector, score = nelder_mead(cost, vector)
        if score < best_score:
            best, best_score = vector, score
    return unpack(best), math.sqrt(best_score / len(points))


# transfer forms: (poles, zeros, integrator)
FORMS = {
    "ea": (3, 1, False),
    "ea_supply": (2, 2, False),
    "fvf_sense": (2, 1, False),
    "fvf_supply": (2, 1, False),
    "fvf_gate": (2, 1, False),
    "buffer": (3, 2, False),
    "buffer_supply": (2, 2, False),
    "track": (1, 0, True),
    "track_sense": (2, 1, False),
}
RANGES = {"ea": (1e3, 1e7), "ea_supply": (1e4, 1e7), "track": (1e3, 1e5), "track_sense": (1e3, 1e7)}


def at(frequencies, values, frequency):
    index = min(range(len(frequencies)), key=lambda k: abs(math.log(frequencies[k] / frequency)))
    return values[index]


def block_transfers(table):
    """each block's own transfer, from the whole-regulator copies of the block runs"""
    f = table["frequency"]
    n = len(f)
    buffer = [table["gfb"][k] / table["xb"][k] for k in range(n)]
    track = [table["trackvb"][k] / (table["trackgf"][k] - table["trackgs"][k]) for k in range(n)]
    # the supply reaches gs through the pair, amplified with the signal, and through the output stage
    ea = table["gsv"]
    leak = [1 - h for h in table["gsd"]]
    epsilon = (leak[0] / ea[0]).real
    return f, {
        "ea": ea,
        "ea_supply": [leak[k] - epsilon * ea[k] for k in range(n)],
        "fvf_sense": table["xv"],
        "fvf_supply": table["xd"],
        "fvf_gate": table["xb"],
        "buffer": buffer,
        "buffer_supply": [table["gfd"][k] - buffer[k] * table["xd"][k] for k in range(n)],
        "track": track,
        "track_sense": [table["vbv"][k] - track[k] * (table["gfvb"][k] - table["gsvb"][k]) for k in range(n)],
        "track_supply": [table["vbd"][k] - track[k] * (table["gfdb"][k] - table["gsdb"][k]) for k in range(n)],
    }, epsilon


def derive(workdir):
    table = read_table(os.path.join(workdir, "blocks_ac.dat"))
    frequencies, blocks, epsilon = block_transfers(table)
    params = {"ea_input_supply": epsilon}
    errors = {}
    for name, form in FORMS.items():
        low, high = RANGES.get(name, (1e4, 3e7))
        values, error = fit(frequencies, blocks[name], form, low, high)
        params[name] = values
        errors[name] = error
    f0 = frequencies[0]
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
        # read above the tracking loop, whose open integrator in the block runs moves the replica current
        "g_sense": at(frequencies, table["isns"], 1e5).real,
        "g_sense_supply": at(frequencies, table["isnsd"], 1e5).real,
        "g_sense_gate": at(frequencies, table["isnsb"], 1e5).real,
    })
    return params, errors, frequencies, blocks


PREFIXES = {"ea": "EA", "ea_supply": "EA_SUPPLY", "fvf_sense": "FVF_SENSE", "fvf_supply": "FVF_SUPPLY",
            "fvf_gate": "FVF_GATE", "buffer": "BUFFER", "buffer_supply": "BUFFER_SUPPLY", "track": "TRACK",
            "track_sense": "TRACK_SENSE"}


def model_parameters(params, op, divider):
    """parameter list of ldo_model, in the names of the model"""
    poles_first = lambda name: params[name]
    out = {
        "VDD_OP": op["op_vd"], "VOUT_OP": op["op_vout"], "GS_OP": op["op_gs"], "GF_OP": op["op_gf"],
        "X_OP": op["op_x"], "VB_OP": op["op_vb"], "I_SLOW_OP": op["op_islow"], "I_FAST_OP": op["dc_ifast"],
        "I_SENSE_OP": op["dc_isense"], "ILOAD_OP": op["iload"],
        "G_DIVIDER": divider,
        "EA_INPUT_SUPPLY": params["ea_input_supply"],
    }
    for name, prefix in PREFIXES.items():
        poles, zeros, integrator = FORMS[name]
        values = params[name]
        # zeros and poles paired in order, which keeps each lead section's pole-zero ratio small
        zero_values = sorted(values[1:1 + zeros])
        # the dominant pole first, so the model can hold it inside the rails
        pole_values = sorted(values[1 + zeros:])
        out[prefix + "_GAIN"] = values[0]
        for index, value in enumerate(zero_values):
            out[f"{prefix}_Z{index + 1}"] = value
        for index, value in enumerate(pole_values):
            out[f"{prefix}_P{index + 1}"] = value
    for name in ["gm_slow", "gds_slow", "gm_fast", "gds_fast", "c_out",
                 "g_sense", "g_sense_supply", "g_sense_gate"]:
        out[name.upper()] = params[name]
    out["C_DRAINS"] = params["c_drain_slow"] + params["c_drain_fast"]
    return out


def write_parameters(path, values):
    with open(path, "w") as handle:
        handle.write("// ldo_model parameters from the block runs, written by model/fit.py\n")
        handle.write(",\n".join(f".{name}({value:.10e})" for name, value in values.items()) + "\n")
