#!/usr/bin/env python3
"""Fit the real-number column model at one corner and compare it with the whole column.

The fit runs the column amplifier alone (benches/model/fit.sp) and the noise deck, both on the
cells signoff gives for the corner. The comparison runs the whole column at 8 light levels
at each gain (benches/model/compare.sp and compare_g1.sp), then replays each column line into
the model in Icarus and prints the largest difference of the settled samples over both gains as
agree_mv, with every fitted parameter.
`model.py fit` prints the fit alone.
"""

import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LINE_US = 1.0
HOLD_NS = 20.0
FIT_LINES = {4: (0, 1, 2), 1: (3, 4, 5)}
TAU_LINES = {4: 1, 1: 4}
SLEW_LINE = 2
COMPARE_LINES = range(1, 9)
COMPARE_DECKS = {4: "benches/model/compare.sp", 1: "benches/model/compare_g1.sp"}
TAU_BAND = (0.005, 0.3)
START_S = 100e-9

# The switch drivers put a spike of up to 0.7 mV on the column within a nanosecond of the shr
# and shs edges, so the model's levels are read 5 ns ahead of each edge, where it is steady.
LEVEL_BEFORE_S = 5e-9


class ModelError(Exception):
    pass


# decks

def flatten(path, seen=()):
    """The deck with every `.include $ROOT/...` typed in and $ROOT spelled out."""
    if path in seen:
        raise ModelError(f"{path} includes itself")
    lines = []
    with open(path) as deck:
        for line in deck:
            match = re.match(r"\s*\.include\s+\$ROOT/(\S+)", line, re.IGNORECASE)
            if match:
                lines.extend(flatten(os.path.join(ROOT, match.group(1)), seen + (path,)))
            else:
                lines.append(line.replace("$ROOT", ROOT))
    return lines


def write_deck(folder, name, source):
    body = flatten(os.path.join(ROOT, source))
    title, rest = body[0], body[1:]
    deck = os.path.join(folder, name + ".sp")
    with open(deck, "w") as out:
        out.write(title)
        out.write(f".include {os.environ['SIGNOFF_HEADER']}\n")
        out.write(f".include {os.environ['SIGNOFF_NETLIST']}\n")
        out.writelines(rest)
    return deck


def run_ngspice(folder, deck):
    log = os.path.splitext(deck)[0] + ".log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    text = open(log).read()
    if status != 0 or re.search(r"^\s*(Error|error:|.*simulation\(s\) aborted)", text, re.MULTILINE):
        raise ModelError(f"ngspice failed on {os.path.basename(deck)}, see {log}")
    return text


def read_table(path, names):
    """wrdata's columns (time, value) per vector, as one time list and a list per name."""
    time, columns = [], {name: [] for name in names}
    with open(path) as table:
        for row in table:
            words = row.split()
            if not words:
                continue
            if len(words) != 2 * len(names):
                raise ModelError(f"garbled row in {path}: {row.strip()}")
            values = [float(word) for word in words]
            time.append(values[0])
            for index, name in enumerate(names):
                columns[name].append(values[2 * index + 1])
    if len(time) < 100:
        raise ModelError(f"{path} holds {len(time)} rows")
    return time, columns


# measurements on a table

