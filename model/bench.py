# ------------------------------------------------------------------------------------------
# bench.py    The model's command bench: block runs, fit, figures
# ------------------------------------------------------------------------------------------
"""Command bench `model`: simulates the model's blocks at one corner, fits the model to them,
and prints its figures against the transistor read path at the same corner.

Runs under signoff (SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD), one ngspice
run after another in SIGNOFF_DIR:

    cbl.sp      C_RBL of the extracted column               -> c_rbl
    bitcell.sp  read current and read-port leakage          -> i_read, i_leak
    levels.sp   extracted data and replica columns against  -> v_level, v_level_rep, i_crow
                the code: level once PRE is off, PRE current
    sa_code.sp  the amplifiers' schematics: trip point,     -> v_trip, v_trip_rep, t_sa,
                resolve time on a bit cell's read; .noise      sigma_noise
    spread.sp   20 mismatch draws at the calibrated code    -> sigma_trip
    slice.sp    CLK to Q through the extracted column       -> t_wl, t_le, t_out, t_pre,
                                                               e_periph; access_tran_ns

Writes params.json (the fitted parameters) and prints every figure as `name = value`. Any
failed run or measurement exits 1 with the reason, and prints no figure.
"""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "meas"))
sys.path.insert(0, str(ROOT / "model"))

import patterns  # noqa: E402
import victrip_model as vm  # noqa: E402
import waves as wv  # noqa: E402

DECKS = ROOT / "model" / "decks"
PERIOD = patterns.PERIOD
EDGE = 5e-9            # the decks' first CLK edge (sa_code, spread: PRE's fall)
I_SINK = 2e-6          # cbl.sp's sink
SEED = 1               # spread.sp's mismatch draw


class BenchError(Exception):
    """A block run that failed, or a figure that cannot be taken from it."""


# ---------------------------------------------------------------- running a deck
def header_text(mismatch=False):
    text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    if mismatch:
        text, n = re.subn(r"^(\.lib\s+\S*cornerMOS[lh]v\.lib\s+mos_\w\w)\s*$", r"\1_mismatch", text, flags=re.M)
        if n != 2:
            raise BenchError("the header has no MOS corner sections to turn into their mismatch twins")
        text = re.sub(r"^\.option\s+seed\s*=\s*\d+", f".option seed={SEED}", text, flags=re.M)
    return text


def compose(deck, params, mismatch=False):
    """The deck as ngspice runs it: title, corner header, cells, parameters, body; the body's
    own .include paths taken from the project's root."""
    lines = (DECKS / deck).read_text().split("\n")
    body = []
    for line in lines[1:]:
        match = re.match(r"^\.include\s+(\S+)", line, re.I)
        if match and not Path(match[1]).is_absolute():
            line = f".include {ROOT / match[1]}"
        body.append(line)
    head = [lines[0], header_text(mismatch), ".options method=gear reltol=1e-4",
            f".include {os.environ['SIGNOFF_NETLIST']}", f".include {ROOT / 'spice' / 'ctrl.sp'}",
            f".include {ROOT / 'spice' / 'decoder.sp'}", f".include {ROOT / 'spice' / 'replica_column.sp'}"]
    head += [f".param {name}={value:.9g}" for name, value in params.items()]
    return "\n".join(head + body)


def run(deck, params=None, mismatch=False):
    """Run one deck in SIGNOFF_DIR; returns its log. A failed run raises BenchError."""
    folder = Path(os.environ["SIGNOFF_DIR"])
    name = Path(deck).stem
    path = folder / f"{name}.sp"
    path.write_text(compose(deck, params or {}, mismatch))
    log = folder / f"{name}.log"
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    print(f"{name}.sp: {resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before:.1f} s user", file=sys.stderr)
    text = log.read_text(errors="replace")
    bad = re.search(r"^.*(error|timestep too small|aborted).*$", text, re.I | re.M)
    if status != 0 or bad:
        raise BenchError(f"{name}.sp failed (exit {status}): {bad[0].strip() if bad else 'see ' + str(log)}")
    return text


def waves(name, scale="time"):
    return wv.read(Path(os.environ["SIGNOFF_DIR"]) / name, scale=scale)


# ---------------------------------------------------------------- block figures
def bit_line_capacitance(w, v_low, v_high):
    """C = I dt / dV between the sink's crossings of v_high and v_low, F."""
    t_high = wv.cross(w, "xcol.rbl", v_high, "fall", 1e-9)
    t_low = wv.cross(w, "xcol.rbl", v_low, "fall", t_high)
    return I_SINK * (t_low - t_high) / (v_high - v_low)


def cell_currents(w, v_low, v_high):
    """(mean read current over [v_low, v_high], read-port leakage at v_high), A."""
    v = w.time
    inside = (v >= v_low) & (v <= v_high)
    if inside.sum() < 2:
        raise BenchError(f"bitcell sweep has no points between {v_low:.3f} and {v_high:.3f} V")
    return float(np.mean(w["i_read"][inside])), float(np.interp(v_high, v, w["i_leak"]))


