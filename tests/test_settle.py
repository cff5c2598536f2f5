import math

import pytest

import settle

T_TX = 430e-9
T_SHS = 650e-9
MARKS = (T_TX, T_SHS, 850e-9, 980e-9)


def traces(shape, stop=1000e-9, step=0.1e-9):
    times, adc, ota = [], [], []
    count = int(round(stop / step))
    for index in range(count + 1):
        time = index * step
        value = shape(time)
        times.append(time)
        ota.append(value)
        # the ADC side holds after shs opens
        adc.append(value if time <= T_SHS else shape(T_SHS))
    return times, adc, ota


def exponential(tau, final=0.8, base=0.0):
    def shape(time):
        if time < T_TX:
            return base
        return base + final * (1 - math.exp(-(time - T_TX) / tau))
    return shape


def test_exponential_tau_10ns_gives_69ns():
    t_settle, step_mv, _ = settle.settle(*traces(exponential(10e-9)), MARKS)
    assert t_settle == pytest.approx(10 * math.log(1000), abs=0.2)
    assert step_mv == pytest.approx(800, abs=0.01)


def test_slower_tau_doubles():
    t_settle, _, _ = settle.settle(*traces(exponential(20e-9)), MARKS)
    assert t_settle == pytest.approx(20 * math.log(1000), abs=0.3)


def test_flat_trace_gives_no_value():
    t_settle, _, reason = settle.settle(*traces(lambda time: 0.1), MARKS)
    assert t_settle is None and reason


def test_wrong_sign_step_gives_no_value():
    t_settle, step_mv, _ = settle.settle(*traces(exponential(10e-9, final=-0.8)), MARKS)
    assert t_settle is None
    assert step_mv < 0


def test_late_kick_moves_the_figure():
    base = exponential(10e-9)

    def kicked(time):
        bump = 2e-3 if 580e-9 <= time < 590e-9 else 0.0
        return base(time) + bump

    t_settle, _, _ = settle.settle(*traces(kicked), MARKS)
    assert t_settle == pytest.approx(590e-9 * 1e9 - T_TX * 1e9, abs=0.5)


def test_outside_at_sample_gives_no_value():
    # overshoots and returns with tau 60 ns, still 2.4 mV high when shs opens 220 ns after tx
    def overshoot(time):
        if time < T_TX:
            return 0.0
        elapsed = time - T_TX
        tail = 2.4e-3 * math.exp((220e-9 - elapsed) / 60e-9)
        return 0.8 * (1 - math.exp(-elapsed / 10e-9)) + tail * (1 - math.exp(-elapsed / 5e-9))

    times, adc, ota = traces(overshoot)
    error_at_shs = abs(adc[int(T_SHS / 0.1e-9)] - 0.8)
    assert error_at_shs > 0.8e-3
    t_settle, _, reason = settle.settle(times, adc, ota, MARKS)
    assert t_settle is None and "shs" in reason


def test_drifting_final_value_gives_no_value():
    def drifting(time):
        return exponential(10e-9)(time) + (1e-3 * (time - 800e-9) / 200e-9 if time > 800e-9 else 0)

    t_settle, _, reason = settle.settle(*traces(drifting), MARKS)
    assert t_settle is None and "drift" in reason


def test_step_not_800mv_gives_no_value():
    t_settle, _, reason = settle.settle(*traces(exponential(10e-9, final=0.7)), MARKS)
    assert t_settle is None and "800" in reason


def test_garbled_inputs_fail():
    with pytest.raises(settle.MeasureError):
        settle.read_marks(["settle_marks 1e-9 2e-9"])
    with pytest.raises(settle.MeasureError):
        settle.read_marks(["nothing here"])
    with pytest.raises(settle.MeasureError):
        settle.read_traces(["1 2 3"] * 20)


def test_missing_files_fail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    assert settle.main(["settle.py"]) == 1


def test_error_row_fails():
    with pytest.raises(settle.MeasureError):
        settle.read_marks(["settle_error missing edge", "settle_marks 1e-9 2e-9 3e-9 4e-9"])


MARKS_WITH_FALL = (T_TX, T_SHS, 850e-9, 980e-9, T_TX + 30e-9)


def column_traces(tau, follow, step=-0.2, base=0.9, stop=1000e-9, spacing=0.1e-9):
    times, column, diffusion = [], [], []
    for index in range(int(round(stop / spacing)) + 1):
        time = index * spacing
        error = 0.0 if time < T_TX else -step * math.exp(-(time - T_TX) / tau)
        level = base if time < T_TX else base + step + error
        times.append(time)
        column.append(level)
        diffusion.append(1.6 + follow * (level - base - step))
    return times, column, diffusion


