# ------------------------------------------------------------------------------
# test_standby.py          functions of the standby bench
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import standby  # noqa: E402
from model import behavioural  # noqa: E402


def test_longest_high_known_answer():
    changes = [(0.0, "0"), (1e-6, "1"), (1.2e-6, "0"), (2e-6, "1"), (2.5e-6, "x"), (3e-6, "1")]
    assert standby.longest_high(changes, 0.5e-6, 4e-6) == pytest.approx(1.0e-6)
    assert standby.longest_high(changes, 0.5e-6, 3.2e-6) == pytest.approx(0.5e-6)


def test_longest_high_at_the_start():
    changes = [(0.0, "1"), (2e-6, "0"), (3e-6, "1"), (3.1e-6, "0")]
    assert standby.longest_high(changes, 1e-6, 5e-6) == pytest.approx(1e-6)
    assert standby.longest_high([], 1e-6, 5e-6) == 0.0


def test_first_count_known_answer():
    values = dict(behavioural.DEFAULTS, div_latency=1e-9, div_delay=0.4e-9, dtc_offset=0.1e-9)
    assert standby.first_count(values, 3.75e9) == 24
    assert standby.first_count(values, 3.70e9) == 24
    assert standby.first_count(values, 3.75e9, code=600) == 23
    assert standby.first_count(dict(values, div_latency=2e-9), 3.75e9) == 21


def test_rise_after():
    assert standby.rise_after(standby.FIRST) == pytest.approx(standby.FIRST)
    assert standby.rise_after(3e-6) == pytest.approx(3.002e-6)


def test_wake_refuses_garbled(tmp_path):
    values = dict(behavioural.DEFAULTS, leak=float("nan"))
    with pytest.raises(behavioural.ModelError):
        standby.wake_run(values, 14, 1.25, tmp_path, standby=1e-6, after=1e-6)