def value_at(time, values, instant):
    """Linear interpolation, which fails outside the table."""
    if instant < time[0] or instant > time[-1]:
        raise ModelError(f"{instant:.4g} s lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= instant:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = 0.0 if span == 0 else (instant - time[low]) / span
    return values[low] + share * (values[high] - values[low])


def falling_edges(time, values, threshold, after=START_S):
    """Falling crossings from `after` on: the bridges start from 0 and reach the idle phases
    within a few ns, which must not count as an edge."""
    edges = []
    for index in range(1, len(time)):
        if time[index] < after:
            continue
        if values[index - 1] >= threshold > values[index]:
            share = (values[index - 1] - threshold) / (values[index - 1] - values[index])
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return edges


def lines_of(time, columns, vdd):
    """Each line's reset and signal levels, gain, sample and amplify window."""
    half = vdd / 2
    shr_edges = falling_edges(time, columns["shr"], half)
    shs_edges = falling_edges(time, columns["shs"], half)
    cfr_edges = falling_edges(time, columns["cfr"], half)
    if not shr_edges or len(shr_edges) != len(shs_edges) or len(cfr_edges) != len(shr_edges):
        raise ModelError(f"{len(shr_edges)} shr, {len(cfr_edges)} cfr and "
                         f"{len(shs_edges)} shs edges do not pair into lines")
    lines = []
    for shr, cfr, shs in zip(shr_edges, cfr_edges, shs_edges):
        if not shr < cfr < shs < shr + LINE_US * 1e-6:
            raise ModelError(f"phases out of order in the line at {shr:.4g} s")
        gsel = value_at(time, columns["gsel"], shr)
        hold = shs + HOLD_NS * 1e-9
        lines.append({
            "shr": shr, "cfr": cfr, "shs": shs,
            "gain": 1 if gsel > half else 4,
            "reset": value_at(time, columns["col"], shr - LEVEL_BEFORE_S),
            "signal": value_at(time, columns["col"], shs - LEVEL_BEFORE_S),
            "sample": value_at(time, columns["outp"], hold) - value_at(time, columns["outn"], hold),
        })
    return lines


# fits

def solve(matrix, vector):
    """Gaussian elimination with partial pivoting."""
    size = len(vector)
    rows = [list(matrix[index]) + [vector[index]] for index in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if abs(rows[pivot][column]) < 1e-300:
            raise ModelError("the fit is singular")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            for index in range(column, size + 1):
                rows[row][index] -= factor * rows[column][index]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][index] * result[index] for index in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def fit_static(points, gain):
    """sample = a1 x + a2 x^2 + gain vos, x = gain (reset - signal), least squares."""
    if len(points) < 3:
        raise ModelError(f"gain {gain} has {len(points)} points, the fit needs 3")
    basis = [(x, x * x, 1.0) for x, _ in points]
    normal = [[sum(row[i] * row[j] for row in basis) for j in range(3)] for i in range(3)]
    right = [sum(row[i] * sample for row, (_, sample) in zip(basis, points)) for i in range(3)]
    a1, a2, constant = solve(normal, right)
    return {"a1": a1, "a2": a2, "vos": constant / gain}


def target_of(static, gain, reset, column):
    x = gain * (reset - column)
    return static["a1"] * x + static["a2"] * x * x + gain * static["vos"]


def fit_tau(time, columns, line, static):
    """dv/dt = (target - v) / tau by least squares through the origin, over the part of the
    amplify phase where the error lies between TAU_BAND of the step."""
    gain = line["gain"]
    start = time.index(next(t for t in time if t >= line["cfr"] + 2e-9))
    stop = time.index(next(t for t in time if t >= line["shs"]))
    final = target_of(static, gain, line["reset"], line["signal"])
    start_value = columns["otap"][start] - columns["otan"][start]
    step = abs(final - start_value)
    if step < 0.05:
        raise ModelError(f"the step of {step:.3g} V is too small for a time constant")
    numerator = denominator = 0.0
    used = 0
    for index in range(start + 1, stop - 1):
        vod = columns["otap"][index] - columns["otan"][index]
        error = target_of(static, gain, line["reset"], columns["col"][index]) - vod
        if not TAU_BAND[0] * step <= abs(error) <= TAU_BAND[1] * step:
            continue
        slope = ((columns["otap"][index + 1] - columns["otan"][index + 1])
                 - (columns["otap"][index - 1] - columns["otan"][index - 1])) \
            / (time[index + 1] - time[index - 1])
        numerator += error * error
        denominator += error * slope
        used += 1
    if used < 20 or denominator <= 0:
        raise ModelError(f"no settling tail to fit at gain {gain} ({used} points)")
    return 1e9 * numerator / denominator


def fit_slew(time, columns, line):
    """Largest rate of the differential output over 2 ns, in V/ns."""
    start = time.index(next(t for t in time if t >= line["cfr"]))
    stop = time.index(next(t for t in time if t >= line["shs"]))
    best = 0.0
    for index in range(start, stop):
        later = index
        while later < stop and time[later] - time[index] < 2e-9:
            later += 1
        if later == index:
            continue
        change = (columns["otap"][later] - columns["otan"][later]) \
            - (columns["otap"][index] - columns["otan"][index])
        best = max(best, abs(change) / ((time[later] - time[index]) * 1e9))
    if best <= 0:
        raise ModelError("the output never moves")
    return best


def read_figure(text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if len(found) != 1:
        raise ModelError(f"expected one {name} in the run's output, found {len(found)}")
    return float(found[0])


# model in Icarus

def run_model(folder, parameters, time, column, gain):
    replay = os.path.join(folder, "vcol.txt")
    with open(replay, "w") as out:
        instant = 0.0
        while instant <= time[-1]:
            out.write(f"{instant * 1e9:.3f} {value_at(time, column, instant):.7f}\n")
            instant += 1e-9
    binary = os.path.join(folder, "replay.vvp")
    sources = [os.path.join(ROOT, "model", name) for name in ("replay_tb.sv", "line_source.sv", "dartcol_model.sv")]
    sources.append(os.path.join(ROOT, "rtl", "sequencer.sv"))
    compiled = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources,
                              capture_output=True, text=True)
    if compiled.returncode != 0:
        raise ModelError(f"iverilog failed: {compiled.stderr.strip()}")
    arguments = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    arguments += [f"+replay={replay}", f"+lines={len(COMPARE_LINES) + 1}",
                  f"+gain4={1 if gain == 4 else 0}"]
    result = subprocess.run(["vvp", "-n", binary] + arguments, capture_output=True, text=True,
                            cwd=folder)
    with open(os.path.join(folder, "model.log"), "w") as out:
        out.write(result.stdout + result.stderr)
    if result.returncode != 0 or "replay done" not in result.stdout:
        raise ModelError("the model run did not finish, see model.log")
    samples = {}
    for row in result.stdout.splitlines():
        words = row.split()
        if words[:1] == ["sample"]:
            samples[int(words[1])] = float(words[3])
    return samples


def model_parameters(statics, taus, slew, noise_uv):
    parameters = {}
    for gain in (4, 1):
        parameters[f"a1_g{gain}"] = statics[gain]["a1"]
        parameters[f"a2_g{gain}"] = statics[gain]["a2"]
        parameters[f"vos_g{gain}"] = statics[gain]["vos"]
        parameters[f"tau_g{gain}_ns"] = taus[gain]
    parameters["slew_v_per_ns"] = slew
    parameters["noise_uv"] = noise_uv
    return parameters


def agreement(transistor_lines, model_samples):
    worst = 0.0
    for index in COMPARE_LINES:
        if index not in model_samples:
            raise ModelError(f"the model gave no sample for line {index}")
        worst = max(worst, abs(model_samples[index] - transistor_lines[index]["sample"]))
    return 1e3 * worst


NAMES = ["col", "otap", "otan", "outp", "outn", "shr", "cfr", "shs", "gsel"]


def fit(folder, vdd):
    """Gain, bend and offset at each gain, time constants and slew, from the amplifier alone."""
    run_ngspice(folder, write_deck(folder, "fit", "benches/model/fit.sp"))
    time, columns = read_table(os.path.join(folder, "fit.dat"), NAMES)
    fit_lines = lines_of(time, columns, vdd)
    if len(fit_lines) != 6:
        raise ModelError(f"the fit run has {len(fit_lines)} lines, not 6")
    statics, taus = {}, {}
    for gain, indices in FIT_LINES.items():
        if any(fit_lines[index]["gain"] != gain for index in indices):
            raise ModelError(f"lines {indices} of the fit run are not all at gain {gain}")
        points = [(gain * (fit_lines[i]["reset"] - fit_lines[i]["signal"]),
                   fit_lines[i]["sample"]) for i in indices]
        statics[gain] = fit_static(points, gain)
        taus[gain] = fit_tau(time, columns, fit_lines[TAU_LINES[gain]], statics[gain])
    return statics, taus, fit_slew(time, columns, fit_lines[SLEW_LINE])


def compare(folder, vdd, parameters):
    """The whole column at each gain, in a folder of its own, replayed into the model. Both
    gains' transients run at once, one ngspice each."""
    runs = {}
    for gain in COMPARE_DECKS:
        place = os.path.join(folder, f"compare_g{gain}")
        os.makedirs(place, exist_ok=True)
        runs[gain] = (place, write_deck(place, "compare", COMPARE_DECKS[gain]))
    with ThreadPoolExecutor(max_workers=len(runs)) as pool:
        for result in [pool.submit(run_ngspice, place, deck) for place, deck in runs.values()]:
            result.result()
    compared = {}
    for gain, (place, _) in runs.items():
        time, columns = read_table(os.path.join(place, "compare.dat"), NAMES)
        compare_lines = lines_of(time, columns, vdd)
        if len(compare_lines) != len(COMPARE_LINES) + 1:
            raise ModelError(f"the gain-{gain} comparison has {len(compare_lines)} lines")
        if any(compare_lines[index]["gain"] != gain for index in COMPARE_LINES):
            raise ModelError(f"the gain-{gain} comparison ran at another gain")
        samples = run_model(place, parameters, time, columns["col"], gain)
        compared[gain] = (compare_lines, samples, agreement(compare_lines, samples))
    return compared


def worst_agreement(compared):
    """The larger disagreement of the gains compared, in mV."""
    if sorted(compared) != sorted(COMPARE_DECKS):
        raise ModelError(f"compared gains {sorted(compared)}, expected {sorted(COMPARE_DECKS)}")
    return max(agree for _, _, agree in compared.values())


def print_fit(parameters, statics):
    for name, value in parameters.items():
        print(f"{name} = {value:.6g}")
    for gain in (4, 1):
        print(f"gain_g{gain} = {gain * statics[gain]['a1']:.5f}")
        print(f"vos_g{gain}_mv = {1e3 * statics[gain]['vos']:.4f}")


def main(argv):
    """`model.py fit` stops after the fit; `model.py` goes on to the comparison."""
    if argv[1:] not in ([], ["fit"]):
        print("usage: model.py [fit]", file=sys.stderr)
        return 2
    folder = os.environ["SIGNOFF_DIR"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    try:
        statics, taus, slew = fit(folder, vdd)
        if argv[1:] == ["fit"]:
            parameters = model_parameters(statics, taus, slew, 0.0)
            del parameters["noise_uv"]
            print_fit(parameters, statics)
            return 0

        noise_text = run_ngspice(folder, write_deck(folder, "noise", "benches/noise.sp"))
        noise_uv = read_figure(noise_text, "read_noise_uv")

        parameters = model_parameters(statics, taus, slew, noise_uv)
        compared = compare(folder, vdd, {**parameters, "noise_uv": 0.0})
    except (OSError, ValueError, StopIteration, ModelError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for gain, (compare_lines, samples, _) in compared.items():
        for index in COMPARE_LINES:
            line = compare_lines[index]
            print(f"gain {gain} level {index}: dvcol "
                  f"{1e3 * (line['reset'] - line['signal']):.3f} mV, transistors "
                  f"{1e3 * line['sample']:.3f} mV, model {1e3 * samples[index]:.3f} mV")
    print_fit(parameters, statics)
    for gain, (_, _, agree) in compared.items():
        print(f"agree_g{gain}_mv = {agree:.4f}")
    print(f"agree_mv = {worst_agreement(compared):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