def test_column_tau_10ns_gives_69ns():
    times, column, _ = column_traces(10e-9, 0.1)
    assert settle.column_settle(times, column, MARKS_WITH_FALL) == pytest.approx(69.08, abs=0.2)


def test_column_slower_tau_doubles():
    times, column, _ = column_traces(20e-9, 0.1)
    assert settle.column_settle(times, column, MARKS_WITH_FALL) == pytest.approx(138.2, abs=0.3)


def test_column_that_never_moves_fails():
    times = [index * 1e-9 for index in range(1001)]
    with pytest.raises(settle.MeasureError):
        settle.column_settle(times, [0.9] * len(times), MARKS_WITH_FALL)


def test_follow_ratio_is_read_back():
    times, column, diffusion = column_traces(20e-9, 0.12)
    assert settle.follow_ratio(times, column, diffusion, MARKS_WITH_FALL) == pytest.approx(0.12, abs=0.002)
    times, column, diffusion = column_traces(20e-9, 0.7)
    assert settle.follow_ratio(times, column, diffusion, MARKS_WITH_FALL) == pytest.approx(0.7, abs=0.005)


def test_follow_ratio_keeps_its_sign():
    times, column, diffusion = column_traces(20e-9, -0.3)
    assert settle.follow_ratio(times, column, diffusion, MARKS_WITH_FALL) == pytest.approx(-0.3, abs=0.005)


def test_follow_ratio_of_a_settled_column_fails():
    times, column, diffusion = column_traces(0.5e-9, 0.1)
    with pytest.raises(settle.MeasureError):
        settle.follow_ratio(times, column, diffusion, MARKS_WITH_FALL)


def test_trace_rows_need_all_four_signals():
    row = "1e-9 0.1 1e-9 0.2 1e-9 0.9 1e-9 1.6"
    times, adc, ota, column, diffusion = settle.read_traces([row] * 20)
    assert (adc[0], ota[0], column[0], diffusion[0]) == (0.1, 0.2, 0.9, 1.6)
    with pytest.raises(settle.MeasureError):
        settle.read_traces(["1e-9 0.1 1e-9 0.2 1e-9 0.9"] * 20)


def test_marks_carry_the_tx_fall():
    marks = settle.read_marks(["settle_marks 1e-9 2e-9 3e-9 4e-9 1.5e-9"])
    assert marks == (1e-9, 2e-9, 3e-9, 4e-9, 1.5e-9)
    with pytest.raises(settle.MeasureError):
        settle.read_marks(["settle_marks 1e-9 2e-9 3e-9 4e-9"])


def loop_traces(column_tau, loop_tau, gain=-4.0, step=-0.2, base=0.9, stop=1000e-9, spacing=0.1e-9):
    """Column settling with one time constant and an output that follows gain times the column
    through one pole of its own."""
    times, ota, column = [], [], []
    for index in range(int(round(stop / spacing)) + 1):
        time = index * spacing
        elapsed = max(0.0, time - T_TX)
        column_share = 1 - math.exp(-elapsed / column_tau)
        out_share = 1 - (column_tau * math.exp(-elapsed / column_tau)
                         - loop_tau * math.exp(-elapsed / loop_tau)) / (column_tau - loop_tau)
        times.append(time)
        column.append(base + step * column_share)
        ota.append(gain * step * out_share)
    return times, ota, column


def test_loop_tau_is_read_back_behind_a_slower_column():
    times, ota, column = loop_traces(20e-9, 10e-9)
    assert settle.loop_tau(times, ota, column, MARKS_WITH_FALL) == pytest.approx(10.0, rel=0.02)


def test_loop_tau_is_read_back_ahead_of_a_faster_column():
    times, ota, column = loop_traces(10e-9, 20e-9)
    assert settle.loop_tau(times, ota, column, MARKS_WITH_FALL) == pytest.approx(20.0, rel=0.02)


def test_loop_tau_keeps_to_the_gain_sign():
    times, ota, column = loop_traces(15e-9, 12e-9, gain=4.0)
    assert settle.loop_tau(times, ota, column, MARKS_WITH_FALL) == pytest.approx(12.0, rel=0.02)


def test_loop_tau_of_a_still_column_fails():
    times, ota, _ = loop_traces(15e-9, 12e-9)
    with pytest.raises(settle.MeasureError):
        settle.loop_tau(times, ota, [0.9] * len(times), MARKS_WITH_FALL)


def test_loop_tau_of_a_still_output_fails():
    times, _, column = loop_traces(15e-9, 12e-9)
    with pytest.raises(settle.MeasureError):
        settle.loop_tau(times, [0.1] * len(times), column, MARKS_WITH_FALL)


def test_loop_tau_needs_the_tx_fall():
    times, ota, column = loop_traces(15e-9, 12e-9)
    with pytest.raises(settle.MeasureError):
        settle.loop_tau(times, ota, column, MARKS)
