# ------------------------------------------------------------------------------------------
# sa_startup.py    Start-up residual of the precharge clamp
# ------------------------------------------------------------------------------------------
"""sa_startup: the precharge clamp reached from RBL = 0 and from RBL = VDD.

Reads sa_startup.txt from $SIGNOFF_DIR (written by benches/sa_startup.sp): per code 1..7 the
RBL of a column started at 0 V (xcl<k>.rbl) and of one started at VDD (xch<k>.rbl). At the end of
PRE (100 ps before PRE falls through VDD/2) it prints the largest |difference| over the codes,
residual_mv, that code, and its two levels. Anything unmeasurable ends with a MeasureError,
a non-zero exit and no figure.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves as w  # noqa: E402

CODES = range(1, 8)          # the codes calibration can land on or guard to
BEFORE_FALL = 0.1e-9         # sampled this long before PRE falls through VDD/2


def measure(folder, vdd):
    wv = w.read(Path(folder) / "sa_startup.txt")
    half = vdd / 2
    t_rise = w.cross(wv, "pre", half, "rise")
    t_fall = w.cross(wv, "pre", half, "fall", after=t_rise)
    if t_fall - t_rise < 4e-9:
        raise w.MeasureError(f"PRE high for only {(t_fall - t_rise) * 1e9:.2f} ns")
    t_end = t_fall - BEFORE_FALL
    worst = None
    for k in CODES:
        lo = w.value_at(wv, f"xcl{k}.rbl", t_end)
        hi = w.value_at(wv, f"xch{k}.rbl", t_end)
        if not (0.0 < lo < vdd and 0.0 < hi < vdd):
            raise w.MeasureError(f"code {k}: levels {lo:.3f} and {hi:.3f} V outside the rails")
        if worst is None or abs(hi - lo) > abs(worst[2] - worst[1]):
            worst = (k, lo, hi)
    k, lo, hi = worst
    w.figure("residual_mv", 1e3 * abs(hi - lo))
    w.figure("residual_code", k)
    w.figure("level_from_0_mv", 1e3 * lo)
    w.figure("level_from_vdd_mv", 1e3 * hi)
    w.figure("pre_width_ns", 1e9 * (t_fall - t_rise))


if __name__ == "__main__":
    w.post("sa_startup", measure)
