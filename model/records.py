#!/usr/bin/env python3
"""Long records on the fitted model: the 256-level linearity sweep at both gains and 1000 dark
rows of temporal noise at gain 4, at each corner whose model run is given.

usage: records.py OUT_MARKDOWN RUN_FOLDER...   (each RUN_FOLDER holds a model run's command.log)
"""

import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "post"))
import cds  # noqa: E402

SWEEP_LEVELS = 256
NOISE_ROWS = 1000
NOISE_SEED = 7
FULL_SCALE_V = {1: 0.3, 4: 0.2}
PARAMETERS = ["a1_g4", "a2_g4", "vos_g4", "tau_g4_ns", "a1_g1", "a2_g1", "vos_g1", "tau_g1_ns",
              "slew_v_per_ns", "noise_uv"]


class RecordError(Exception):
    pass


def read_parameters(log_text):
    parameters = {}
    for name in PARAMETERS:
        found = re.findall(rf"^{name} = (\S+)$", log_text, re.MULTILINE)
        if len(found) != 1:
            raise RecordError(f"the model run printed {len(found)} values of {name}")
        parameters[name] = float(found[0])
    return parameters


def compile_bench(folder):
    binary = os.path.join(folder, "records.vvp")
    sources = [os.path.join(ROOT, "model", "records_tb.sv"),
               os.path.join(ROOT, "model", "line_source.sv"),
               os.path.join(ROOT, "model", "dartcol_model.sv"),
               os.path.join(ROOT, "rtl", "sequencer.sv")]
    result = subprocess.run(["iverilog", "-g2012", "-o", binary] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise RecordError(f"iverilog failed: {result.stderr.strip()}")
    return binary


def run_records(binary, parameters, arguments, lines):
    plusargs = [f"+{name}={value:.9g}" for name, value in parameters.items()]
    result = subprocess.run(["vvp", "-n", binary] + plusargs + arguments + [f"+lines={lines}"],
                            capture_output=True, text=True)
    rows = []
    for row in result.stdout.splitlines():
        words = row.split()
        if words[:1] == ["line"]:
            rows.append((int(words[1]), float(words[2]), float(words[3])))
    if result.returncode != 0 or len(rows) != lines:
        raise RecordError(f"the records bench gave {len(rows)} of {lines} lines")
    return rows


def linearity(rows, gain):
    swings = [row[1] for row in rows]
    samples = [row[2] for row in rows]
    slope, offset = cds.best_fit(swings, samples)
    worst = max(abs(sample - (slope * swing + offset)) for swing, sample in zip(swings, samples))
    full_scale_out = gain * FULL_SCALE_V[gain]
    return {"inl_pct": 100 * worst / full_scale_out, "gain": slope}


def noise(rows, gain):
    values = [row[2] / gain for row in rows]
    mean = sum(values) / len(values)
    return 1e6 * math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))


def main(argv):
    if len(argv) < 3:
        print(__doc__, file=sys.stderr)
        return 2
    out_path, folders = argv[1], argv[2:]
    table = ["| Corner | INL gain 1 (%) | INL gain 4 (%) | noise record (uV rms) | "
             "noise estimate (uV) | record / estimate |", "|---|---|---|---|---|---|"]
    status = 0
    for folder in folders:
        corner = os.path.basename(os.path.normpath(folder))
        try:
            with open(os.path.join(folder, "command.log")) as log:
                parameters = read_parameters(log.read())
            binary = compile_bench(folder)
            quiet = {**parameters, "noise_uv": 0.0}
            inl = {}
            for gain in (1, 4):
                rows = run_records(binary, quiet, [f"+gain={gain}",
                                                   f"+full_scale_v={FULL_SCALE_V[gain]}"],
                                   SWEEP_LEVELS)
                inl[gain] = linearity(rows, gain)["inl_pct"]
            rows = run_records(binary, {**parameters, "seed": NOISE_SEED},
                               ["+gain=4", "+full_scale_v=0"], NOISE_ROWS)
            rms = noise(rows, 4)
            estimate = parameters["noise_uv"]
            table.append(f"| {corner} | {inl[1]:.4f} | {inl[4]:.4f} | {rms:.1f} | "
                         f"{estimate:.1f} | {rms / estimate:.3f} |")
        except (OSError, ValueError, RecordError) as error:
            table.append(f"| {corner} | failed: {error} | | | | |")
            status = 1
    with open(out_path, "w") as out:
        out.write("Model records of `make model-records`: each corner's parameters come from its run of\n"
                  "`signoff sim signoff/dartcol.toml model`, whose log is model-run.log beside this file.\n"
                  f"INL is against a best-fit line over {SWEEP_LEVELS} evenly spaced levels to full scale "
                  f"(300 mV of column at gain 1,\n200 mV at gain 4). The noise record is {NOISE_ROWS} "
                  f"dark rows at gain 4 with seed {NOISE_SEED}, referred to the column.\n\n")
        out.write("\n".join(table) + "\n")
    print("\n".join(table))
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv))
