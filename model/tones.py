import cmath, math


def read_tones(path):
    """a tone record: '# tones F1 F2 ...', a header 'time vdd vout', then one sample a line"""
    with open(path) as handle:
        lines = handle.read().split("\n")
    if len(lines) < 3 or not lines[0].startswith("# tones "):
        raise ValueError(f"{path}: no tone list")
    frequencies = [float(value) for value in lines[0].split()[2:]]
    if not frequencies:
        raise ValueError(f"{path}: empty tone list")
    if lines[1].split() != ["time", "vdd", "vout"]:
        raise ValueError(f"{path}: unexpected columns")
    time, vdd, vout = [], [], []
    for number, line in enumerate(lines[2:], start=3):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3:
            raise ValueError(f"{path}:{number}: garbled sample")
        values = [float(field) for field in fields]
        if any(math.isnan(value) or math.isinf(value) for value in values):
            raise ValueError(f"{path}:{number}: not a number")
        time.append(values[0])
        vdd.append(values[1])
        vout.append(values[2])
    if len(time) < 16:
        raise ValueError(f"{path}: too few samples")
    return frequencies, time, vdd, vout


def tone(time, signal, frequency):
    """complex amplitude at one frequency; the record must hold whole periods of it"""
    step = time[1] - time[0]
    span = step * len(time)
    periods = span * frequency
    if abs(periods - round(periods)) > 1e-3 or round(periods) < 1:
        raise ValueError(f"the record of {span:g} s holds no whole number of periods at {frequency:g} Hz")
    if 2 * frequency >= 1 / step:
        raise ValueError(f"{frequency:g} Hz is above the record's Nyquist frequency")
    mean = sum(signal) / len(signal)
    total = sum((value - mean) * cmath.exp(-2j * math.pi * frequency * (t - time[0])) for t, value in zip(time, signal))
    return 2 * total / len(signal)


def rejection(path):
    """supply rejection in dB at each tone, vout over vdd"""
    frequencies, time, vdd, vout = read_tones(path)
    result = {}
    for frequency in frequencies:
        supply = tone(time, vdd, frequency)
        if abs(supply) == 0:
            raise ValueError(f"no supply tone at {frequency:g} Hz")
        result[frequency] = 20 * math.log10(abs(tone(time, vout, frequency) / supply))
    return result


def interpolate_db(frequencies, values_db, frequency):
    """a sweep's value in dB at one frequency, linear in log frequency"""
    if not frequencies[0] <= frequency <= frequencies[-1]:
        raise ValueError(f"{frequency:g} Hz lies outside the sweep")
    for index in range(1, len(frequencies)):
        low, high = frequencies[index - 1], frequencies[index]
        if low <= frequency <= high:
            share = math.log(frequency / low) / math.log(high / low) if high > low else 0.0
            return values_db[index - 1] + share * (values_db[index] - values_db[index - 1])
    raise ValueError(f"{frequency:g} Hz not bracketed")


def worst_in_band(rejection_db, low, high):
    """the largest (worst) rejection among the tones from low to high"""
    inside = [value for frequency, value in rejection_db.items() if low <= frequency <= high]
    if not inside:
        raise ValueError(f"no tone from {low:g} to {high:g} Hz")
    return max(inside)


def errors_db(rejection_db, sweep_frequencies, sweep_db, compared):
    """model minus sweep magnitude at each compared frequency, which must be a tone"""
    result = {}
    for frequency in compared:
        if frequency not in rejection_db:
            raise ValueError(f"no model tone at {frequency:g} Hz")
        result[frequency] = abs(rejection_db[frequency] - interpolate_db(sweep_frequencies, sweep_db, frequency))
    return result
