#!/usr/bin/env python3
"""Settling time of the gain-4 step from the traces that settle.sp writes."""

import os
import sys

BAND = 1e-3
DRIFT_LIMIT = 0.2e-3
STEP_TARGET = 0.8
STEP_TOLERANCE = 0.01
FOLLOW_DELAY = 5e-9
FOLLOW_MIN_ERROR = 2e-3
LOOP_FIT_DELAY = 5e-9


class MeasureError(Exception):
    pass


def read_marks(lines):
    """The row 'settle_marks T_TX T_SHS T_FINAL_START T_FINAL_END T_TX_FALL', seconds."""
    for line in lines:
        words = line.split()
        if words and words[0] == "settle_error":
            raise MeasureError(line.strip())
        if words and words[0] == "settle_marks":
            if len(words) != 6:
                raise MeasureError(f"garbled marks: {line.strip()}")
            try:
                return tuple(float(word) for word in words[1:])
            except ValueError as error:
                raise MeasureError(f"garbled marks: {line.strip()}") from error
    raise MeasureError("no settle_marks row")


def read_traces(lines):
    """wrdata columns, each after its time: ADC-capacitor difference, OTA output difference,
    column and floating diffusion."""
    times, adc, ota, column, diffusion = [], [], [], [], []
    for line in lines:
        words = line.split()
        if not words:
            continue
        if len(words) != 8:
            raise MeasureError(f"garbled trace row: {line.strip()}")
        try:
            values = [float(word) for word in words]
        except ValueError as error:
            raise MeasureError(f"garbled trace row: {line.strip()}") from error
        times.append(values[0])
        adc.append(values[1])
        ota.append(values[3])
        column.append(values[5])
        diffusion.append(values[7])
    if len(times) < 10:
        raise MeasureError("trace too short")
    return times, adc, ota, column, diffusion


def value_at(times, values, when):
    if when < times[0] or when > times[-1]:
        raise MeasureError(f"time {when:g} outside the trace")
    for index in range(1, len(times)):
        if times[index] >= when:
            span = times[index] - times[index - 1]
            if span <= 0:
                return values[index]
            share = (when - times[index - 1]) / span
            return values[index - 1] + share * (values[index] - values[index - 1])
    return values[-1]


def mean_over(times, values, start, end):
    window = [v for t, v in zip(times, values) if start <= t <= end]
    if len(window) < 2:
        raise MeasureError("no samples in the final-value window")
    return sum(window) / len(window)


def last_exit(times, values, final, band, start, stop):
    """Last instant in [start, stop] at which the trace leaves final +- band, interpolated;
    None if it is never outside. Raises if it is outside at stop."""
    inside = [(t, v) for t, v in zip(times, values) if start <= t <= stop]
    for index in range(len(inside) - 1, -1, -1):
        t, v = inside[index]
        if abs(v - final) > band:
            if index == len(inside) - 1:
                raise MeasureError("outside the band at the end of the window")
            t_next, v_next = inside[index + 1]
            error, error_next = abs(v - final) - band, abs(v_next - final) - band
            return t + (t_next - t) * error / (error - error_next)
    return None


def column_settle(times, column, marks):
    """The column's own settling time in ns, to 0.1 % of its step, from the tx edge."""
    t_tx, t_shs, t_start, t_end = marks[:4]
    final = mean_over(times, column, t_start, t_end)
    step = final - value_at(times, column, t_tx)
    if abs(step) < 1e-3:
        raise MeasureError("the column does not move")
    exit_time = last_exit(times, column, final, BAND * abs(step), t_tx, t_shs)
    if exit_time is None:
        raise MeasureError("the column never left its band")
    return 1e9 * (exit_time - t_tx)


def follow_ratio(times, column, diffusion, marks):
    """How much of the column's remaining error floating diffusion carries, 5 ns after tx
    closes: (FD - FD final) / (column - column final)."""
    t_start, t_end, t_tx_fall = marks[2:5]
    when = t_tx_fall + FOLLOW_DELAY
    column_error = value_at(times, column, when) - mean_over(times, column, t_start, t_end)
    diffusion_error = value_at(times, diffusion, when) - mean_over(times, diffusion, t_start, t_end)
    if abs(column_error) < FOLLOW_MIN_ERROR:
        raise MeasureError("the column is already settled when tx closes")
    return diffusion_error / column_error


