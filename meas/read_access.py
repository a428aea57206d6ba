# ------------------------------------------------------------------------------------------
# read_access.py    Post script of read_access: access and orderings
# ------------------------------------------------------------------------------------------
"""Post script of bench read_access: clock-to-Q access and the read's orderings.

t_access_ns: worst CLK-rise-to-Q delay (50 % to 50 %, Q's last crossing in the cycle) over
every bit that changes, rising and falling. pre_to_rwl_ps: the largest gap from PRE's fall to
the selected RWL's rise; PRE must fall at most 150 ps before RWL reaches half VDD, never
after (design review, R2). latch_to_pre_ps: the smallest gap from the output latch enable's
fall to PRE's rise after a read followed by another read; the latch must have closed before
the bit lines are precharged (R3).
"""

import patterns
import topmeas
import waves as wv


def body():
    vdd = topmeas.supply()
    w = wv.read(topmeas.run_dir() / "read_access.txt")
    cycles, code, fail = topmeas.calibration(w, vdd)
    reads = patterns.program("read_access").reads()
    rises, falls, gaps = [], [], []
    for (k0, before), (k, op) in zip(reads, reads[1:]):
        t_clk = wv.cross(w, topmeas.CLK, vdd / 2, "rise", patterns.edge(k) - 1e-9)
        for b in range(patterns.BITS):
            old, new = before.expect >> b & 1, op.expect >> b & 1
            if old == new:
                continue
            t_q = wv.cross(w, f"q{b}", vdd / 2, "rise" if new else "fall", t_clk, t_clk + patterns.PERIOD, "last")
            (rises if new else falls).append(t_q - t_clk)
    for k, op in reads:
        t = patterns.edge(k)
        t_pre = wv.cross(w, "xtop.pre", vdd / 2, "fall", t - 1e-9, t + 2e-9)
        t_rwl = wv.cross(w, f"xtop.rwl{op.addr}", vdd / 2, "rise", t - 1e-9, t + 3e-9)
        gaps.append(t_rwl - t_pre)
    closes = topmeas.latch_to_pre(w, vdd, reads)
    if not rises or not falls:
        raise wv.MeasureError("the program gave no rising or no falling Q")
    wv.figure("code", code)
    wv.figure("t_rise_ns", max(rises) * 1e9)
    wv.figure("t_fall_ns", max(falls) * 1e9)
    wv.figure("pre_to_rwl_ps", max(gaps) * 1e12)
    wv.figure("pre_to_rwl_min_ps", min(gaps) * 1e12)
    wv.figure("latch_to_pre_ps", min(closes) * 1e12)
    wv.figure("t_access_ns", max(rises + falls) * 1e9)


topmeas.main(body)