def trip_points(w, names, vdd):
    """The swept RBL voltage where each output crosses half VDD (swept downward, read upward)."""
    out = []
    for name in names:
        times = wv.crossings(w.time, w[name], vdd / 2, "rise")
        if len(times) != 1:
            raise BenchError(f"{name}: {len(times)} crossings of half VDD in the trip sweep, not one")
        out.append(times[0])
    return np.array(out)


def levels(w, names, vdd, close):
    """Each RBL's lowest point from PRE's fall through 10 % of VDD until `close`, V."""
    t_off = wv.cross(w, "pre", 0.1 * vdd, "fall", EDGE - 1e-9)
    return np.array([wv.minimum(w, name, t_off, close)[1] for name in names]), t_off


def noise_total(log):
    match = re.search(r"^inoise_total\s*=\s*(\S+)", log, re.M)
    if not match:
        raise BenchError("sa_code.sp printed no inoise_total")
    try:
        value = float(match[1])
    except ValueError:
        raise BenchError(f"sa_code.sp: inoise_total is not a number: {match[1]!r}") from None
    if not math.isfinite(value) or value <= 0:
        raise BenchError(f"sa_code.sp: inoise_total is {value}")
    return value


def slice_figures(w, vdd):
    """Transistor access and the periphery's delays from slice.sp."""
    edges = [wv.cross(w, "pin_clk", vdd / 2, "rise", EDGE - 1e-9 + k * PERIOD) for k in range(3)]
    words = [1, 0, 1]
    rises, falls, t_wl, t_le, t_out, t_sense = [], [], [], [], [], []
    for k in (1, 2):
        t, word, end = edges[k], words[k], edges[k] + PERIOD / 2
        t_q = wv.cross(w, "q", vdd / 2, "rise" if word else "fall", t, end, "last")
        (rises if word else falls).append(t_q - t)
        t_rwl = wv.cross(w, f"rwl{word}", vdd / 2, "rise", t, end)
        t_latch = wv.cross(w, "lat", vdd / 2, "rise", t, end)
        t_wl.append(t_rwl - t)
        t_le.append(t_latch - t)
        if word == 0:
            t_sao = wv.cross(w, "sao", vdd / 2, "fall", t, end)
            t_sense.append(t_sao - t)
            t_out.append(t_q - max(t_latch, t_sao))
        else:
            t_out.append(t_q - t_latch)
    # PRE high before the read of 0 at edge 1, and the periphery's energy over that cycle
    t_up = wv.cross(w, "pre", vdd / 2, "rise", edges[0], edges[1])
    t_down = wv.cross(w, "pre", vdd / 2, "fall", t_up, edges[1] + 1e-9)
    start, stop = edges[1] - PERIOD / 2, edges[1] + PERIOD / 2
    e_ctrl = -vdd * wv.integral(w, "i(vddc)", start, stop)
    e_dec = -vdd * wv.integral(w, "i(vddd)", start, stop)
    e_out = -vdd * wv.integral(w, "i(vddo)", start, stop)
    return {
        "access_tran": max(rises + falls), "t_rise": max(rises), "t_fall": max(falls),
        "t_wl": max(t_wl), "t_le": max(t_le), "t_out": max(t_out), "t_sense_tran": max(t_sense),
        "t_pre": t_down - t_up, "e_periph": e_ctrl + e_dec + vm.BITS * e_out,
        "e_ctrl": e_ctrl, "e_decoder": e_dec, "e_outlatch": e_out,
    }


# ---------------------------------------------------------------- the bench
def code_bits(code):
    return {"b0": code & 1, "b1": code >> 1 & 1, "b2": code >> 2 & 1}


