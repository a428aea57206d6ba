# ------------------------------------------------------------------------------------------
# trim.py    Precharge levels, steps and PRE current per trim code
# ------------------------------------------------------------------------------------------
"""Post script of bench trim: reads trim.txt from $SIGNOFF_DIR and prints `name = number`.

Level of a code: the lowest V(RBL) from PRE's fall through 10 % of VDD at the third CLK edge
until CLK falls (the output latch closes), as the margin reads it. Injection: V(RBL) at PRE's
half-VDD fall minus that level. V_trip: the static switching threshold of the inverter, where
the servo on column 8 (code 3) comes to rest with X equal to RBL; column 3 gives beside it the
RBL at which SAO falls on a 2 mV/ns ramp.
"""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cal_margin  # noqa: E402
import waves as w  # noqa: E402

# ---- bench layout
CODES = 8              # columns 0..7 hold codes 0..7
SERVO = 8              # column 8: code 3 again, swept by the trip servo
RAMPED = 3             # its twin on the 2 mV/ns ramp
LEVEL_EDGE = 2         # third CLK edge: PRE falls, no wordline
READ_EDGE = 3          # fourth: word 0 (a stored 0) is read
RAMP_EDGE = 4          # fifth: CLK stays high, the trip ramps and the servo follow
RESOLVE_FLOOR = 0.02   # resolve time only where the level is this far above V_trip


def edges(waves, vdd):
    """CLK's rising edges; the bench has five."""
    rises = w.crossings(waves.time, waves["clk"], vdd / 2, "rise")
    if len(rises) < 5:
        raise w.MeasureError(f"CLK rises {len(rises)} times, the bench needs 5")
    return rises


def levels(waves, vdd, rises):
    """Per column: (level, injection) as cal_margin reads them; the PRE timing of the level cycle."""
    t_edge = rises[LEVEL_EDGE]
    t_close = w.cross(waves, "clk", vdd / 2, "fall", after=t_edge)
    out = [cal_margin.read_level(waves, vdd, t_edge, t_close, rbl=f"xc{k}.rbl")[:2]
           for k in range(CODES + 1)]
    t_half = w.cross(waves, "pre", vdd / 2, "fall", after=t_edge - 1e-9, before=t_close)
    t_off = w.cross(waves, "pre", 0.1 * vdd, "fall", after=t_half, before=t_close)
    t_90 = w.cross(waves, "pre", 0.9 * vdd, "fall", after=t_edge - 1e-9, before=t_half)
    t_rise = w.cross(waves, "pre", vdd / 2, "rise", after=rises[LEVEL_EDGE - 1], before=t_half)
    if t_close - t_off < 2e-9:
        raise w.MeasureError(f"CLK fell {(t_close - t_off) * 1e9:.2f} ns after PRE: no settled level")
    timing = {"t_half": t_half, "width": t_half - t_rise, "fall": t_off - t_90}
    return out, timing


def pre_current(waves, k, t_half):
    """Column k's amplifier supply current over the last ns of PRE (before its fall begins)."""
    return -w.average(waves, f"i(vsa{k})", t_half - 1.1e-9, t_half - 0.1e-9)


def trip(waves, vdd, rises):
    """The static trip point: V(RBL) of column SERVO where its servo comes to rest."""
    return cal_margin.trip_point(waves, vdd, rises[RAMP_EDGE] + 1e-9, sao=f"sao{SERVO}",
                                 rbl=f"xc{SERVO}.rbl", x=f"xc{SERVO}.xsa_x")


def ramp_trip(waves, vdd, rises, k):
    """V(RBL) of column k when its SAO falls through half VDD during the ramp."""
    t_start = rises[RAMP_EDGE] + 1e-9
    if w.bit_at(waves, f"sao{k}", t_start, vdd) != 1:
        raise w.MeasureError(f"column {k}: SAO not high when the trip ramp starts")
    t_flip = w.cross(waves, f"sao{k}", vdd / 2, "fall", after=t_start)
    return w.value_at(waves, f"xc{k}.rbl", t_flip)


def resolve(waves, vdd, rises, k):
    """From word 0's RWL through half VDD to column k's SAO through 10 % of VDD."""
    t_edge = rises[READ_EDGE]
    t_rwl = w.cross(waves, "rwl0", vdd / 2, "rise", after=t_edge - 0.2e-9, before=t_edge + 2e-9)
    if w.bit_at(waves, f"sao{k}", t_rwl, vdd) != 1:
        raise w.MeasureError(f"column {k}: SAO not high when the wordline rises")
    t_sao = w.cross(waves, f"sao{k}", 0.1 * vdd, "fall", after=t_rwl, before=t_edge + 5e-9)
    return t_sao - t_rwl


def measure(folder, vdd):
    waves = w.read(Path(folder) / "trim.txt")
    rises = edges(waves, vdd)
    pairs, timing = levels(waves, vdd, rises)
    level = np.array([p[0] for p in pairs])
    inject = np.array([p[1] for p in pairs])
    v_trip = trip(waves, vdd, rises)
    v_trip_ramp = ramp_trip(waves, vdd, rises, RAMPED)
    i_pre = [pre_current(waves, k, timing["t_half"]) for k in range(CODES)]
    steps = np.diff(level[:CODES])
    times = {k: resolve(waves, vdd, rises, k) for k in range(CODES) if level[k] - v_trip >= RESOLVE_FLOOR}

    fig = w.figure
    fig("span_mv", 1e3 * (level[CODES - 1] - level[0]))
    fig("step_min_mv", 1e3 * steps.min())
    fig("step_max_mv", 1e3 * steps.max())
    fig("m0_mv", 1e3 * (level[0] - v_trip))
    fig("vtrip_mv", 1e3 * v_trip)
    fig("vtrip_ramp_mv", 1e3 * v_trip_ramp)
    fig("vtrip_ramp_lag_mv", 1e3 * (v_trip - v_trip_ramp))
    fig("inject_max_mv", 1e3 * inject[:CODES].max())
    fig("pre_width_ns", 1e9 * timing["width"])
    fig("pre_fall_ps", 1e12 * timing["fall"])
    for k in range(CODES):
        fig(f"level{k}_mv", 1e3 * level[k])
    for k in range(CODES - 1):
        fig(f"step{k}{k + 1}_mv", 1e3 * steps[k])
    for k in range(CODES):
        fig(f"above_trip{k}_mv", 1e3 * (level[k] - v_trip))
    for k in range(CODES):
        fig(f"inject{k}_mv", 1e3 * inject[k])
    for k in range(CODES):
        fig(f"i_pre_ua_code{k}", 1e6 * i_pre[k])
    for k, t in sorted(times.items()):
        fig(f"t_resolve_ps_code{k}", 1e12 * t)


if __name__ == "__main__":
    w.post("trim", measure)
