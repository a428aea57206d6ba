# ------------------------------------------------------------------------------------------
# test_patterns.py    Tests of the access programs and top-level reads
# ------------------------------------------------------------------------------------------
"""Tests of the access programs (meas/patterns.py) and the top-level measurements (meas/topmeas.py)
on waveforms built here with known content."""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "meas"))
import patterns  # noqa: E402
import topmeas  # noqa: E402
import waves as wv  # noqa: E402

VDD = 1.2


def test_mats_plus_reads_512_bits_over_every_word():
    prog = patterns.program("mats")
    mats = [op for _, op in prog.reads() if op.part == "mats"]
    assert len(mats) * patterns.BITS == 512
    assert sorted({op.addr for op in mats}) == list(range(16))
    ops = [op for op in prog.ops if op.part == "mats"]
    # up(r0, w1): read 0 then write 1 at each address, ascending
    up = ops[16:48]
    assert [(op.kind, op.addr) for op in up[:4]] == [("r", 0), ("w", 0), ("r", 1), ("w", 1)]
    assert all(op.expect == 0 for op in up if op.kind == "r")
    down = ops[48:]
    assert [(op.kind, op.addr) for op in down[:2]] == [("r", 15), ("w", 15)]
    assert all(op.expect == 0xFFFF for op in down if op.kind == "r")


def test_address_hop_has_complementary_addresses_and_alternating_data():
    hop = patterns.address_hop()
    pairs = [(a.addr, b.addr) for a, b in zip(hop, hop[1:])]
    assert (0x5, 0xA) in pairs and (0xA, 0x5) in pairs
    assert {op.data for op in hop if op.kind == "w"} >= {0xAAAA, 0x5555}
    # a read, a write and a read of the same word back to back
    assert any(a.kind == "r" and b.kind == "w" and c.kind == "r" and a.addr == b.addr == c.addr
               for a, b, c in zip(hop, hop[1:], hop[2:]))


def _pwl_points(text, name):
    match = re.search(rf"^{name} \S+ 0 PWL\((.*?)\)", text, re.M | re.S)
    words = match[1].replace("\n+", " ").replace("{vdd}", str(VDD)).split()
    return [(float(t), float(v)) for t, v in zip(words[::2], words[1::2])]


def test_clock_rises_at_each_edge_and_inputs_change_after_the_hold():
    text = patterns.stimulus("read_access")
    clk = _pwl_points(text, "VCLK")
    t = np.array([p[0] for p in clk]); v = np.array([p[1] for p in clk])
    rises = wv.crossings(t, v, VDD / 2, "rise")
    assert rises[:3] == pytest.approx([patterns.edge(k) for k in range(3)], abs=1e-15)
    ce = _pwl_points(text, "VCE")
    first_rise = next(t for (t, v), (t2, v2) in zip(ce, ce[1:]) if v == 0 and v2 == VDD)
    assert first_rise == pytest.approx(patterns.edge(patterns.FIRST_ACCESS - 1) + patterns.HOLD)


def test_standby_stops_the_clock_and_sets_ce_up_one_phase_before_the_wake_edge():
    prog = patterns.program("standby")
    text = patterns.stimulus("standby")
    clk = _pwl_points(text, "VCLK")
    t = np.array([p[0] for p in clk]); v = np.array([p[1] for p in clk])
    wake = patterns.edge(prog.standby[1])
    rises = wv.crossings(t, v, VDD / 2, "rise")
    gap = [r for r in rises if patterns.edge(prog.standby[0]) + patterns.PERIOD / 4 < r < wake - patterns.PERIOD / 4]
    assert not gap
    ce = _pwl_points(text, "VCE")
    up = [a for (a, va), (b, vb) in zip(ce, ce[1:]) if va == 0 and vb == VDD]
    assert up[-1] == pytest.approx(wake - patterns.PERIOD / 2)


def _waves_with_reads(prog, words, stop=None):
    """Q pins that show each read's word from its edge on, ideal levels."""
    stop = stop or patterns.edge(prog.last_edge) + patterns.PERIOD
    t = np.linspace(0, stop, int(stop / 0.1e-9) + 1)
    vectors = {f"q{b}": np.zeros_like(t) for b in range(16)}
    for (k, op), word in zip(prog.reads(), words):
        after = t >= patterns.edge(k) + 1e-9
        for b in range(16):
            vectors[f"q{b}"][after] = VDD * (word >> b & 1)
    return wv.Waves(t, vectors, "built")


def test_read_bits_counts_a_wrong_bit_and_a_missing_read():
    prog = patterns.program("read_access")
    words = [op.expect for _, op in prog.reads()]
    words[1] ^= 0x0100
    stop = patterns.edge(prog.reads()[-1][0]) + 2e-9  # the last read's strobe lies past the end
    got = topmeas.read_bits(_waves_with_reads(prog, words, stop), prog, VDD)
    wrong = [topmeas.wrong_bits(op, bits) for op, bits in got]
    assert wrong[:-1] == [0, 1, 0]
    assert got[-1][1] == [None] * 16 and wrong[-1] == 16


def test_an_undecided_q_counts_as_wrong():
    prog = patterns.program("read_access")
    w = _waves_with_reads(prog, [op.expect for _, op in prog.reads()])
    k, op = prog.reads()[0]
    w.vectors["q3"][w.time > patterns.edge(k) + 2e-9] = VDD / 2
    (_, bits), *_ = topmeas.read_bits(w, prog, VDD)
    assert bits[3] is None and topmeas.wrong_bits(op, bits) == 1


def test_calibration_counts_edges_from_reset_release_to_ready():
    t = np.linspace(0, 300e-9, 30001)
    clk = VDD * ((((t - patterns.EDGE0) % patterns.PERIOD) < patterns.PERIOD / 2) & (t >= patterns.EDGE0))
    rst = VDD * (t > patterns.RESET_RELEASE)
    ready_at = patterns.edge(12) + 0.3e-9
    ready = VDD * (t > ready_at)
    code = {"code0": VDD * (t > 0), "code1": 0 * t, "code2": VDD * (t > 0)}
    w = wv.Waves(t, {"clk": clk, "rst_n": rst, "ready": ready, "cal_fail": 0 * t, **code}, "built")
    assert topmeas.calibration(w, VDD) == (12, 5, 0)


def test_calibration_without_ready_is_an_error():
    t = np.linspace(0, 100e-9, 1001)
    w = wv.Waves(t, {"clk": VDD * (t % 10e-9 > 5e-9), "rst_n": VDD * (t > 12e-9), "ready": 0 * t,
                     "cal_fail": 0 * t, "code0": 0 * t, "code1": 0 * t, "code2": 0 * t}, "built")
    with pytest.raises(wv.MeasureError, match="ready"):
        topmeas.calibration(w, VDD)
