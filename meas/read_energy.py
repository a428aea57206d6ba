# ------------------------------------------------------------------------------------------
# read_energy.py    Post script of read_energy: read energy and shares
# ------------------------------------------------------------------------------------------
"""Post script of bench read_energy: the energy of one whole read cycle of an all-zero word.

The window is the third steady read: from the CLK fall before its edge (its precharge phase)
to the CLK fall after it (its evaluation). Energy from VDD only; shares from each block's
supply branch. The CLK driver (the fixture's kit buffer, on a supply of its own) charges the
macro's clock inputs: its energy is a share of its own, e_clk_pj, counted in e_read_pj.
i_pre_ua: the sense amplifiers' mean current during that precharge phase, a column's share
of 16 (the replica's amplifier is gated after calibration). q_false_mv: the highest level of
any Q from the second read's edge to the end, over reads of 0 after a read of 0 (the output
latch must open only once the amplifier has resolved).
"""

import patterns
import topmeas
import waves as wv


def body():
    vdd = topmeas.supply()
    w = wv.read(topmeas.run_dir() / "read_energy.txt")
    cycles, code, fail = topmeas.calibration(w, vdd)
    prog = patterns.program("read_energy")
    reads = prog.reads()
    for k, op in reads:
        for b in range(patterns.BITS):
            if wv.bit_at(w, f"q{b}", patterns.edge(k) + topmeas.STROBE, vdd) != 0:
                raise wv.MeasureError(f"the read at edge {k} did not return 0 on Q{b}: no energy of a read of 0")
    k = reads[2][0]
    start, stop = patterns.edge(k) - patterns.PERIOD / 2, patterns.edge(k) + patterns.PERIOD / 2
    clock = -vdd * wv.integral(w, "i(vclkd)", start, stop)
    total = -vdd * wv.integral(w, "i(vdd)", start, stop) + clock
    after = (w.time >= patterns.edge(reads[1][0])) & (w.time <= patterns.edge(reads[-1][0]) + patterns.PERIOD)
    false_one = max(float(w[f"q{b}"][after].max()) for b in range(patterns.BITS))
    wv.figure("code", code)
    for name, vector in topmeas.BRANCHES.items():
        wv.figure(f"e_{name}_pj", vdd * wv.integral(w, vector, start, stop) * 1e12)
    wv.figure("e_clk_pj", clock * 1e12)
    wv.figure("i_pre_ua", wv.average(w, "i(v.xtop.vps)", start + 0.5e-9, patterns.edge(k) - 0.1e-9) / 16 * 1e6)
    wv.figure("q_false_mv", false_one * 1e3)
    wv.figure("e_read_pj", total * 1e12)


topmeas.main(body)
