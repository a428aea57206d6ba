# ------------------------------------------------------------------------------------------
# decoder.py    Post script of decoder: decode and wordline times
# ------------------------------------------------------------------------------------------
"""Figures of the decoder bench (benches/decoder.sp), from decoder.txt in $SIGNOFF_DIR.

t_decode_ns  worst address change (A at 50 %) to a decoded line Dk at 50 %: the new line's
             rise and the old line's fall, over the all-bits hops and the one-bit changes
t_wl_ns      worst enable rise (50 %) to the selected wordline at 50 %, at the far cell on
             the rows with real cells, at the driver on the others
t_wl_fall_ns worst enable fall (50 %) to that wordline's fall at 50 % (far cell)
glitch_mv    largest level on any wordline from each address change (0.5 ns after CLK fall)
             to CLK rise, while both enables are low; on the last cycle's wordline, still
             falling (t_wl_fall_ns), only a rise above the lowest level it has reached
i_leak_na    the decoder's supply current at rest (enables low, A=0110), mean over 75-80 ns
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import topmeas  # noqa: E402
import waves as W  # noqa: E402

NS = 1e-9
# (cycle, address before, address after, changed bit, enable, wordline measured)
CYCLES = [
    (0, None, 0b0000, None, "enr", "rwl0_16"),
    (1, 0b0000, 0b1111, "a0", "enw", "wwl15_16"),
    (2, 0b1111, 0b0000, "a0", "enw", "wwl0_16"),
    (3, 0b0000, 0b1111, "a0", "enr", "rwl15_16"),
    (4, 0b1111, 0b1110, "a0", "enr", "rwl14"),
    (5, 0b1110, 0b0110, "a3", "enw", "wwl6"),
]


def main(folder):
    w = W.read(Path(folder) / "decoder.txt")
    vdd = float(max(w["enr"].max(), w["enw"].max()))
    if not 0.9 < vdd < 1.5:
        raise W.MeasureError(f"enables peak at {vdd:.3f} V: no supply-level pulse")
    half = vdd / 2

    t_decode, t_wl, t_fall = [], [], []
    for n, old, new, bit, enable, line in CYCLES:
        start, edge = 10 * n * NS, (10 * n + 5) * NS
        if old is not None:
            ta = W.cross(w, bit, half, "either", start, edge)
            t_decode.append(W.cross(w, f"xdec.d{new}", half, "rise", ta, edge) - ta)
            t_decode.append(W.cross(w, f"xdec.d{old}", half, "fall", ta, edge) - ta)
        t_wl.append(W.delay(w, enable, half, "rise", line, half, "rise", edge - 0.2 * NS, edge + 4.9 * NS, "first"))
        t_fall.append(W.delay(w, enable, half, "fall", line, half, "fall", edge + 4.8 * NS, edge + 9.9 * NS, "first"))

    wordlines = [f"rwl{k}" for k in range(16)] + [f"wwl{k}" for k in range(16)] + ["rwl0_16", "wwl0_16", "rwl15_16", "wwl15_16"]
    glitch = 0.0
    for n in range(1, 6):
        change, edge = (10 * n + 0.5) * NS, (10 * n + 5) * NS
        previous = CYCLES[n - 1][5].split("_")[0]
        inside = (w.time > change) & (w.time < edge)
        if not inside.any():
            raise W.MeasureError(f"no time points in the low phase of cycle {n}")
        for name in wordlines:
            v = w[name][inside]
            if name.split("_")[0] == previous:
                # The last cycle's wordline may still be falling (t_wl_fall_ns): only a rise
                # above the lowest level it has reached so far is an excursion.
                glitch = max(glitch, float((v - np.minimum.accumulate(v)).max()))
            else:
                glitch = max(glitch, float(np.abs(v).max()))

    i_leak = -W.average(w, "i(vddd)", 75 * NS, 80 * NS)
    if i_leak <= 0:
        raise W.MeasureError(f"decoder supply current at rest not positive ({i_leak:.3e} A)")

    W.figure("t_decode_ns", max(t_decode) / NS)
    W.figure("t_wl_ns", max(t_wl) / NS)
    W.figure("t_rwl_ns", max(t_wl[0], t_wl[3]) / NS)
    W.figure("t_wwl_ns", max(t_wl[1], t_wl[2]) / NS)
    W.figure("t_wl_fall_ns", max(t_fall) / NS)
    W.figure("glitch_mv", glitch * 1e3)
    W.figure("i_leak_na", i_leak * 1e9)


if __name__ == "__main__":
    topmeas.main(lambda: main(os.environ.get("SIGNOFF_DIR", ".")))