def loop_tau(times, ota, column, marks):
    """The gain-4 loop's time constant in ns, with the loop taken as one pole that follows the
    column: the OTA output's change from the tx edge tracks G times the column's change, with G
    the ratio of the two changes in the final-value window. Fitted by least squares on the
    integral form, d_out(t) - d_out(t0) = (1 / tau) * integral from t0 to t of
    (G * d_col - d_out), from 5 ns after tx falls (past the transfer gate's kick) to the shs
    edge."""
    if len(marks) != 5:
        raise MeasureError("no tx fall among the marks")
    t_tx, t_shs, t_start, t_end, t_tx_fall = marks
    out_start = value_at(times, ota, t_tx)
    column_start = value_at(times, column, t_tx)
    column_step = mean_over(times, column, t_start, t_end) - column_start
    if abs(column_step) < 1e-3:
        raise MeasureError("the column does not move")
    gain = (mean_over(times, ota, t_start, t_end) - out_start) / column_step

    fit_start = t_tx_fall + LOOP_FIT_DELAY
    if not t_tx < fit_start < t_shs:
        raise MeasureError("marks out of order")
    window = [(t, o - out_start, c - column_start)
              for t, o, c in zip(times, ota, column) if fit_start <= t <= t_shs]
    if len(window) < 10:
        raise MeasureError("no samples in the fit window")

    # integral of the loop's error, and the output's change, both from the window start
    area, numerator, denominator = 0.0, 0.0, 0.0
    previous_time, previous_error = None, None
    out_first = window[0][1]
    for time, out, col in window:
        error = gain * col - out
        if previous_time is not None:
            area += 0.5 * (error + previous_error) * (time - previous_time)
        previous_time, previous_error = time, error
        rise = out - out_first
        numerator += area * rise
        denominator += rise * rise
    if numerator <= 0 or denominator <= 0:
        raise MeasureError("the output does not follow the column")
    return 1e9 * numerator / denominator


def settle(times, adc, ota, marks):
    """Returns (t_settle_ns or None, step_mv, reason)."""
    t_tx, t_shs, t_start, t_end = marks[:4]
    if not t_tx < t_shs <= t_start < t_end:
        raise MeasureError("marks out of order")

    window = [v for t, v in zip(times, ota) if t_start <= t <= t_end]
    if len(window) < 2:
        raise MeasureError("no samples in the final-value window")
    final = sum(window) / len(window)
    drift = max(window) - min(window)
    step = final - value_at(times, adc, t_tx)
    step_mv = 1e3 * step
    if drift >= DRIFT_LIMIT:
        return None, step_mv, f"final value drifts {1e3 * drift:.3f} mV"
    if step <= 0:
        return None, step_mv, "the step has the wrong sign"
    if abs(step - STEP_TARGET) > STEP_TOLERANCE * STEP_TARGET:
        return None, step_mv, "the step is not 800 mV within 1 %"

    band = BAND * step
    if abs(value_at(times, adc, t_shs) - final) > band:
        return None, step_mv, "outside the band when shs opens"

    # last instant outside the band, found by walking back from the shs edge
    inside = [(t, v) for t, v in zip(times, adc) if t_tx <= t <= t_shs]
    last_out = None
    for index in range(len(inside) - 1, -1, -1):
        t, v = inside[index]
        if abs(v - final) > band:
            if index == len(inside) - 1:
                return None, step_mv, "outside the band when shs opens"
            t_next, v_next = inside[index + 1]
            error, error_next = abs(v - final) - band, abs(v_next - final) - band
            last_out = t + (t_next - t) * error / (error - error_next)
            break
    if last_out is None:
        return None, step_mv, "the trace never left the band, so no transfer was seen"
    return 1e9 * (last_out - t_tx), step_mv, ""


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        with open(os.path.join(folder, "run.log")) as log:
            marks = read_marks(log)
        with open(os.path.join(folder, "settle.txt")) as data:
            times, adc, ota, column, diffusion = read_traces(data)
        t_settle, step_mv, reason = settle(times, adc, ota, marks)
    except (OSError, MeasureError) as error:
        print(f"settle: {error}", file=sys.stderr)
        return 1
    print(f"step_mv = {step_mv:.2f}")

    # the column's own figures, so the split between column and amplifier stays visible
    try:
        print(f"col_settle_ns = {column_settle(times, column, marks):.2f}")
    except MeasureError as error:
        print(f"settle: no column settling time, {error}")
    try:
        print(f"fd_follow = {follow_ratio(times, column, diffusion, marks):.3f}")
    except MeasureError as error:
        print(f"settle: no follow ratio, {error}")
    try:
        print(f"loop_tau_ns = {loop_tau(times, ota, column, marks):.2f}")
    except MeasureError as error:
        print(f"settle: no loop time constant, {error}")

    if t_settle is None:
        print(f"settle: no value, {reason}")
        return 0
    print(f"t_settle_ns = {t_settle:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
