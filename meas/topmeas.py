# ------------------------------------------------------------------------------------------
# topmeas.py    Measurements shared by the top-level benches
# ------------------------------------------------------------------------------------------
"""Measurements shared by the top-level benches: the calibration's outcome and the words read.

Each reads the waveforms of one run (waves.Waves) and the bench's program (patterns.Program).
"""

import os
import sys
from pathlib import Path

import patterns
import waves as wv

STROBE = 9e-9  # Q is judged 9 ns after its read edge: the output latch has closed at 5 ns
START = 1e-9   # the decks start with uic: the fixture's buffers settle within this, before edge 0

# The macro's CLK and RST_N pins, behind the fixture's kit buffers (benches/top_fixture.sp);
# cal_margin and drift drive ctrl's phase generator from sources named clk and rst_n.
CLK, RST = "pin_clk", "pin_rst_n"

# Each block's supply branch inside the top (spice/victrip.sp), as the benches save them.
BRANCHES = {"array": "i(v.xtop.vpa)", "sa": "i(v.xtop.vps)", "decoder": "i(v.xtop.vpd)", "ctrl": "i(v.xtop.vpc)"}


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise wv.MeasureError("SIGNOFF_DIR is not set: run this as a bench's post script")
    return Path(folder)


def supply():
    try:
        return float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError):
        raise wv.MeasureError("SIGNOFF_VDD is not set to a number") from None


def calibration(w, vdd):
    """(cal_cycles, code, cal_fail): rising CLK edges from RST_N's release to READY's rise, and
    the code and fail flag just after READY rose."""
    clk, rst = (CLK, RST) if CLK in w.vectors else ("clk", "rst_n")
    release = wv.cross(w, rst, vdd / 2, "rise", after=START)
    ready = wv.cross(w, "ready", vdd / 2, "rise", after=release)
    edges = [t for t in wv.crossings(w.time, w[clk], vdd / 2, "rise") if release < t < ready]
    if not edges:
        raise wv.MeasureError("READY rose with no clock edge after RST_N's release")
    settle = ready + 0.5e-9
    code = 0
    for b in range(3):
        bit = wv.bit_at(w, f"code{b}", settle, vdd)
        if bit is None:
            raise wv.MeasureError(f"CODE{b} is undecided when READY has risen")
        code |= bit << b
    fail = wv.bit_at(w, "cal_fail", settle, vdd)
    if fail is None:
        raise wv.MeasureError("CAL_FAIL is undecided when READY has risen")
    return len(edges), code, fail


def read_bits(w, prog, vdd):
    """For every read of the program: (op, [bit 0..15 as read: 0, 1 or None for undecided or
    missing]). A read whose strobe lies past the end of the record is missing."""
    out = []
    for k, op in prog.reads():
        at = patterns.edge(k) + STROBE
        bits = []
        for b in range(patterns.BITS):
            try:
                bits.append(wv.bit_at(w, f"q{b}", at, vdd))
            except wv.MeasureError:
                if at <= w.time[-1]:
                    raise
                bits.append(None)
        out.append((op, bits))
    return out


def latch_to_pre(w, vdd, reads):
    """Every gap from the output latch enable's fall to PRE's rise after a read followed by a
    read at the next edge (design review, R3); the run must save xtop.pre and xtop.xctl.le."""
    gaps = []
    for (k, _), (k_next, _) in zip(reads, reads[1:]):
        if k_next != k + 1:
            continue
        t = patterns.edge(k)
        t_le = wv.cross(w, "xtop.xctl.le", vdd / 2, "fall", t + 4e-9, t + 7e-9)
        t_up = wv.cross(w, "xtop.pre", vdd / 2, "rise", t + 4e-9, t + 9e-9)
        gaps.append(t_up - t_le)
    if not gaps:
        raise wv.MeasureError("the program has no read followed by a read at the next edge")
    return gaps


def wrong_bits(op, bits):
    return sum(1 for b, got in enumerate(bits) if got != (op.expect >> b & 1))


def word_text(bits):
    return "".join("x" if bit is None else str(bit) for bit in reversed(bits))


def main(body):
    """Run a post script body; a MeasureError ends it with a message and exit 1, no figure."""
    try:
        body()
    except wv.MeasureError as error:
        print(f"measure error: {error}")
        sys.exit(1)
