# ------------------------------------------------------------------------------------------
# standby.py    Post script of standby: leakage and wake-up reads
# ------------------------------------------------------------------------------------------
"""Post script of bench standby: the macro supply's current with CE low and CLK stopped, once
the bit lines have settled, each block's share, and the reads after waking (R6, F4).

The bit lines float when SAEN falls and drift on leakage alone, so the current is averaged
only from settle_ns after CLK stopped: from there until the wake, no read bit line (the 16
data columns' and the replica's), nor the write drivers' supply behind their header and a
write bit line, drifts faster than DRIFT. A run whose bit lines have not settled SETTLED_SPAN
before the wake gives no figure. wake_bits_wrong counts the bits of both wake reads read
wrong.
"""

import numpy as np

import patterns
import topmeas
import waves as wv

RBLS = [f"xtop.xarr.xcol{b}.rbl" for b in range(patterns.BITS)] + ["xtop.xrep.rbl"]
FLOATING = RBLS + ["xtop.vdd_w", "xtop.wbl0"]  # and the write drivers' supply behind the header
DRIFT = 20.0          # mV/us: 0.6 nA into a 30 fF bit line
SPAN = 50e-9          # drift measured over this span
SETTLED_SPAN = 100e-9  # the shortest averaging window
WAKE_GAP = 1e-9       # window ends this long before CE rises


def drift_rate(w, name, start, stop):
    """|dV/dt| in mV/us over SPAN at each time point from start to stop - SPAN."""
    t, v = w.time, w[name]
    at = t[(t >= start) & (t <= stop - SPAN)]
    return at, np.abs(np.interp(at + SPAN, t, v) - np.interp(at, t, v)) / SPAN * 1e-3


def settle_time(w, start, stop):
    """The first time after start from which every floating node drifts slower than DRIFT until stop."""
    settled = start
    for name in FLOATING:
        at, rate = drift_rate(w, name, start, stop)
        if len(at) == 0:
            raise wv.MeasureError("the standby is shorter than the drift span")
        fast = np.nonzero(rate >= DRIFT)[0]
        if len(fast):
            settled = max(settled, at[fast[-1]] + SPAN)
    return settled


def body():
    vdd = topmeas.supply()
    w = wv.read(topmeas.run_dir() / "standby.txt")
    cycles, code, fail = topmeas.calibration(w, vdd)
    prog = patterns.program("standby")
    if not prog.standby:
        raise wv.MeasureError("the standby program has no standby")
    edges = wv.crossings(w.time, w[topmeas.CLK], vdd / 2, "either")
    first_stop, first_wake = prog.standby[0]
    stopped = patterns.edge(first_stop) + patterns.PERIOD / 2
    stop = patterns.edge(first_wake) - patterns.PERIOD / 2 - WAKE_GAP
    if any(stopped + 1e-9 < t < stop for t in edges):
        raise wv.MeasureError("CLK moved inside the standby")
    settled = settle_time(w, stopped, stop)
    if stop - settled < SETTLED_SPAN:
        raise wv.MeasureError(f"the bit lines settle {(settled - stopped) * 1e9:.0f} ns after CLK stops, "
                              f"less than {SETTLED_SPAN * 1e9:.0f} ns before the wake: lengthen the standby")
    drift = max(float(drift_rate(w, name, settled, stop)[1].max()) for name in FLOATING)
    levels = [wv.value_at(w, name, stop) for name in RBLS]
    wrong = 0
    for op, bits in topmeas.read_bits(w, prog, vdd):
        if op.part == "wake":
            wrong += topmeas.wrong_bits(op, bits)
            print(f"wake read of word {op.addr:x}: {topmeas.word_text(bits)} (expected {op.expect:016b})")
    wv.figure("code", code)
    wv.figure("settle_ns", (settled - stopped) * 1e9)
    wv.figure("window_ns", (stop - settled) * 1e9)
    wv.figure("drift_mv_us", drift)
    wv.figure("rbl_min_mv", min(levels) * 1e3)
    wv.figure("rbl_max_mv", max(levels) * 1e3)
    for name, vector in topmeas.BRANCHES.items():
        wv.figure(f"i_{name}_na", wv.average(w, vector, settled, stop) * 1e9)
    wv.figure("wake_bits_wrong", wrong)
    wv.figure("i_standby_na", -wv.average(w, "i(vdd)", settled, stop) * 1e9)


topmeas.main(body)
