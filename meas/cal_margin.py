# ------------------------------------------------------------------------------------------
# cal_margin.py    Post script of cal_margin: calibrated read-1 margin
# ------------------------------------------------------------------------------------------
"""Post script of bench cal_margin: the calibrated margin of a data column and the calibration.

margin_mv = the level a read of a stored 1 leaves on the data column's RBL, minus V_trip of
that column's amplifier. The level is the lowest V(RBL) from PRE's fall through 10 % of VDD
(precharge off, transfer gate open) until the output latch closes at CLK's fall, half a
period after the read edge (the bench holds CLK high, so that is where the macro's latch would
close). injection_mv = V(RBL) at PRE's half-VDD fall minus that level: what a level taken while
PRE is still falling would overstate. V_trip is the static switching threshold of the column's
inverter: the RBL level at which X equals RBL in the read state, where the bench's servo
(benches/trip_servo.sp) comes to rest once the window has closed. Also cal_cycles, code and
cal_fail, read when READY rises (the bench names its code pins t0..t2), and pre_to_rwl_ps.
"""

import patterns
import topmeas
import waves as wv


def read_level(w, vdd, t_edge, t_close, rbl="xcol.rbl", pre="pre"):
    """(level, injection, t_off) of a read of a stored 1 at edge t_edge whose output latch
    closes at t_close: the lowest V(rbl) from PRE's fall through 10 % of VDD until t_close, and
    V(rbl) at PRE's half-VDD fall minus that level."""
    t_half = wv.cross(w, pre, vdd / 2, "fall", t_edge - 1e-9, t_close)
    t_off = wv.cross(w, pre, 0.1 * vdd, "fall", t_half, t_close)
    _, level = wv.minimum(w, rbl, t_off, t_close)
    return level, wv.value_at(w, rbl, t_half) - level, t_off


# The servo has settled when X is within SETTLED_X of RBL (the inverter's gain there is about
# 200, so RBL is then within 0.01 mV of the point) and RBL has moved less than SETTLED_RBL over
# the last SETTLE_SPAN of the run.
SETTLED_X = 2e-3
SETTLED_RBL = 0.1e-3
SETTLE_SPAN = 20e-9


def trip_point(w, vdd, t_on, sao="sao", rbl="xcol.rbl", x="xcol.xsa_x"):
    """V_trip: the static switching threshold, V(rbl) where the servo that starts at t_on comes
    to rest with X equal to RBL; an error if it has not settled or SAO has flipped on the way."""
    t_end = w.time[-1]
    if t_end - t_on < 2 * SETTLE_SPAN:
        raise wv.MeasureError(f"the run ends {(t_end - t_on) * 1e9:.1f} ns after the servo starts")
    _, low = wv.minimum(w, sao, t_on, t_end)
    if low < vdd / 2:
        raise wv.MeasureError(f"{sao} fell to {low:.3f} V while {rbl} was swept: "
                              "the servo passed the trip point")
    v_end = wv.value_at(w, rbl, t_end)
    gap = wv.value_at(w, x, t_end) - v_end
    if abs(gap) > SETTLED_X:
        raise wv.MeasureError(f"X is {1e3 * gap:.2f} mV from {rbl} at the end: the servo has not settled")
    if abs(wv.value_at(w, rbl, t_end - SETTLE_SPAN) - v_end) > SETTLED_RBL:
        raise wv.MeasureError(f"{rbl} still moves at the end of the servo")
    return v_end


def calibration_figures(cycles, code, fail):
    wv.figure("cal_cycles", cycles)
    wv.figure("code", code)
    wv.figure("cal_fail", fail)


def body():
    vdd = topmeas.supply()
    w = wv.read(topmeas.run_dir() / "cal_margin.txt")
    for new, old in (("clk", "clkx"), ("rst_n", "rstx"), ("code0", "t0"), ("code1", "t1"), ("code2", "t2")):
        w.vectors[new] = w[old]
    cycles, code, fail = topmeas.calibration(w, vdd)
    (k, op), = patterns.program("cal_margin").reads()
    t = patterns.edge(k)
    ready = wv.cross(w, "ready", vdd / 2, "rise")
    if ready > t - patterns.PERIOD / 2:
        raise wv.MeasureError(f"READY rose at {ready * 1e9:.1f} ns, too late for the read at edge {k}")
    t_close = t + patterns.PERIOD / 2
    if wv.bit_at(w, "sao", t_close, vdd) != 1:
        raise wv.MeasureError("the data column did not read its stored 1 (SAO is not high when the latch closes)")
    level, injection, _ = read_level(w, vdd, t, t_close)
    t_pre = wv.cross(w, "pre", vdd / 2, "fall", t - 1e-9, t_close)
    t_rwl = wv.cross(w, "rwl0", vdd / 2, "rise", t - 1e-9, t_close)
    vtrip = trip_point(w, vdd, t_close)
    calibration_figures(cycles, code, fail)
    wv.figure("level_mv", level * 1e3)
    wv.figure("vtrip_mv", vtrip * 1e3)
    wv.figure("injection_mv", injection * 1e3)
    wv.figure("pre_to_rwl_ps", (t_rwl - t_pre) * 1e12)
    wv.figure("margin_mv", (level - vtrip) * 1e3)


if __name__ == "__main__":
    topmeas.main(body)
