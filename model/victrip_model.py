# ------------------------------------------------------------------------------------------
# victrip_model.py    Access, energy and read-error model of victrip
# ------------------------------------------------------------------------------------------
"""The read of one column as a few equations of the trim code c.

    m(c)     = V_level(c) - V_trip                              margin of a read of 1
    D_r      = N_leak I_leak t_window / C_RBL                   droop of a held 1
    t_bl(c)  = C_RBL (m(c) + v_sa) / I_read                     bit line to the trip point
    t_sense  = t_wl + t_bl(c) + t_sa                            CLK to SAO on a read of 0
    access   = max(t_sense, t_le) + t_out                       the output latch opens at t_le
    energy   = N (C_RBL V_pre VDD + I_crow t_pre VDD) + E_periph
    P_error  = Phi(-(m(c) - D_r) / sqrt(sigma_trip^2 + sigma_noise^2))

Calibration steps c upward from 0 until the replica holds a read of 1 across its evaluation
window, m_rep(c) > D_rep, and keeps c + 1 (the guard step), saturating at 7 with the fail flag.

Every parameter is a figure of a block run at one corner (model/bench.py); nothing here
simulates. A missing, non-finite or impossible parameter raises ModelError.
"""

import math

import numpy as np
from scipy.special import ndtr

CODES = 8
BITS = 16       # bit lines discharging in a read of 0000
N_LEAK = 15     # unselected cells on a bit line


class ModelError(Exception):
    """A block figure the model cannot use."""


# ---------------------------------------------------------------- parameters
# name: unit, and whether it must be positive
PARAMETERS = {
    "vdd":          ("V", True),
    "v_trip":       ("V", True),
    "v_trip_rep":   ("V", True),
    "c_rbl":        ("F", True),
    "i_read":       ("A", True),
    "i_leak":       ("A", True),
    "sigma_trip":   ("V", True),
    "sigma_noise":  ("V", True),
    "t_wl":         ("s", True),
    "t_le":         ("s", True),
    "t_out":        ("s", True),
    "t_pre":        ("s", True),
    "t_window":     ("s", True),
    "t_window_rep": ("s", True),
    "e_periph":     ("J", True),
    "v_sa":         ("V", False),
}
PER_CODE = {
    "v_level":      ("V", True),
    "v_level_rep":  ("V", True),
    "i_crow":       ("A", False),
    "t_sa":         ("s", True),
}


def check(params):
    """The parameters as floats (per-code ones as arrays of 8), or ModelError."""
    out = {}
    for name, (unit, positive) in PARAMETERS.items():
        out[name] = _number(params, name, unit, positive)
    for name, (unit, positive) in PER_CODE.items():
        if name not in params:
            raise ModelError(f"parameter {name} ({unit}, one a code) is missing")
        try:
            values = np.array([float(v) for v in params[name]], dtype=float)
        except (TypeError, ValueError):
            raise ModelError(f"parameter {name} holds a value that is not a number") from None
        if values.shape != (CODES,):
            raise ModelError(f"parameter {name} needs {CODES} values (codes 0..7), has {values.size}")
        # t_sa is measured on the codes a read can use, NaN elsewhere, and checked where used
        if name != "t_sa" and not np.all(np.isfinite(values)):
            raise ModelError(f"parameter {name} holds a value that is not finite")
        if name != "t_sa" and positive and np.any(values <= 0):
            raise ModelError(f"parameter {name} must be positive")
        out[name] = values
    return out


def _number(params, name, unit, positive):
    if name not in params:
        raise ModelError(f"parameter {name} ({unit}) is missing")
    try:
        value = float(params[name])
    except (TypeError, ValueError):
        raise ModelError(f"parameter {name} is not a number: {params[name]!r}") from None
    if not math.isfinite(value):
        raise ModelError(f"parameter {name} is not finite")
    if positive and value <= 0:
        raise ModelError(f"parameter {name} must be positive, is {value:g} {unit}")
    return value


# ---------------------------------------------------------------- equations
def margin(p, code):
    """m(c) = V_level(c) - V_trip, V."""
    return p["v_level"][code] - p["v_trip"]


def margin_rep(p, code):
    return p["v_level_rep"][code] - p["v_trip_rep"]


def droop(p, window):
    """D = N_leak I_leak t / C_RBL, V: what the unselected cells take from a held 1."""
    return N_LEAK * p["i_leak"] * window / p["c_rbl"]


def calibrated_code(p):
    """(code, fail): the first code at which the replica holds a 1 across its window, plus
    the guard step; 7 with the fail flag if that is 7 or none holds."""
    d_rep = droop(p, p["t_window_rep"])
    for code in range(CODES):
        if margin_rep(p, code) > d_rep:
            return (code + 1, False) if code < CODES - 1 else (CODES - 1, True)
    return CODES - 1, True


def bit_line_time(p, code):
    """t_bl(c) = C_RBL (m(c) + v_sa) / I_read, s: from RWL's rise to the trip point."""
    swing = margin(p, code) + p["v_sa"]
    if swing <= 0:
        raise ModelError(f"code {code} sits at or under the trip point: no read of 0 to time")
    return p["c_rbl"] * swing / p["i_read"]


def sense_time(p, code):
    """t_sense = t_wl + t_bl(c) + t_sa, s: CLK to SAO on a read of 0."""
    t_bl = bit_line_time(p, code)
    t_sa = p["t_sa"][code]
    if not math.isfinite(t_sa) or t_sa <= 0:
        raise ModelError(f"no resolve time t_sa at code {code}")
    return p["t_wl"] + t_bl + t_sa


def access(p, code):
    """CLK to Q, s: max(t_sense, t_le) + t_out."""
    return max(sense_time(p, code), p["t_le"]) + p["t_out"]


def energy(p, code):
    """J a read of 0000: N (C_RBL V_pre VDD + I_crow t_pre VDD) + E_periph."""
    vdd = p["vdd"]
    v_pre = p["v_level"][code]
    bit_lines = BITS * (p["c_rbl"] * v_pre * vdd + p["i_crow"][code] * p["t_pre"] * vdd)
    return bit_lines + p["e_periph"]


def sigma(p):
    return math.hypot(p["sigma_trip"], p["sigma_noise"])


def p_error(p, code):
    """Phi(-(m(c) - D_r) / sqrt(sigma_trip^2 + sigma_noise^2)): a held 1 read as 0."""
    return float(ndtr(-(margin(p, code) - droop(p, p["t_window"])) / sigma(p)))


def margin_draws(p, code, draws, seed):
    """Margins of `draws` columns at one code, V: m(c) - D_r plus the spread, fixed seed."""
    rng = np.random.default_rng(seed)
    return margin(p, code) - droop(p, p["t_window"]) + sigma(p) * rng.standard_normal(draws)


def summary(p):
    """The model's figures at the calibrated code."""
    code, fail = calibrated_code(p)
    return {
        "code": code,
        "cal_fail": int(fail),
        "m_mv": margin(p, code) * 1e3,
        "d_r_mv": droop(p, p["t_window"]) * 1e3,
        "sigma_mv": sigma(p) * 1e3,
        "t_bl_ns": bit_line_time(p, code) * 1e9,
        "access_model_ns": access(p, code) * 1e9,
        "e_read_pj": energy(p, code) * 1e12,
        "p_error": p_error(p, code),
    }
