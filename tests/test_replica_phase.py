# ------------------------------------------------------------------------------------------
# test_replica_phase.py    Tests of the replica precharge measurement
# ------------------------------------------------------------------------------------------
"""meas/replica_phase.py on known waveforms (tests/cases/replica_phase*.txt, written by
tests/cases/make_wave_cases.py)."""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))
import replica_phase  # noqa: E402
import waves  # noqa: E402
from waves import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2


@pytest.mark.parametrize("case", ["replica_phase.txt", "replica_phase_order.txt"])
def test_worst_of_two_eval_cycles_in_either_order(case):
    got = replica_phase.figures(waves.read(CASES / case), VDD)
    assert got["prer_eval_max_mv"] == pytest.approx(300.0, abs=1e-9)
    assert got["rep_droop_mv"] == pytest.approx(50.0, abs=1e-9)
    assert got["eval_cycles"] == 2


def test_edge_delays_from_clk_rise():
    got = replica_phase.figures(waves.read(CASES / "replica_phase.txt"), VDD)
    assert got["prer_fall_ps"] == pytest.approx(200.0, abs=1e-6)
    assert got["rwlr_rise_ps"] == pytest.approx(300.0, abs=1e-6)


def test_pre_cycles_are_not_counted():
    # the pre cycles' low phases hold PRER at VDD: a window there would read 1200 mV
    got = replica_phase.figures(waves.read(CASES / "replica_phase.txt"), VDD)
    assert got["prer_eval_max_mv"] < 0.5 * VDD * 1e3


def test_prer_falling_before_its_edge_is_an_error():
    with pytest.raises(MeasureError, match=r"prer has no fall crossing"):
        replica_phase.figures(waves.read(CASES / "replica_phase_early.txt"), VDD)


def test_missing_vector_and_no_eval_cycle_are_errors():
    with pytest.raises(MeasureError, match=r"no vector 'clk'"):
        replica_phase.figures(waves.read(CASES / "ramp_pair.txt"), VDD)
    w = waves.read(CASES / "replica_phase.txt")
    w.vectors["eval_r"] = np.zeros_like(w.time)
    with pytest.raises(MeasureError, match="no whole evaluation cycle"):
        replica_phase.figures(w, VDD)


def test_garbled_file_is_an_error(tmp_path):
    (tmp_path / "replica_phase.txt").write_text((CASES / "bad_number.txt").read_text())
    with pytest.raises(MeasureError, match="not a number"):
        replica_phase.measure(tmp_path, VDD)
