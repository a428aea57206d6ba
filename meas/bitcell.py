# ------------------------------------------------------------------------------------------
# bitcell.py    Post script of bitcell: read current, write, leakage
# ------------------------------------------------------------------------------------------
"""Figures of the bitcell bench (benches/bitcell.sp), from bitcell.txt in $SIGNOFF_DIR.

i_read_ua  read current of a stored 0 into RBL held at 0.45 V, mean over 17-19 ns
write_ns   worst of the two writes: WWL0 at 50 % to the Q/QB crossing
write_ok   1 if the 1->0 write left Q=0 and the 0->1 write left Q=1, both after a rest
i_leak_na  the cell's total leakage (its VSS branch, RBL at 0.5 V), worse of the two states,
           over 27-30 ns (stored 0) and 95-100 ns (stored 1)
i_wd_leak_na  the write driver's own leakage at rest (WEN=0), worse of D=0 and D=1
c_wbl_ff, c_rbl_ff, c_wwl_ff, c_rwl_ff   one cell's load on each line (charge over a 0-vdd swing)
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import topmeas  # noqa: E402
import waves as W  # noqa: E402

NS = 1e-9


def write_time(w, vdd, start, stop):
    """WWL0 rising through vdd/2, then the last crossing of Q and QB before the write ends."""
    t0 = W.cross(w, "wwl0", vdd / 2, "rise", start, stop)
    diff = W.Waves(w.time, {"d": w["x0.q"] - w["x0.qb"]}, w.source)
    t1 = W.cross(diff, "d", 0.0, "either", t0, stop, which="last")
    return t1 - t0


def charge_cap(w, name, start, stop, vdd):
    """Capacitance from the charge a source delivers over its 0 -> vdd swing (sign: into the node)."""
    q = -W.integral(w, name, start, stop)
    return q / vdd


def main(folder):
    w = W.read(Path(folder) / "bitcell.txt")
    vdd = float(w["wwl0"].max())
    if not 0.9 < vdd < 1.5:
        raise W.MeasureError(f"WWL0 peaks at {vdd:.3f} V: no supply-level pulse")

    i_read = -W.average(w, "i(vrbl)", 17 * NS, 19 * NS)
    t_w0 = write_time(w, vdd, 4 * NS, 10.5 * NS)
    t_w1 = write_time(w, vdd, 34 * NS, 40.5 * NS)
    q_after_w0 = W.value_at(w, "x0.q", 30 * NS)
    q_after_w1 = W.value_at(w, "x0.q", 100 * NS)
    write_ok = int(q_after_w0 < 0.1 * vdd and q_after_w1 > 0.9 * vdd)
    leak0 = W.average(w, "i(vssc)", 27 * NS, 30 * NS)
    leak1 = W.average(w, "i(vssc)", 95 * NS, 100 * NS)
    # The cell's current leaves through its VSS branch into VSSC's + terminal: i(vssc) > 0.
    leak = max(leak0, leak1)
    if min(leak0, leak1) <= 0:
        raise W.MeasureError(f"cell leakage not positive ({leak0:.3e} A, {leak1:.3e} A): wrong branch?")

    W.figure("i_read_ua", i_read * 1e6)
    W.figure("write_ns", max(t_w0, t_w1) / NS)
    W.figure("write_10_ns", t_w0 / NS)
    W.figure("write_01_ns", t_w1 / NS)
    W.figure("write_ok", write_ok)
    W.figure("i_leak_na", leak * 1e9)
    W.figure("i_leak_q0_na", leak0 * 1e9)
    W.figure("i_leak_q1_na", leak1 * 1e9)
    wd0 = W.average(w, "i(vssw)", 27 * NS, 30 * NS)
    wd1 = W.average(w, "i(vssw)", 95 * NS, 100 * NS)
    W.figure("i_wd_leak_na", max(wd0, wd1) * 1e9)
    W.figure("c_wbl_ff", charge_cap(w, "i(vcw)", 99.9 * NS, 101.5 * NS, vdd) * 1e15)
    W.figure("c_rbl_ff", charge_cap(w, "i(vcr)", 101.9 * NS, 103.5 * NS, vdd) * 1e15)
    W.figure("c_wwl_ff", charge_cap(w, "i(vcww)", 103.9 * NS, 105.5 * NS, vdd) * 1e15)
    W.figure("c_rwl_ff", charge_cap(w, "i(vcrw)", 105.9 * NS, 107.5 * NS, vdd) * 1e15)


if __name__ == "__main__":
    topmeas.main(lambda: main(os.environ.get("SIGNOFF_DIR", ".")))
