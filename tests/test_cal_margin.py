# ------------------------------------------------------------------------------------------
# test_cal_margin.py    Tests of the read-1 level measurement
# ------------------------------------------------------------------------------------------
"""meas/cal_margin.py's read level on known waveforms (tests/cases/margin_*.txt, written by
tests/cases/make_wave_cases.py), and waves.minimum in both orders."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))
import cal_margin  # noqa: E402
import waves  # noqa: E402
from waves import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
NS = 1e-9


def test_level_is_taken_once_the_precharge_is_off():
    w = waves.read(CASES / "margin_read.txt")
    level, injection, t_off = cal_margin.read_level(w, VDD, 1 * NS, 3.5 * NS)
    assert t_off == pytest.approx(1.36 * NS, abs=1e-18)
    assert level == pytest.approx(0.375, abs=1e-12)
    assert injection == pytest.approx(0.095, abs=1e-12)
    # the wordline's half-VDD moment, where the first cut read, sits 80 mV higher
    t_rwl = waves.cross(w, "rwl0", VDD / 2, "rise")
    assert waves.value_at(w, "xcol.rbl", t_rwl) - level == pytest.approx(0.080, abs=1e-12)


def test_window_ends_where_the_latch_closes():
    w = waves.read(CASES / "margin_read.txt")
    level, _, _ = cal_margin.read_level(w, VDD, 1 * NS, 5 * NS)
    assert level < 0.3  # the trip ramp after 3.5 ns counts only if the window reaches it


def test_precharge_that_never_turns_off_is_an_error():
    w = waves.read(CASES / "margin_pre_stuck.txt")
    with pytest.raises(MeasureError, match=r"pre has no fall crossing of 0\.12"):
        cal_margin.read_level(w, VDD, 1 * NS, 3.5 * NS)


@pytest.mark.parametrize("first, second", [(0.30, 0.35), (0.35, 0.30)])
def test_minimum_picks_the_lower_dip_in_either_order(first, second):
    t = np.array([0, 1, 2, 3, 4, 5]) * NS
    v = np.array([0.5, first, 0.5, second, 0.5, 0.5])
    w = waves.Waves(t, {"x": v})
    at, low = waves.minimum(w, "x", 0.5 * NS, 4.5 * NS)
    assert low == pytest.approx(0.30)
    assert at == pytest.approx((1 if first < second else 3) * NS)


def test_minimum_counts_the_window_ends_and_refuses_an_empty_window():
    w = waves.Waves(np.array([0, 1, 2]) * NS, {"x": np.array([0.0, 1.0, 2.0])})
    assert waves.minimum(w, "x", 0.5 * NS, 1.5 * NS) == pytest.approx((0.5 * NS, 0.5))
    with pytest.raises(MeasureError, match="empty or reversed"):
        waves.minimum(w, "x", 1.5 * NS, 0.5 * NS)
    with pytest.raises(MeasureError, match="outside the record"):
        waves.minimum(w, "x", 0.5 * NS, 3 * NS)
