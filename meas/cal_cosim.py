# ------------------------------------------------------------------------------------------
# cal_cosim.py    Post script of cal_cosim: cycles, code, CAL_FAIL
# ------------------------------------------------------------------------------------------
"""cal_cosim: the calibrations that benches/cal_cosim.sp ran through d_cosim.

For each release of RST_N (a rising crossing of vdd/2), up to the next reset or the end of
the record: the rising CLK edges from the release to READY's rise (cal_cycles), the code on
TRIM2..0 and CAL_FAIL read 2 ns after READY and again just before the next reset (they must
hold), the trials (EVAL_R pulses) and the delay from the clock edge to READY. The first
calibration prints cal_cycles, code, cal_fail, trials, clk_to_ready_ps; the second
recal_cycles, recal_code, recal_fail, recal_trials, recal_clk_to_ready_ps.

Reads $SIGNOFF_DIR/cal_cosim.txt and the corner's supply from $SIGNOFF_VDD.
"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import waves  # noqa: E402
from waves import MeasureError  # noqa: E402

FIRST = ("cal_cycles", "code", "cal_fail", "trials", "clk_to_ready_ps")
SECOND = ("recal_cycles", "recal_code", "recal_fail", "recal_trials", "recal_clk_to_ready_ps")
STROBE_AFTER_READY = 2e-9   # read the code this long after READY rises
HOLD_GUARD = 1e-9           # and again this long before the next reset (or the record's end)


def calibrations(w, vdd):
    """One dict a release of RST_N: release, ready, cycles, trials, code, cal_fail."""
    half = vdd / 2
    releases = waves.crossings(w.time, w["rst_n"], half, "rise")
    if not releases:
        raise MeasureError(f"{w.source}: rst_n is never released (no rising crossing of {half:.3g} V)")
    falls = waves.crossings(w.time, w["rst_n"], half, "fall")
    clk_rises = waves.crossings(w.time, w["clk"], half, "rise")
    results = []
    for release in releases:
        bound = min([t for t in falls if t > release], default=float(w.time[-1]))
        ready = waves.cross(w, "ready", half, "rise", after=release, before=bound)
        edges = [t for t in clk_rises if release < t <= ready]
        if not edges:
            raise MeasureError(f"{w.source}: READY rose at {ready * 1e9:.3f} ns with no CLK edge "
                               f"after the release at {release * 1e9:.3f} ns")
        strobes = (ready + STROBE_AFTER_READY, bound - HOLD_GUARD)
        if strobes[1] <= strobes[0]:
            raise MeasureError(f"{w.source}: READY at {ready * 1e9:.3f} ns leaves no time to read the "
                               f"code before {bound * 1e9:.3f} ns")
        reads = []
        for at in strobes:
            bits = {}
            for name in ("trim2", "trim1", "trim0", "cal_fail", "ready"):
                bit = waves.bit_at(w, name, at, vdd)
                if bit is None:
                    raise MeasureError(f"{w.source}: {name} is undecided "
                                       f"({waves.value_at(w, name, at):.3f} V) at {at * 1e9:.3f} ns")
                bits[name] = bit
            reads.append(bits)
        if reads[0] != reads[1]:
            raise MeasureError(f"{w.source}: the outputs after READY moved before the next reset: "
                               f"{reads[0]} at {strobes[0] * 1e9:.3f} ns, {reads[1]} at {strobes[1] * 1e9:.3f} ns")
        if reads[0]["ready"] != 1:
            raise MeasureError(f"{w.source}: READY did not stay high after {ready * 1e9:.3f} ns")
        bits = reads[0]
        trials = [t for t in waves.crossings(w.time, w["eval_r"], half, "rise") if release < t < ready]
        results.append({
            "release": release,
            "ready": ready,
            "cycles": len(edges),
            "clk_to_ready": ready - edges[-1],
            "trials": len(trials),
            "code": 4 * bits["trim2"] + 2 * bits["trim1"] + bits["trim0"],
            "cal_fail": bits["cal_fail"],
        })
    return results


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise MeasureError("SIGNOFF_DIR and SIGNOFF_VDD must be set (run under signoff)")
    w = waves.read(Path(folder) / "cal_cosim.txt")
    found = calibrations(w, float(vdd))
    if len(found) != 2:
        raise MeasureError(f"{w.source}: {len(found)} calibrations found, the deck runs 2")
    for names, cal in zip((FIRST, SECOND), found):
        print(f"# calibration from the release at {cal['release'] * 1e9:.3f} ns: "
              f"READY at {cal['ready'] * 1e9:.3f} ns")
        waves.figure(names[0], cal["cycles"])
        waves.figure(names[1], cal["code"])
        waves.figure(names[2], cal["cal_fail"])
        waves.figure(names[3], cal["trials"])
        waves.figure(names[4], cal["clk_to_ready"] * 1e12, 4)


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"cal_cosim: {error}", file=sys.stderr)
        sys.exit(1)
