# ------------------------------------------------------------------------------------------
# replica_phase.py    Post script of replica_phase: the replica's precharge
# ------------------------------------------------------------------------------------------
"""replica_phase: the replica's precharge through calibration trials at a held code.

Reads replica_phase.txt from $SIGNOFF_DIR (written by benches/replica_phase.sp). An evaluation
cycle is a CLK period whose low phase EVAL_R spans (high at CLK's fall). Over those low phases,
from CLK's half-VDD fall to the next rise, it prints PRER's highest level (prer_eval_max_mv) and
the replica RBL's largest fall below its level at CLK's fall (rep_droop_mv). At each edge that
opens an evaluation cycle it prints the largest delay from CLK's rise to PRER's fall and to
RWLR's rise, both through half VDD (prer_fall_ps, rwlr_rise_ps). Anything unmeasurable ends with
a MeasureError, a non-zero exit and no figure.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves as wv  # noqa: E402


def eval_cycles(w, vdd):
    """[(t_rise, t_fall, t_next)] of every evaluation cycle: CLK's rise that opens it, its fall,
    and the next rise that ends it, all through half VDD."""
    half = vdd / 2
    rises = wv.crossings(w.time, w["clk"], half, "rise")
    falls = wv.crossings(w.time, w["clk"], half, "fall")
    cycles = []
    for t_rise, t_next in zip(rises, rises[1:]):
        inside = [t for t in falls if t_rise < t < t_next]
        if len(inside) != 1:
            raise wv.MeasureError(f"CLK falls {len(inside)} times between its rises at {t_rise * 1e9:.2f} and {t_next * 1e9:.2f} ns")
        if wv.bit_at(w, "eval_r", inside[0], vdd) == 1:
            cycles.append((t_rise, inside[0], t_next))
    if not cycles:
        raise wv.MeasureError("no whole evaluation cycle (EVAL_R high at a CLK fall, CLK rising after it)")
    return cycles


def figures(w, vdd):
    """{name: value} of the figures above, from the waveforms of one run."""
    half = vdd / 2
    cycles = eval_cycles(w, vdd)
    per_cycle = []
    for t_rise, t_fall, t_next in cycles:
        _, high = wv.maximum(w, "prer", t_fall, t_next)
        _, low = wv.minimum(w, "xrep.rbl", t_fall, t_next)
        per_cycle.append((high * 1e3,
                          (wv.value_at(w, "xrep.rbl", t_fall) - low) * 1e3,
                          (wv.cross(w, "prer", half, "fall", t_rise, t_fall) - t_rise) * 1e12,
                          (wv.cross(w, "rwlr", half, "rise", t_rise, t_fall) - t_rise) * 1e12))
    worst = [max(column) for column in zip(*per_cycle)]
    names = ("prer_eval_max_mv", "rep_droop_mv", "prer_fall_ps", "rwlr_rise_ps")
    return {**dict(zip(names, worst)), "eval_cycles": len(cycles)}

def measure(folder, vdd):
    for name, value in figures(wv.read(Path(folder) / "replica_phase.txt"), vdd).items():
        wv.figure(name, value)


if __name__ == "__main__":
    wv.post("replica_phase", measure)
