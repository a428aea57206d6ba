# ------------------------------------------------------------------------------------------
# waves.py    Waveform reading and measurements
# ------------------------------------------------------------------------------------------
"""Waveform measurements for victrip's benches.

A deck writes its waveforms with ngspice's `wrdata` (with `set wr_singlescale` and
`set wr_vecnames`), one time column and one column a vector. The functions here read that
file and measure edges, crossings, levels, the bits read at a strobe and supply energy.

Every function either returns a figure or raises MeasureError with a clear reason: a
missing edge, an edge before its trigger, a garbled file. None returns a default.
"""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    """A waveform from which the asked figure cannot be measured."""


class Waves:
    """The vectors of one wrdata file, by name (lower case)."""

    def __init__(self, time, vectors, source="waves"):
        self.time = np.asarray(time, dtype=float)
        self.vectors = {name.lower(): np.asarray(v, dtype=float) for name, v in vectors.items()}
        self.source = source
        if self.time.ndim != 1 or len(self.time) < 2:
            raise MeasureError(f"{source}: fewer than two time points")
        if not np.all(np.isfinite(self.time)) or np.any(np.diff(self.time) < 0):
            raise MeasureError(f"{source}: time is not finite and non-decreasing")
        for name, v in self.vectors.items():
            if v.shape != self.time.shape:
                raise MeasureError(f"{source}: {name} has {len(v)} points against {len(self.time)} times")
            if not np.all(np.isfinite(v)):
                raise MeasureError(f"{source}: {name} holds a value that is not finite")

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise MeasureError(f"{self.source}: no vector {name!r} (has {', '.join(sorted(self.vectors))})") from None

    def __contains__(self, name):
        return name.lower() in self.vectors

    def names(self):
        return list(self.vectors)


def read(path, scale="time"):
    """Read a wrdata file written with wr_singlescale and wr_vecnames; its first column is the
    scale (time, or v-sweep for a dc sweep, read in rising order), kept in .time."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path}: no such waveform file (did the simulation run?)")
    lines = [line for line in path.read_text(errors="replace").split("\n") if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: too short to hold waveforms")
    names = lines[0].split()
    if not names or names[0].lower() != scale:
        raise MeasureError(f"{path}: the first line is no header of vector names starting with {scale}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if len(words) != len(names):
            raise MeasureError(f"{path}:{number}: {len(words)} columns against {len(names)} names")
        try:
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a number in {line.strip()[:60]!r}") from None
    cleaned = [_clean(name).lower() for name in names[1:]]
    twice = sorted({name for name in cleaned if cleaned.count(name) > 1 or name == scale})
    if twice:
        raise MeasureError(f"{path}: vector name(s) {', '.join(twice)} repeated in the header "
                           f"(written without wr_singlescale?)")
    data = np.array(rows)
    if scale != "time" and data[0, 0] > data[-1, 0]:
        data = data[::-1]  # a sweep run downward, read upward
    return Waves(data[:, 0], {name: data[:, i] for i, name in enumerate(cleaned, start=1)}, str(path))


def _clean(name):
    """v(xdut.rbl) -> xdut.rbl; i(vdd) -> i(vdd) is kept as is, for currents."""
    match = re.fullmatch(r"v\((.*)\)", name, re.I)
    return match[1] if match else name


def crossings(t, v, level, direction="either"):
    """Times at which v crosses level, linearly interpolated; direction 'rise', 'fall' or 'either'."""
    if direction not in ("rise", "fall", "either"):
        raise MeasureError(f"crossing direction must be 'rise', 'fall' or 'either', not {direction!r}")
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    above = v > level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    times = []
    for i in idx:
        rising = above[i + 1]
        if direction == "rise" and not rising or direction == "fall" and rising:
            continue
        v0, v1 = v[i], v[i + 1]
        times.append(t[i] + (level - v0) * (t[i + 1] - t[i]) / (v1 - v0))
    return times


def cross(waves, name, level, direction, after=0.0, before=math.inf, which="first"):
    """The first (or last) crossing of a vector within (after, before); MeasureError if none."""
    _check_which(which)
    times = [x for x in crossings(waves.time, waves[name], level, direction) if after < x < before]
    if not times:
        raise MeasureError(f"{waves.source}: {name} has no {direction} crossing of {level:.4g} "
                           f"between {after * 1e9:.3f} ns and {before * 1e9:.3f} ns")
    return times[0] if which == "first" else times[-1]


def delay(waves, trig, trig_level, trig_dir, targ, targ_level, targ_dir, after=0.0, before=math.inf, which="last"):
    """From the first crossing of trig after `after` to the first (or last, settled) crossing of
    targ after it and before `before`. A target edge that comes only before its trigger is an error."""
    _check_which(which)
    t0 = cross(waves, trig, trig_level, trig_dir, after, before, "first")
    targets = [x for x in crossings(waves.time, waves[targ], targ_level, targ_dir) if after < x < before]
    late = [x for x in targets if x >= t0]
    if not late:
        if targets:
            raise MeasureError(f"{waves.source}: {targ} {targ_dir} edge at {targets[0] * 1e9:.3f} ns comes before "
                               f"its trigger {trig} at {t0 * 1e9:.3f} ns (swapped edges?)")
        raise MeasureError(f"{waves.source}: {targ} has no {targ_dir} crossing of {targ_level:.4g} after "
                           f"{trig} at {t0 * 1e9:.3f} ns")
    return (late[0] if which == "first" else late[-1]) - t0


def _check_which(which):
    if which not in ("first", "last"):
        raise MeasureError(f"which must be 'first' or 'last', not {which!r}")


def value_at(waves, name, at):
    """The vector's value at a time, linearly interpolated; MeasureError outside the record."""
    if not waves.time[0] <= at <= waves.time[-1]:
        raise MeasureError(f"{waves.source}: {at * 1e9:.3f} ns lies outside the record "
                           f"({waves.time[0] * 1e9:.3f} to {waves.time[-1] * 1e9:.3f} ns)")
    return float(np.interp(at, waves.time, waves[name]))


