# ------------------------------------------------------------------------------------------
# test_cal_margin.py    Tests of the read-1 level measurement
# ------------------------------------------------------------------------------------------
"""meas/cal_margin.py's read level on known waveforms (tests/cases/margin_*.txt, written by
tests/cases/make_wave_cases.py), waves.minimum in both orders, and the static trip point
read where the trip servo comes to rest, on waveforms built here."""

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


# ---- the static trip point where the servo comes to rest
T_ON = 10 * NS
V_TRIP = 0.386


def servo_waves(end=300 * NS, rbl_tau=30 * NS, x_gap=0.0, sao_low=None):
    """RBL from 0.49 V settling on V_TRIP with time constant rbl_tau after T_ON; X rises from
    0 to RBL plus x_gap, three times faster; SAO high, or dipping to sao_low at 100 ns."""
    t = np.linspace(0, end, 3001)
    after = np.clip(t - T_ON, 0, None)
    rbl = V_TRIP + (0.49 - V_TRIP) * np.exp(-after / rbl_tau)
    x = (rbl + x_gap) * (1 - np.exp(-after / (rbl_tau / 3)))
    sao = np.full_like(t, VDD)
    if sao_low is not None:
        sao = sao - (VDD - sao_low) * np.exp(-((t - 100 * NS) / (5 * NS)) ** 2)
    return waves.Waves(t, {"xcol.rbl": rbl, "xcol.xsa_x": x, "sao": sao})


def test_trip_point_is_where_the_servo_rests():
    w = servo_waves()
    assert cal_margin.trip_point(w, VDD, T_ON) == pytest.approx(V_TRIP, abs=1e-5)


def test_trip_point_refuses_x_away_from_rbl():
    with pytest.raises(MeasureError, match="has not settled"):
        cal_margin.trip_point(servo_waves(x_gap=5e-3), VDD, T_ON)


def test_trip_point_refuses_rbl_still_moving():
    with pytest.raises(MeasureError, match="still moves"):
        cal_margin.trip_point(servo_waves(rbl_tau=120 * NS, x_gap=-1e-3), VDD, T_ON)


def test_trip_point_refuses_a_flipped_output():
    with pytest.raises(MeasureError, match="passed the trip point"):
        cal_margin.trip_point(servo_waves(sao_low=0.4), VDD, T_ON)


def test_trip_point_refuses_a_run_too_short():
    with pytest.raises(MeasureError, match="ends 30.0 ns after"):
        cal_margin.trip_point(servo_waves(end=40 * NS), VDD, T_ON)
