# ------------------------------------------------------------------------------------------
# test_cal_cosim.py    Tests of meas/cal_cosim.py on generated waveforms
# ------------------------------------------------------------------------------------------
"""meas/cal_cosim.py on generated calibration waveforms (tests/cases/cal_*.txt, written by
tests/cases/make_wave_cases.py with the cycle sequence of rtl/victrip_cal.sv)."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))
import cal_cosim  # noqa: E402
import waves  # noqa: E402
from waves import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2


def test_two_calibrations():
    first, second = cal_cosim.calibrations(waves.read(CASES / "cal_two.txt"), VDD)
    assert (first["cycles"], first["code"], first["cal_fail"], first["trials"]) == (12, 4, 0, 4)
    assert (second["cycles"], second["code"], second["cal_fail"], second["trials"]) == (20, 7, 1, 8)
    assert first["release"] == pytest.approx(32e-9) and second["release"] == pytest.approx(192e-9)
    assert first["clk_to_ready"] == pytest.approx(275e-12)


def test_ready_missing_is_an_error():
    with pytest.raises(MeasureError, match=r"ready has no rise crossing .* between 192\.000 ns"):
        cal_cosim.calibrations(waves.read(CASES / "cal_no_ready.txt"), VDD)


def test_undecided_code_is_an_error():
    with pytest.raises(MeasureError, match=r"trim1 is undecided \(0\.600 V\)"):
        cal_cosim.calibrations(waves.read(CASES / "cal_undecided.txt"), VDD)


def test_code_that_moves_after_ready_is_an_error():
    with pytest.raises(MeasureError, match=r"outputs after READY moved"):
        cal_cosim.calibrations(waves.read(CASES / "cal_code_moves.txt"), VDD)


def test_main_prints_the_figures(tmp_path, monkeypatch, capsys):
    shutil.copy(CASES / "cal_two.txt", tmp_path / "cal_cosim.txt")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    cal_cosim.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert figures["cal_cycles"] == "12" and figures["code"] == "4" and figures["cal_fail"] == "0"
    assert figures["recal_cycles"] == "20" and figures["recal_code"] == "7" and figures["recal_fail"] == "1"
    assert figures["trials"] == "4" and figures["recal_trials"] == "8"


def test_main_needs_its_environment(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    with pytest.raises(MeasureError, match=r"SIGNOFF_DIR and SIGNOFF_VDD must be set"):
        cal_cosim.main()


def test_main_refuses_a_missing_waveform(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError, match=r"no such waveform file"):
        cal_cosim.main()


def test_main_wants_both_calibrations(tmp_path, monkeypatch):
    # only the first calibration: the record ends at 171 ns
    w = waves.read(CASES / "cal_two.txt")
    keep = w.time <= 171e-9
    lines = ["time " + " ".join(w.names())]
    for i in range(len(w.time)):
        if keep[i]:
            lines.append(" ".join(f"{x:.10e}" for x in [w.time[i]] + [w[n][i] for n in w.names()]))
    (tmp_path / "cal_cosim.txt").write_text("\n".join(lines) + "\n")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    with pytest.raises(MeasureError, match=r"1 calibrations found, the deck runs 2"):
        cal_cosim.main()
