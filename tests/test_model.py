# ------------------------------------------------------------------------------------------
# test_model.py    The model's equations and its bench's measurements
# ------------------------------------------------------------------------------------------
import math
import os
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "meas"))

import bench  # noqa: E402
import victrip_model as vm  # noqa: E402
import waves as wv  # noqa: E402

CASES = ROOT / "tests" / "cases"


# ---------------------------------------------------------------- known parameters
def params(**change):
    p = {
        "vdd": 1.2, "v_trip": 0.35, "v_trip_rep": 0.34, "c_rbl": 60e-15, "i_read": 40e-6,
        "i_leak": 3e-12, "sigma_trip": 4e-3, "sigma_noise": 3e-3, "t_wl": 0.3e-9, "t_le": 2.5e-9,
        "t_out": 0.5e-9, "t_pre": 4.6e-9, "t_window": 5e-9, "t_window_rep": 10e-9,
        "e_periph": 0.8e-12, "v_sa": 0.0,
        "v_level": [0.33, 0.39, 0.43, 0.45, 0.47, 0.48, 0.49, 0.50],
        "v_level_rep": [0.32, 0.36, 0.40, 0.43, 0.45, 0.47, 0.48, 0.49],
        "i_crow": [5e-6] * 8,
        "t_sa": [math.nan, 0.8e-9, 0.8e-9, 0.8e-9, 0.8e-9, math.nan, math.nan, math.nan],
    }
    p.update(change)
    return vm.check(p)


def test_five_sigma_gives_its_tail():
    # margin 25 mV over sigma 5 mV (3 and 4 mV in quadrature), droop negligible
    p = params(v_level=[0.375] * 8, i_leak=1e-18)
    assert vm.p_error(p, 2) == pytest.approx(2.867e-7, rel=1e-3)


def test_droop_counts_against_the_margin():
    # 15 cells x 8 nA x 5 ns / 60 fF = 10 mV taken from 25 mV: 3 sigma
    p = params(v_level=[0.375] * 8, i_leak=8e-9)
    assert vm.droop(p, p["t_window"]) == pytest.approx(10e-3)
    assert vm.p_error(p, 2) == pytest.approx(1.35e-3, rel=1e-2)


def test_calibration_takes_the_guard_step():
    p = params()
    # replica: code 0 under its trip point, code 1 over by 20 mV: passes at 1, keeps 2
    assert vm.calibrated_code(p) == (2, False)


def test_calibration_saturates_with_the_fail_flag():
    assert vm.calibrated_code(params(v_level_rep=[0.30] * 8)) == (7, True)
    assert vm.calibrated_code(params(v_level_rep=[0.30] * 7 + [0.40])) == (7, True)


def test_access_takes_the_later_of_sense_and_latch():
    p = params()
    # t_bl = 60 fF x 80 mV / 40 uA = 0.12 ns; sense 0.3 + 0.12 + 0.8 = 1.22 ns < latch 2.5 ns
    assert vm.bit_line_time(p, 2) == pytest.approx(0.12e-9)
    assert vm.access(p, 2) == pytest.approx(3.0e-9)
    slow = params(i_read=2e-6)  # t_bl = 2.4 ns: sense 3.5 ns after CLK
    assert vm.access(slow, 2) == pytest.approx(4.0e-9)


def test_energy_of_a_read():
    p = params()
    # 16 x (60 fF x 0.43 V x 1.2 V + 5 uA x 4.6 ns x 1.2 V) + 0.8 pJ
    assert vm.energy(p, 2) == pytest.approx(16 * (60e-15 * 0.43 * 1.2 + 5e-6 * 4.6e-9 * 1.2) + 0.8e-12)


def test_margin_draws_have_the_model_spread():
    p = params()
    draws = vm.margin_draws(p, 2, 10000, seed=7)
    assert np.mean(draws) == pytest.approx(0.08, abs=2e-4)
    assert np.std(draws) == pytest.approx(5e-3, rel=0.03)


@pytest.mark.parametrize("name", ["c_rbl", "sigma_noise", "v_level", "t_le"])
def test_a_missing_parameter_fails(name):
    p = params()
    raw = {k: (v.tolist() if isinstance(v, np.ndarray) else v) for k, v in p.items()}
    del raw[name]
    with pytest.raises(vm.ModelError, match=name):
        vm.check(raw)