def measure(vdd):
    p = {"vdd": vdd, "v_sa": 0.0, "t_window": PERIOD / 2, "t_window_rep": PERIOD}
    shown = {}

    # C_RBL first over a wide band, then over the read's own band
    run("cbl.sp")
    w_cbl = waves("cbl.txt")
    c_wide = bit_line_capacitance(w_cbl, 0.25 * vdd, 0.40 * vdd)

    run("bitcell.sp")
    w_cell = waves("bitcell.txt", scale="v-sweep")

    run("levels.sp")
    w_lev = waves("levels.txt")
    close = EDGE + PERIOD / 2
    level, t_off = levels(w_lev, [f"xd{c}.rbl" for c in range(vm.CODES)], vdd, close)
    level_rep, _ = levels(w_lev, [f"xr{c}.rbl" for c in range(vm.CODES)], vdd, close)
    t_pre_on = wv.cross(w_lev, "pre", 0.9 * vdd, "fall", 0.0)
    p["v_level"], p["v_level_rep"] = level, level_rep
    p["i_crow"] = np.array([-wv.average(w_lev, f"i(vd{c})", 0.5e-9, t_pre_on) for c in range(vm.CODES)])

    log = run("sa_code.sp", {"cbl": c_wide})
    w_tran = waves("sa_code_tran.txt")
    (p["v_trip"],) = trip_points(waves("sa_code_dc.txt", scale="v-sweep"), ["st"], vdd)
    (p["v_trip_rep"],) = trip_points(waves("sa_code_dc_rep.txt", scale="v-sweep"), ["str"], vdd)
    t_sa, t_bl_block = np.full(vm.CODES, math.nan), np.full(vm.CODES, math.nan)
    t_rwl = wv.cross(w_tran, "rwlb", vdd / 2, "rise", EDGE)
    for c in range(1, 5):
        t_cross = wv.cross(w_tran, f"rb{c}", p["v_trip"], "fall", t_rwl)
        t_sa[c] = wv.cross(w_tran, f"sb{c}", vdd / 2, "fall", t_rwl) - t_cross
        t_bl_block[c] = t_cross - t_rwl
    p["t_sa"] = t_sa
    p["sigma_noise"] = noise_total(log)

    # the code from the wide band's figures, then C_RBL and the currents over its own swing
    p["c_rbl"] = c_wide
    p["i_read"], p["i_leak"] = cell_currents(w_cell, 0.25 * vdd, 0.40 * vdd)
    code, _ = vm.calibrated_code(p)
    band = (p["v_trip"], float(level[code]))
    p["c_rbl"] = bit_line_capacitance(w_cbl, *band)
    p["i_read"], p["i_leak"] = cell_currents(w_cell, *band)

    run("spread.sp", {"cbl": c_wide, **code_bits(code)}, mismatch=True)
    w_sp = waves("spread_tran.txt")
    lv, _ = levels(w_sp, [f"rs{i}" for i in range(20)], vdd, close)
    tr = trip_points(waves("spread_dc.txt", scale="v-sweep"), [f"ss{i}" for i in range(20)], vdd)
    p["sigma_trip"] = float(np.std(lv - tr, ddof=1))
    shown["t_bl_block_ns"] = t_bl_block[code] * 1e9
    shown["spread_mean_mv"] = float(np.mean(lv - tr)) * 1e3

    run("slice.sp", code_bits(code))
    s = slice_figures(waves("slice.txt"), vdd)
    for name in ("t_wl", "t_le", "t_out", "t_pre", "e_periph"):
        p[name] = s[name]
    return vm.check(p), code, s, shown


def main():
    try:
        vdd = float(os.environ["SIGNOFF_VDD"])
        p, code, s, shown = measure(vdd)
        out = vm.summary(p)
        if out["code"] != code:
            raise BenchError("the code the slice ran at is not the model's calibrated code")
    except (BenchError, vm.ModelError, wv.MeasureError, KeyError, ValueError) as error:
        print(f"model: {error}")
        sys.exit(1)
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / "params.json").write_text(json.dumps(
        {k: (v.tolist() if isinstance(v, np.ndarray) else v) for k, v in p.items()}, indent=1))
    access_tran = s["access_tran"] * 1e9
    figures = [
        ("code", out["code"]), ("cal_fail", out["cal_fail"]),
        ("c_rbl_ff", p["c_rbl"] * 1e15), ("i_read_ua", p["i_read"] * 1e6), ("i_leak_pa", p["i_leak"] * 1e12),
        ("v_trip_mv", p["v_trip"] * 1e3), ("m_mv", out["m_mv"]), ("d_r_mv", out["d_r_mv"]),
        ("m_rep_pass_mv", vm.margin_rep(p, out["code"] - 1) * 1e3),
        ("sigma_trip_mv", p["sigma_trip"] * 1e3), ("sigma_noise_mv", p["sigma_noise"] * 1e3),
        ("spread_mean_mv", shown["spread_mean_mv"]), ("t_bl_block_ns", shown["t_bl_block_ns"]),
        ("t_wl_ns", p["t_wl"] * 1e9), ("t_bl_ns", out["t_bl_ns"]), ("t_sa_ns", p["t_sa"][code] * 1e9),
        ("t_le_ns", p["t_le"] * 1e9), ("t_out_ns", p["t_out"] * 1e9),
        ("t_sense_model_ns", vm.sense_time(p, code) * 1e9),
        ("t_sense_tran_ns", s["t_sense_tran"] * 1e9),
        ("e_read_pj", out["e_read_pj"]), ("e_periph_pj", p["e_periph"] * 1e12),
        ("access_model_ns", out["access_model_ns"]), ("access_tran_ns", access_tran),
        ("access_error_pct", 100 * abs(out["access_model_ns"] - access_tran) / access_tran),
        ("p_error", out["p_error"]),
    ]
    for name, value in figures:
        wv.figure(name, value)


if __name__ == "__main__":
    main()
