import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import idle  # noqa: E402
from model import ModelError  # noqa: E402


def test_hold_seconds_counts_and_whole_idle():
    assert idle.hold_seconds(96, 5000) == pytest.approx(0.96e-6)
    assert idle.hold_seconds(99, 5000) == pytest.approx(0.99e-6)
    assert idle.hold_seconds(5000, 5000) == idle.WHOLE_IDLE_S


@pytest.mark.parametrize("counts", [0, -3, 5001])
def test_hold_seconds_rejects_impossible_holds(counts):
    with pytest.raises(ModelError):
        idle.hold_seconds(counts, 5000)


def test_error_is_in_percent_of_gain1_full_scale_either_way():
    assert idle.error_pct(300.0, 297.0) == pytest.approx(1.0)
    assert idle.error_pct(297.0, 300.0) == pytest.approx(1.0)
    assert idle.error_pct(323.5, 317.5) == pytest.approx(2.0)


def test_idle_state_reads_each_level():
    text = "\n".join([
        "rs_short            =  2.1235e+00",
        "rst_short           =  2.9326e+00",
        "fd_short            =  1.7e+00",
        "rs_long             =  1.5795e+00",
        "rst_long            =  1.5790e+00",
        "fd_long             =  1.4014e+00",
    ])
    assert idle.idle_state(text, "short") == {"rst": 2.9326, "rs": 2.1235, "fd": 1.7}
    assert idle.idle_state(text, "long") == {"rst": 1.5790, "rs": 1.5795, "fd": 1.4014}


def test_idle_state_fails_on_a_missing_or_repeated_level():
    with pytest.raises(ModelError):
        idle.idle_state("rs_long = 1.5\nrst_long = 1.6\n", "long")
    with pytest.raises(ModelError):
        idle.idle_state("rs_long = 1.5\nrst_long = 1.6\nfd_long = 1.4\nfd_long = 1.3\n", "long")


def test_idle_state_fails_on_a_garbled_level():
    with pytest.raises(ValueError):
        idle.idle_state("rs_long = 1.5\nrst_long = high\nfd_long = 1.4\n", "long")


def test_warm_sequencer_swaps_the_one_build(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text(f'.model seq d_cosim sim_args=["/work{idle.SEQUENCER}"]\n')
    idle.warm_sequencer(str(deck))
    assert idle.WARM_SEQUENCER in deck.read_text()
    assert idle.SEQUENCER not in deck.read_text()


@pytest.mark.parametrize("times", [0, 2])
def test_warm_sequencer_fails_unless_named_once(tmp_path, times):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n" + f'sim_args=["{idle.SEQUENCER}"]\n' * times)
    with pytest.raises(ModelError):
        idle.warm_sequencer(str(deck))


def test_sequencer_holds_from_the_rtl(tmp_path):
    counts, idle_counts = idle.sequencer_holds(str(tmp_path))
    assert idle_counts == 5000
    assert counts["rs"] == 99
    assert counts["rst"] == 96