def bit_at(waves, name, at, vdd, band=0.25):
    """The logic level of a node at a strobe: 1 above (1-band) vdd, 0 below band vdd, else None
    (an undecided level, counted as wrong by the caller)."""
    v = value_at(waves, name, at)
    if v >= (1 - band) * vdd:
        return 1
    if v <= band * vdd:
        return 0
    return None


def integral(waves, name, start, stop):
    """The trapezoidal integral of a vector from start to stop (both inside the record)."""
    if not start < stop:
        raise MeasureError(f"{waves.source}: integral of {name} from {start} to {stop} is empty or reversed")
    value_at(waves, name, start), value_at(waves, name, stop)  # both inside the record
    t, v = waves.time, waves[name]
    inside = (t > start) & (t < stop)
    ts = np.concatenate(([start], t[inside], [stop]))
    vs = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    return float(np.trapezoid(vs, ts))


def minimum(waves, name, start, stop):
    """(time, value) of a vector's lowest point within [start, stop], both inside the record;
    the window's ends count, linearly interpolated."""
    if not start < stop:
        raise MeasureError(f"{waves.source}: window for the minimum of {name} from {start} to {stop} is empty or reversed")
    ends = [(start, value_at(waves, name, start)), (stop, value_at(waves, name, stop))]
    t, v = waves.time, waves[name]
    inside = (t > start) & (t < stop)
    points = ends + list(zip(t[inside], v[inside]))
    at, low = min(points, key=lambda point: point[1])
    return float(at), float(low)


def maximum(waves, name, start, stop):
    """(time, value) of a vector's highest point within [start, stop], as minimum."""
    at, low = minimum(Waves(waves.time, {name: -waves[name]}, waves.source), name, start, stop)
    return at, -low


def average(waves, name, start, stop):
    return integral(waves, name, start, stop) / (stop - start)


def figure(name, value, digits=6):
    """Print one figure as signoff reads it: 'name = number'."""
    if value is None or not math.isfinite(value):
        raise MeasureError(f"figure {name} has no finite value")
    print(f"{name} = {value:.{digits}g}")


def post(name, measure):
    """Run a block bench's post script: measure(folder, vdd) from signoff's environment. A
    MeasureError, a missing variable or an unreadable number ends it with exit 1, no figure."""
    try:
        measure(os.environ.get("SIGNOFF_DIR", "."), float(os.environ["SIGNOFF_VDD"]))
    except (MeasureError, KeyError, ValueError) as err:
        print(f"{name}: {err}", file=sys.stderr)
        sys.exit(1)
