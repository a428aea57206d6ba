# ------------------------------------------------------------------------------------------
# drift.py    Post script of drift: margin after a supply step
# ------------------------------------------------------------------------------------------
"""Post script of bench drift: the margin and the bits read after a supply step since calibration.

The deck calibrates at 1.1 vdd and steps the supply to 0.9 vdd before its two reads: word 1
(a stored 0) and word 0 (a stored 1). bits_wrong counts the reads whose SAO is wrong (or
undecided) when the output latch closes, half a period after the edge. margin_after_mv is the
read-1 level (cal_margin.read_level) minus V_trip at the new supply. Also cal_cycles and code.
"""

import cal_margin
import patterns
import topmeas
import waves as wv

STEP_START = 165e-9  # the deck's supply leaves 1.1 vdd here


def body():
    vdd = topmeas.supply()
    vcal, vrun = 1.1 * vdd, 0.9 * vdd
    w = wv.read(topmeas.run_dir() / "drift.txt")
    for new, old in (("clk", "clkx"), ("rst_n", "rstx"), ("code0", "t0"), ("code1", "t1"), ("code2", "t2")):
        w.vectors[new] = w[old]
    cycles, code, fail = topmeas.calibration(w, vcal)
    ready = wv.cross(w, "ready", vcal / 2, "rise")
    if ready > STEP_START:
        raise wv.MeasureError(f"READY rose at {ready * 1e9:.1f} ns, after the supply step began")
    reads = patterns.program("drift").reads()
    wrong = 0
    for k, op in reads:
        t_close = patterns.edge(k) + patterns.PERIOD / 2
        if wv.bit_at(w, "sao", t_close, vrun) != (op.expect & 1):
            wrong += 1
    k, _ = reads[-1]
    t = patterns.edge(k)
    t_close = t + patterns.PERIOD / 2
    level, _, _ = cal_margin.read_level(w, vrun, t, t_close)
    vtrip = cal_margin.trip_point(w, vrun, t_close)
    cal_margin.calibration_figures(cycles, code, fail)
    wv.figure("vtrip_mv", vtrip * 1e3)
    wv.figure("bits_wrong", wrong)
    wv.figure("margin_after_mv", (level - vtrip) * 1e3)


if __name__ == "__main__":
    topmeas.main(body)