@pytest.mark.parametrize("name, value", [("i_read", "fast"), ("c_rbl", -1e-15), ("sigma_trip", math.inf),
                                         ("v_level", [0.4] * 7), ("v_level", [0.4] * 7 + ["x"])])
def test_a_garbled_parameter_fails(name, value):
    raw = {k: (v.tolist() if isinstance(v, np.ndarray) else v) for k, v in params().items()}
    raw[name] = value
    with pytest.raises(vm.ModelError, match=name):
        vm.check(raw)


def test_a_code_under_the_trip_point_has_no_read_to_time():
    with pytest.raises(vm.ModelError, match="trip point"):
        vm.access(params(), 0)


def test_no_resolve_time_at_a_code_fails():
    with pytest.raises(vm.ModelError, match="t_sa"):
        vm.access(params(), 6)


# ---------------------------------------------------------------- bench measurements
def ramp_waves(c, v0=0.6, i=1e-6):
    t = np.linspace(0, 30e-9, 601)
    v = np.where(t < 1e-9, v0, v0 - i * (t - 1e-9) / c)
    return wv.Waves(t, {"xcol.rbl": v})


@pytest.mark.parametrize("c", [40e-15, 80e-15])
def test_bit_line_capacitance_of_a_known_ramp(c):
    assert bench.bit_line_capacitance(ramp_waves(c), 0.30, 0.45) == pytest.approx(c, rel=1e-3)


def test_bit_line_capacitance_without_the_ramp_fails():
    flat = wv.Waves(np.linspace(0, 30e-9, 61), {"xcol.rbl": np.full(61, 0.6)})
    with pytest.raises(wv.MeasureError):
        bench.bit_line_capacitance(flat, 0.30, 0.45)


def test_trip_points_of_known_sweeps_in_both_orders():
    v = np.linspace(0.1, 0.8, 701)
    sweep = wv.Waves(v, {"a": np.where(v > 0.35, 1.2, 0.0), "b": np.where(v > 0.42, 1.2, 0.0)}, "sweep")
    assert bench.trip_points(sweep, ["a", "b"], 1.2) == pytest.approx([0.35, 0.42], abs=1e-3)
    assert bench.trip_points(sweep, ["b", "a"], 1.2) == pytest.approx([0.42, 0.35], abs=1e-3)


def test_a_sweep_that_never_trips_fails():
    v = np.linspace(0.1, 0.8, 71)
    sweep = wv.Waves(v, {"a": np.full(71, 1.2)}, "sweep")
    with pytest.raises(bench.BenchError, match="0 crossings"):
        bench.trip_points(sweep, ["a"], 1.2)


def test_a_downward_dc_sweep_is_read_upward(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text("v-sweep v(s)\n0.8 1.2\n0.5 1.2\n0.3 0.0\n0.1 0.0\n")
    w = wv.read(path, scale="v-sweep")
    assert list(w.time) == [0.1, 0.3, 0.5, 0.8]
    assert bench.trip_points(w, ["s"], 1.2) == pytest.approx([0.4])


def test_a_dc_file_read_as_a_transient_fails(tmp_path):
    path = tmp_path / "dc.txt"
    path.write_text("v-sweep v(s)\n0.1 0.0\n0.8 1.2\n")
    with pytest.raises(wv.MeasureError, match="time"):
        wv.read(path)


def test_noise_total_is_read_and_a_missing_one_fails():
    assert bench.noise_total("x\ninoise_total = 1.5e-03\n") == pytest.approx(1.5e-3)
    with pytest.raises(bench.BenchError, match="no inoise_total"):
        bench.noise_total("noise simulation(s) aborted\n")
    with pytest.raises(bench.BenchError, match="not a number"):
        bench.noise_total("inoise_total = nan(ind)\n")


def test_mismatch_header_turns_both_mos_sections(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /k/cornerMOSlv.lib mos_ss\n.lib /k/cornerMOShv.lib mos_ss\n.option seed=1 \n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    text = bench.header_text(mismatch=True)
    assert "mos_ss_mismatch" in text.split("\n")[0] and "mos_ss_mismatch" in text.split("\n")[1]
    header.write_text(".lib /k/cornerRES.lib res_typ\n")
    with pytest.raises(bench.BenchError, match="mismatch"):
        bench.header_text(mismatch=True)
