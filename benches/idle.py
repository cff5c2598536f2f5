#!/usr/bin/env python3
"""First line after a long idle, against the first line after a short one.

The sequencer's RTL runs 5000 idle counts in Icarus (benches/idle/hold_tb.sv) and gives the
longest stretch over which it holds rs and rst high. A stretch as long as that run means the
sequencer holds them for as long as the idle lasts, taken here as one second, which at 85 C
is long enough for leakage to bring the boosted lines to their floor. The drivers, pixel,
load and bias then hold the idle phases for those times (benches/idle/hold.sp), and the whole
column runs its first line twice (benches/idle/first_line.sp): from the reset line, row line
and floating diffusion as 100 ns of idle leave them, and as the holds leave them, at gain 1
and full-scale light. The figure is the difference of the two samples in % of the 300 mV
gain-1 full scale.
"""

import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

from model import ModelError, read_figure, run_ngspice, write_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
STATE = ("rst", "rs", "fd")
IDLES = ("short", "long")
FULL_SCALE_MV = 300.0
COUNT_S = 10e-9
WHOLE_IDLE_S = 1.0
SEQUENCER = "/build/rtl/sequencer.vvp"
WARM_SEQUENCER = "/build/rtl/sequencer_warm.vvp"


def sequencer_holds(folder):
    """The longest idle holds of rs and rst in the sequencer's RTL, in counts, and the length
    of the idle run they were found in."""
    vvp = os.path.join(folder, "hold_tb.vvp")
    log = os.path.join(folder, "hold_tb.log")
    with open(log, "w") as out:
        built = subprocess.run(["iverilog", "-g2012", "-o", vvp, "rtl/sequencer.sv",
                                "benches/idle/hold_tb.sv"], cwd=ROOT, stdout=out,
                               stderr=subprocess.STDOUT).returncode
        ran = built == 0 and subprocess.run(["vvp", "-n", vvp], cwd=folder, stdout=out,
                                            stderr=subprocess.STDOUT).returncode == 0
    if not ran:
        raise ModelError(f"the sequencer's hold testbench failed, see {log}")
    text = open(log).read()
    return {name: int(read_figure(text, f"{name}_hold_counts")) for name in ("rs", "rst")}, \
        int(read_figure(text, "idle_counts"))


def hold_seconds(counts, idle_counts):
    """A hold as long as the whole run is taken as the whole idle."""
    if counts <= 0 or counts > idle_counts:
        raise ModelError(f"a hold of {counts} counts in a run of {idle_counts}")
    return WHOLE_IDLE_S if counts == idle_counts else counts * COUNT_S


def idle_state(text, idle):
    """The reset line, row line and floating diffusion that the hold run printed for an idle."""
    return {name: read_figure(text, f"{name}_{idle}") for name in STATE}


def warm_sequencer(deck):
    """Point the deck's co-simulation at the sequencer built with no start-up wait, which
    stands for one that has idled long since its wait."""
    with open(deck) as text:
        body = text.read()
    if body.count(SEQUENCER) != 1:
        raise ModelError(f"{deck} names {SEQUENCER} {body.count(SEQUENCER)} times, not once")
    with open(deck, "w") as text:
        text.write(body.replace(SEQUENCER, WARM_SEQUENCER))


def first_line(folder, idle, state):
    """The whole column's first line from one idle state, in a folder of its own."""
    place = os.path.join(folder, idle)
    os.makedirs(place, exist_ok=True)
    with open(os.path.join(place, "idle_state.spice"), "w") as out:
        out.write(".param " + " ".join(f"{name}_idle={state[name]:.6g}" for name in STATE) + "\n")
    deck = write_deck(place, "first_line", "benches/idle/first_line.sp")
    warm_sequencer(deck)
    text = run_ngspice(place, deck)
    if "idle_error" in text:
        raise ModelError(f"the {idle} idle's first line did not run, see {place}")
    return {name: read_figure(text, name) for name in ("sample_mv", "fd_reset", "col_signal")}


def error_pct(before_mv, after_mv):
    return 100.0 * abs(after_mv - before_mv) / FULL_SCALE_MV


def main():
    folder = os.environ["SIGNOFF_DIR"]
    try:
        counts, idle_counts = sequencer_holds(folder)
        holds = {name: hold_seconds(counts[name], idle_counts) for name in counts}
        with open(os.path.join(folder, "hold_times.spice"), "w") as out:
            out.write(f".csparam rs_hold={holds['rs']:.6g} rst_hold={holds['rst']:.6g} "
                      f"run={max(holds.values()) + 200e-9:.6g}\n")
        hold = run_ngspice(folder, write_deck(folder, "hold", "benches/idle/hold.sp"))
        states = {idle: idle_state(hold, idle) for idle in IDLES}
        drift_mv = read_figure(hold, "drift_mv")
        with ThreadPoolExecutor(max_workers=len(IDLES)) as pool:
            runs = {idle: pool.submit(first_line, folder, idle, states[idle]) for idle in IDLES}
            lines = {idle: run.result() for idle, run in runs.items()}
    except (OSError, ValueError, ModelError) as error:
        print(f"idle: {error}", file=sys.stderr)
        return 1

    for name in counts:
        print(f"{name}_hold_us = {holds[name] * 1e6:.3f}")
    for idle in IDLES:
        for name in STATE:
            print(f"{name}_{idle}_v = {states[idle][name]:.4f}")
        print(f"fd_reset_{idle}_v = {lines[idle]['fd_reset']:.4f}")
        print(f"col_signal_{idle}_v = {lines[idle]['col_signal']:.4f}")
        print(f"sample_{idle}_mv = {lines[idle]['sample_mv']:.4f}")
    print(f"rst_drift_mv = {drift_mv:.3f}")
    print(f"first_line_error_pct = "
          f"{error_pct(lines['short']['sample_mv'], lines['long']['sample_mv']):.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
