import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import model  # noqa: E402

VDD = 1.8
STEP = 0.2e-9


def line_table(lines, tau=10e-9, slew=None, static=(1.0, 0.0, 0.0), gains=None, reset=0.9):
    """Synthetic run: per line (1 us from 0.1 us) shr falls at 0.4, cfr at 0.41, shs at 0.65 us,
    the column steps by delta at 0.43 us, and the output settles as one pole (optionally
    slew limited) to a1 x + a2 x^2 + gain vos."""
    a1, a2, vos = static
    time, columns = [], {name: [] for name in model.NAMES}
    vod = held = 0.0
    count = int(round((0.1e-6 + len(lines) * 1e-6) / STEP))
    for index in range(count):
        now = index * STEP
        number = min(int((now - 0.1e-6) // 1e-6), len(lines) - 1) if now >= 0.1e-6 else 0
        local = now - 0.1e-6 - number * 1e-6
        gain = gains[number] if gains else 4
        delta = lines[number] if local >= 0.43e-6 else 0.0
        column = reset - delta
        shr = VDD if local < 0.4e-6 else 0.0
        cfr = VDD if local < 0.41e-6 else 0.0
        shs = VDD if 0.2e-6 <= local < 0.65e-6 else 0.0
        if local < 0.41e-6:
            target = 0.0
        else:
            x = gain * delta
            target = a1 * x + a2 * x * x + gain * vos
        change = (target - vod) * (1 - math.exp(-STEP / tau))
        if slew is not None:
            change = max(-slew * STEP * 1e9, min(slew * STEP * 1e9, change))
        vod += change
        if 0.2e-6 <= local < 0.65e-6:
            held = vod
        time.append(now)
        values = {
            "col": column, "otap": vod / 2, "otan": -vod / 2,
            "outp": held / 2, "outn": -held / 2,
            "shr": shr, "cfr": cfr, "shs": shs,
            "gsel": 0.0 if gain == 4 else VDD,
        }
        for name in model.NAMES:
            columns[name].append(values[name])
    return time, columns


def test_lines_read_levels_and_gain():
    time, columns = line_table([0.0, 0.1, 0.2], gains=[4, 4, 1])
    lines = model.lines_of(time, columns, VDD)
    assert len(lines) == 3
    assert [line["gain"] for line in lines] == [4, 4, 1]
    assert lines[1]["reset"] - lines[1]["signal"] == pytest.approx(0.1, abs=1e-9)
    assert lines[1]["sample"] == pytest.approx(0.4, abs=1e-4)
    assert lines[2]["sample"] == pytest.approx(0.2, abs=1e-4)


def test_fit_static_recovers_gain_bend_and_offset():
    a1, a2, vos = 0.99, -0.01, -0.3e-3
    points = [(x, a1 * x + a2 * x * x + 4 * vos) for x in (0.0, 0.4, 0.8)]
    fitted = model.fit_static(points, 4)
    assert fitted["a1"] == pytest.approx(a1, abs=1e-9)
    assert fitted["a2"] == pytest.approx(a2, abs=1e-9)
    assert fitted["vos"] == pytest.approx(vos, abs=1e-12)


def test_fit_static_needs_three_points():
    with pytest.raises(model.ModelError):
        model.fit_static([(0.0, 0.0), (0.8, 0.8)], 4)


@pytest.mark.parametrize("tau", [6e-9, 12e-9])
def test_fit_tau_gives_the_time_constant(tau):
    time, columns = line_table([0.1], tau=tau)
    line = model.lines_of(time, columns, VDD)[0]
    static = {"a1": 1.0, "a2": 0.0, "vos": 0.0}
    assert model.fit_tau(time, columns, line, static) == pytest.approx(tau * 1e9, rel=0.05)


def test_fit_tau_refuses_a_flat_line():
    time, columns = line_table([0.0])
    line = model.lines_of(time, columns, VDD)[0]
    with pytest.raises(model.ModelError):
        model.fit_tau(time, columns, line, {"a1": 1.0, "a2": 0.0, "vos": 0.0})


def test_fit_slew_gives_the_rate():
    time, columns = line_table([0.2], tau=3e-9, slew=0.02)
    line = model.lines_of(time, columns, VDD)[0]
    assert model.fit_slew(time, columns, line) == pytest.approx(0.02, rel=0.02)


def test_agreement_takes_the_worst_in_either_order():
    lines = [{"sample": 0.0}] + [{"sample": 0.1 * index} for index in range(1, 9)]
    samples = {index: 0.1 * index for index in range(1, 9)}
    samples[2] += 1.5e-3
    samples[7] -= 0.5e-3
    assert model.agreement(lines, samples) == pytest.approx(1.5, abs=1e-9)
    samples[2] -= 1.5e-3
    samples[7] -= 2.5e-3
    assert model.agreement(lines, samples) == pytest.approx(3.0, abs=1e-9)


def test_worst_agreement_takes_the_larger_gain_in_either_order():
    assert model.worst_agreement({4: (None, None, 0.18), 1: (None, None, 0.02)}) == 0.18
    assert model.worst_agreement({4: (None, None, 0.02), 1: (None, None, 0.18)}) == 0.18


def test_worst_agreement_fails_on_a_missing_gain():
    with pytest.raises(model.ModelError):
        model.worst_agreement({4: (None, None, 0.18)})


def test_agreement_fails_on_a_missing_line():
    lines = [{"sample": 0.0}] * 9
    samples = {index: 0.0 for index in range(1, 8)}
    with pytest.raises(model.ModelError):
        model.agreement(lines, samples)


def test_garbled_table_fails(tmp_path):
    table = tmp_path / "run.dat"
    table.write_text("0 1 0 2\n" * 200 + "0 1 0\n")
    with pytest.raises(model.ModelError):
        model.read_table(str(table), ["a", "b"])


def test_missing_phase_edges_fail():
    time, columns = line_table([0.1, 0.1])
    columns["shs"] = [0.0] * len(time)
    with pytest.raises(model.ModelError):
        model.lines_of(time, columns, VDD)
