import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import records  # noqa: E402

LOG = """level 1: dvcol 103.9 mV, transistors 412.9 mV, model 412.9 mV
a1_g4 = 1.0024
a2_g4 = -0.0052
vos_g4 = -0.00024
tau_g4_ns = 12.08
a1_g1 = 1.0081
a2_g1 = -0.0072
vos_g1 = -0.00023
tau_g1_ns = 6.58
slew_v_per_ns = 0.048
noise_uv = 267.57
agree_mv = 0.18
"""


def test_parameters_are_read():
    parameters = records.read_parameters(LOG)
    assert parameters["a1_g1"] == pytest.approx(1.0081)
    assert parameters["noise_uv"] == pytest.approx(267.57)
    assert len(parameters) == len(records.PARAMETERS)


def test_a_missing_parameter_fails():
    with pytest.raises(records.RecordError):
        records.read_parameters(LOG.replace("tau_g1_ns = 6.58\n", ""))


def test_a_straight_sweep_has_no_inl():
    rows = [(index, 0.2 * index / 255, 0.8 * index / 255 + 1e-3) for index in range(256)]
    result = records.linearity(rows, 4)
    assert result["inl_pct"] == pytest.approx(0.0, abs=1e-9)
    assert result["gain"] == pytest.approx(4.0)


def test_a_bent_sweep_gives_its_inl():
    # x^2 against its best-fit line over [0, 1] peaks at 1/6 of the span at the ends
    rows = [(index, 0.3 * index / 255, 0.3 * index / 255 - 0.006 * (index / 255) ** 2)
            for index in range(256)]
    inl = records.linearity(rows, 1)["inl_pct"]
    assert inl == pytest.approx(100 * 0.006 / 6 / 0.3, rel=0.02)


def test_noise_is_referred_to_the_column():
    values = [1e-3, -1e-3] * 500
    rows = [(index, 0.0, 4 * value) for index, value in enumerate(values)]
    assert records.noise(rows, 4) == pytest.approx(1000.0, rel=1e-3)
    assert records.noise(rows, 1) == pytest.approx(4000.0, rel=1e-3)
