# ------------------------------------------------------------------------------------------
# test_waves.py    Tests of meas/waves.py on known waveforms
# ------------------------------------------------------------------------------------------
"""meas/waves.py on known waveforms (tests/cases, written by tests/cases/make_wave_cases.py).

Each good case has an exact figure; each bad one must raise MeasureError with a reason that
names the fault, and never return a figure.
"""

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))
import waves  # noqa: E402
from waves import MeasureError  # noqa: E402

CASES = ROOT / "tests" / "cases"
VDD = 1.2
NS = 1e-9


def case(name):
    return waves.read(CASES / name)


# ------------------------------------------------------------------ good waveforms

def test_names_are_cleaned_and_lower_case():
    w = case("ramp_pair.txt")
    assert sorted(w.names()) == ["a", "b"]
    assert "A" in w and "v(a)" not in w
    assert case("current.txt").names() == ["i(vdd)"]


def test_ramp_pair_delay_is_exact():
    w = case("ramp_pair.txt")
    assert waves.cross(w, "a", VDD / 2, "rise") == pytest.approx(1.5 * NS, abs=1e-18)
    assert waves.delay(w, "a", VDD / 2, "rise", "b", VDD / 2, "rise") == pytest.approx(2.0 * NS, abs=1e-18)
    # at 10 % and 90 %: b crosses 0.9 V at 3.75 ns, a crosses 0.12 V at 1.1 ns
    assert waves.delay(w, "a", 0.1 * VDD, "rise", "b", 0.75 * VDD, "rise") == pytest.approx(2.65 * NS, abs=1e-18)


def test_glitching_target_last_and_first_crossing():
    w = case("glitch.txt")
    assert waves.crossings(w.time, w["targ"], VDD / 2, "rise") == pytest.approx([2.0 * NS, 3.5 * NS], abs=1e-18)
    assert waves.crossings(w.time, w["targ"], VDD / 2, "fall") == pytest.approx([2.5 * NS], abs=1e-18)
    assert waves.delay(w, "trig", VDD / 2, "rise", "targ", VDD / 2, "rise") == pytest.approx(2.5 * NS, abs=1e-18)
    assert waves.delay(w, "trig", VDD / 2, "rise", "targ", VDD / 2, "rise",
                       which="first") == pytest.approx(1.0 * NS, abs=1e-18)
    assert waves.cross(w, "targ", VDD / 2, "either", which="last") == pytest.approx(3.5 * NS, abs=1e-18)
    # a window that ends before the settling edge
    assert waves.delay(w, "trig", VDD / 2, "rise", "targ", VDD / 2, "rise",
                       before=3 * NS) == pytest.approx(1.0 * NS, abs=1e-18)


def test_integral_of_known_current_gives_charge_and_energy():
    w = case("current.txt")
    charge = waves.integral(w, "i(vdd)", 0.0, 4 * NS)
    assert charge == pytest.approx(-1.9e-12, rel=1e-12)
    assert -charge * VDD == pytest.approx(2.28e-12, rel=1e-12)          # energy drawn, J
    assert waves.integral(w, "i(vdd)", 2 * NS, 3 * NS) == pytest.approx(-0.95e-12, rel=1e-12)
    # start and stop between samples: from 1.05 ns (-0.5 mA) to 1.1 ns (-1 mA)
    assert waves.integral(w, "i(vdd)", 1.05 * NS, 1.1 * NS) == pytest.approx(-0.0375e-12, rel=1e-9)
    assert waves.average(w, "i(vdd)", 1.5 * NS, 2.5 * NS) == pytest.approx(-1e-3, rel=1e-12)


def test_bit_at_levels():
    w = case("levels.txt")
    assert waves.bit_at(w, "q", 0.5 * NS, VDD) == 0
    assert waves.bit_at(w, "q", 3.5 * NS, VDD) == 1
    assert waves.value_at(w, "q", 1.5 * NS) == pytest.approx(0.6)


def test_bit_at_undecided_level_is_no_bit():
    """An undecided level gives None (the callers count it as a wrong bit), never 0 or 1."""
    w = case("levels.txt")
    assert waves.bit_at(w, "q", 1.5 * NS, VDD) is None
    # 0.9 V is 0.75 vdd: still a 1; 0.89 V, between samples, is not
    assert waves.bit_at(w, "q", 2.9 * NS, 1.1 / 0.75) == 1
    assert waves.bit_at(w, "q", 2.5 * NS, VDD) is None


def test_figure_prints_name_equals_number(capsys):
    waves.figure("t_access_ns", 2.5)
    waves.figure("cal_cycles", 12)
    assert capsys.readouterr().out == "t_access_ns = 2.5\ncal_cycles = 12\n"


