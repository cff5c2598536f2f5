#!/usr/bin/env python3
"""Datasheet plots from a recorded signoff run of signoff/dartcol.toml.

usage: plots.py SPEC_FOLDER OUT_FOLDER
SPEC_FOLDER is the run's spec folder (build/signoff/dartcol/spec after `make test`).
"""

import os
import re
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

FULL_SCALE_MV = {1: 300.0, 4: 200.0}
NOISE_TERMS = [("reset_uv", "reset sampling"), ("signal_uv", "OTA, signal phase"),
               ("column_uv", "column line"), ("bias_uv", "bias"), ("adc_uv", "ADC sampling")]


class PlotError(Exception):
    pass


def read_text(path):
    if not os.path.exists(path):
        raise PlotError(f"missing {path}")
    with open(path) as file:
        return file.read()


def figure_of(text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*(\S+)", text, re.MULTILINE)
    if not found:
        raise PlotError(f"no {name} in the run")
    return float(found[-1])


def settling(spec, out):
    folder = os.path.join(spec, "settle", "tt")
    log = read_text(os.path.join(folder, "run.log"))
    marks = re.findall(r"^settle_marks (\S+) (\S+) (\S+) (\S+)", log, re.MULTILINE)
    if len(marks) != 1:
        raise PlotError("the settle run printed no marks")
    t_tx, t_shs, t_85, t_98 = (float(value) for value in marks[0])
    rows = [line.split() for line in read_text(os.path.join(folder, "settle.txt")).splitlines()]
    time = [float(row[0]) for row in rows if len(row) == 8]
    ota = [float(row[3]) for row in rows if len(row) == 8]
    if len(time) < 100:
        raise PlotError("settle.txt holds too few rows")
    window = [(t, v) for t, v in zip(time, ota) if t_tx - 20e-9 <= t <= t_98]
    final_points = [v for t, v in zip(time, ota) if t_85 <= t <= t_98]
    final = sum(final_points) / len(final_points)
    band = 1e-3 * final

    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 5), sharex=True)
    top.plot([1e9 * (t - t_tx) for t, _ in window], [1e3 * v for _, v in window])
    top.set_ylabel("outp - outn at the OTA (mV)")
    top.set_title("Settling of an 800 mV step at gain 4, tt")
    bottom.plot([1e9 * (t - t_tx) for t, _ in window], [1e3 * (v - final) for _, v in window])
    for level in (band, -band):
        bottom.axhline(1e3 * level, color="grey", linestyle="--", linewidth=0.8)
    bottom.axvline(200, color="red", linewidth=0.8)
    bottom.axvline(1e9 * (t_shs - t_tx), color="grey", linewidth=0.8)
    bottom.set_ylim(-5 * 1e3 * band, 5 * 1e3 * band)
    bottom.set_ylabel("error (mV), band 0.1 %")
    bottom.set_xlabel("time from tx rising (ns)")
    fig.tight_layout()
    fig.savefig(os.path.join(out, "settling-g4.png"), dpi=90)
    plt.close(fig)


def levels_of(spec, gain, corner="tt"):
    log = read_text(os.path.join(spec, f"cds_g{gain}", corner, "run.log"))
    rows = re.findall(r"^cds_level \S+ (\S+) (\S+) (\S+)$", log, re.MULTILINE)
    if len(rows) != 16:
        raise PlotError(f"cds_g{gain} at {corner} printed {len(rows)} levels")
    return sorted((float(dvcol), float(sample)) for _, dvcol, sample in rows)


def transfer(spec, out):
    fig, axes = plt.subplots(2, 2, figsize=(8, 5.5))
    for column, gain in enumerate((1, 4)):
        levels = levels_of(spec, gain)
        xs = [1e3 * x for x, _ in levels]
        ys = [1e3 * y for _, y in levels]
        count = len(xs)
        mean_x, mean_y = sum(xs) / count, sum(ys) / count
        slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) \
            / sum((x - mean_x) ** 2 for x in xs)
        offset = mean_y - slope * mean_x
        full_scale = gain * FULL_SCALE_MV[gain]
        residual = [100 * (y - slope * x - offset) / full_scale for x, y in zip(xs, ys)]
        axes[0][column].plot(xs, ys, "o-", markersize=3)
        axes[0][column].set_title(f"gain {gain}, tt, 16 levels")
        axes[0][column].set_ylabel("sample (mV)")
        axes[1][column].plot(xs, residual, "o-", markersize=3)
        axes[1][column].axhline(0.5, color="red", linewidth=0.8)
        axes[1][column].axhline(-0.5, color="red", linewidth=0.8)
        axes[1][column].set_ylabel("INL (% of full scale)")
        axes[1][column].set_xlabel("delta vcol (mV)")
    fig.tight_layout()
    fig.savefig(os.path.join(out, "cds-transfer.png"), dpi=90)
    plt.close(fig)


def noise(spec, out):
    log = read_text(os.path.join(spec, "noise", "tt", "run.log"))
    values = [figure_of(log, name) for name, _ in NOISE_TERMS]
    total = figure_of(log, "read_noise_uv")
    labels = [label for _, label in NOISE_TERMS]
    fig, axis = plt.subplots(figsize=(6, 3))
    axis.barh(labels[::-1], values[::-1])
    axis.set_xlabel("uV rms at the column line")
    axis.set_title(f"Read noise at gain 4, tt: {total:.1f} uV (root sum of squares)")
    fig.tight_layout()
    fig.savefig(os.path.join(out, "noise-breakdown.png"), dpi=90)
    plt.close(fig)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    spec, out = argv[1], argv[2]
    os.makedirs(out, exist_ok=True)
    try:
        settling(spec, out)
        transfer(spec, out)
        noise(spec, out)
    except (OSError, ValueError, ZeroDivisionError, PlotError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