# ------------------------------------------------------------------ edges that can't be measured

def test_swapped_edges_say_so():
    w = case("swapped.txt")
    with pytest.raises(MeasureError, match=r"comes before its trigger .*swapped edges"):
        waves.delay(w, "trig", VDD / 2, "rise", "targ", VDD / 2, "rise")


def test_missing_target_edge():
    w = case("missing.txt")
    with pytest.raises(MeasureError, match=r"targ has no rise crossing .* after trig"):
        waves.delay(w, "trig", VDD / 2, "rise", "targ", VDD / 2, "rise")
    with pytest.raises(MeasureError, match=r"targ has no rise crossing"):
        waves.cross(w, "targ", VDD / 2, "rise")


def test_missing_trigger_edge():
    w = case("missing.txt")
    with pytest.raises(MeasureError, match=r"trig has no fall crossing"):
        waves.delay(w, "trig", VDD / 2, "fall", "targ", 0.1 * VDD, "rise")


def test_edge_outside_window():
    w = case("ramp_pair.txt")
    with pytest.raises(MeasureError, match=r"no rise crossing .* between 2\.000 ns and 5\.000 ns"):
        waves.cross(w, "a", VDD / 2, "rise", after=2 * NS, before=5 * NS)


def test_unknown_vector_is_named():
    with pytest.raises(MeasureError, match=r"no vector 'c' \(has a, b\)"):
        case("ramp_pair.txt")["c"]


def test_misspelt_direction_or_which_is_refused():
    w = case("glitch.txt")
    with pytest.raises(MeasureError, match=r"direction must be"):
        waves.crossings(w.time, w["targ"], VDD / 2, "rising")
    with pytest.raises(MeasureError, match=r"which must be"):
        waves.cross(w, "targ", VDD / 2, "rise", which="settled")
    with pytest.raises(MeasureError, match=r"which must be"):
        waves.delay(w, "trig", VDD / 2, "rise", "targ", VDD / 2, "rise", which="lats")


def test_value_at_outside_the_record():
    w = case("levels.txt")
    with pytest.raises(MeasureError, match=r"10\.000 ns lies outside the record \(0\.000 to 4\.000 ns\)"):
        waves.value_at(w, "q", 10 * NS)
    with pytest.raises(MeasureError, match=r"outside the record"):
        waves.value_at(w, "q", -1 * NS)
    with pytest.raises(MeasureError, match=r"outside the record"):
        waves.value_at(w, "q", math.nan)
    with pytest.raises(MeasureError, match=r"outside the record"):
        waves.bit_at(w, "q", 4.5 * NS, VDD)


def test_integral_outside_or_reversed():
    w = case("current.txt")
    with pytest.raises(MeasureError, match=r"outside the record"):
        waves.integral(w, "i(vdd)", 0.0, 5 * NS)
    with pytest.raises(MeasureError, match=r"empty or reversed"):
        waves.integral(w, "i(vdd)", 3 * NS, 2 * NS)
    with pytest.raises(MeasureError, match=r"empty or reversed"):
        waves.average(w, "i(vdd)", 2 * NS, 2 * NS)


def test_figure_refuses_a_missing_value():
    with pytest.raises(MeasureError, match=r"no finite value"):
        waves.figure("t_access_ns", None)
    with pytest.raises(MeasureError, match=r"no finite value"):
        waves.figure("t_access_ns", math.nan)


# ------------------------------------------------------------------ garbled files

@pytest.mark.parametrize("name, reason", [
    ("bad_columns.txt", r"bad_columns\.txt:4: 2 columns against 3 names"),
    ("bad_number.txt", r"bad_number\.txt:4: not a number in"),
    ("bad_nan.txt", r"a holds a value that is not finite"),
    ("no_header.txt", r"first line is no header"),
    ("header_only.txt", r"too short to hold waveforms"),
    ("empty.txt", r"too short to hold waveforms"),
    ("truncated.txt", r"truncated\.txt:5: 2 columns against 3 names"),
    ("nonmonotonic.txt", r"time is not finite and non-decreasing"),
    ("duplicate_names.txt", r"repeated in the header"),
    ("no_such_file.txt", r"no such waveform file"),
])
def test_garbled_file_is_refused(name, reason):
    with pytest.raises(MeasureError, match=reason):
        waves.read(CASES / name)


def test_waves_built_in_memory_are_checked_too():
    with pytest.raises(MeasureError, match=r"fewer than two time points"):
        waves.Waves([0.0], {"a": [0.0]})
    with pytest.raises(MeasureError, match=r"a has 2 points against 3 times"):
        waves.Waves([0.0, 1.0, 2.0], {"a": [0.0, 1.0]})
