# ------------------------------------------------------------------------------------------
# patterns.py    Access programs and stimulus of the top-level benches
# ------------------------------------------------------------------------------------------
"""The access programs of victrip's top-level benches, and the stimulus they become.

One module holds both sides of each bench: the sequence of accesses that the deck's sources
drive (written as a SPICE include into build/stim/ by `make stim`) and the reads that the
post script expects back. The clock is 100 MHz, 50 % duty, starting low: rising edge k is at
EDGE0 + k * PERIOD. RST_N rises between edges 0 and 1, so edge 1 is the first edge the
calibration logic sees; a calibration of C cycles raises READY after edge C. The benches at
the nominal corners start two cycles after the slowest calibration seen there (FIRST_ACCESS);
those whose calibration can land anywhere (mismatch samples, a supply step) wait out the
worst case of 20 cycles (FIRST_ACCESS_ANY), except cal_margin, whose 105 runs a sign-off
start after a calibration up to code 4 (FIRST_ACCESS_MARGIN; codes 2 and 3 seen over the
samples).
ctrl drops an access before READY, so a calibration slower than assumed shows as bits wrong
or, in cal_margin, as an error, never as a pass. Inputs for the access at edge k change HOLD
after edge k - 1 and stay until HOLD after edge k.

    python3 meas/patterns.py BENCH > build/stim/BENCH.sp
"""

import sys

PERIOD = 10e-9
EDGE0 = 5e-9
HOLD = 1e-9            # input hold after the edge, then the next access's values
RAMP = 100e-12         # input and clock edges
RESET_RELEASE = 12e-9  # between edge 0 (5 ns) and edge 1 (15 ns)
CAL_CYCLES_MAX = 20                       # worst case (architecture, Interface and cycle)
# Runs on the drawn column calibrate to code 2 (READY after edge 8) at tt, ff and fs and to
# code 3 (after edge 10) at ss and sf; accesses from edge 11 stopped standby at ss on a
# collapsed timestep at 160 ns (CI run of commit b10ec7c).
CAL_CYCLES_SEEN = 10                      # slowest seen: code 3
FIRST_ACCESS = CAL_CYCLES_SEEN + 3        # READY after edge 10, two spare cycles
FIRST_ACCESS_ANY = CAL_CYCLES_MAX + 1
FIRST_ACCESS_MARGIN = 4 + 2 * 4 + 1       # READY after edge 4 + 2 code, up to code 4
# cal_margin and drift: the trip-point servo starts where the output latch closes, sweeps RBL
# to the static trip point and rests there; the runs stop TRIP_TIME after the read's edge
TRIP_START = PERIOD / 2
TRIP_SERVO_TIME = 345e-9
TRIP_TIME = TRIP_START + TRIP_SERVO_TIME
# cal_margin's run ends at 485 ns. Ended at 490.0 ns, 1225 steps of its 400 ps cap, ngspice
# stopped every run at that end time on a last step of 5e-22 s (trouble with node
# vbench#branch, a DC source), with the record complete; the same deck ended at 489.9 ns and
# 485 ns runs through (runs endt): a rounding of the simulator's last step, not the circuit.
STANDBY_EDGES = 2000   # standby: 20 us stopped; at ff 70 C the read bit lines leak down at 90 mV/us for about 5 us
WORDS, BITS = 16, 16


def edge(k):
    return EDGE0 + k * PERIOD


class Op:
    """One access: 'r' reads addr, 'w' writes data to addr, 'idle' leaves CE low."""

    def __init__(self, kind, addr=0, data=0, part="", expect=None):
        self.kind, self.addr, self.data, self.part = kind, addr, data, part
        self.expect = expect  # the word a read must return

    def __repr__(self):
        return f"{self.kind}({self.addr:x},{self.data:04x})"


def w(addr, data, part=""):
    return Op("w", addr, data, part)


def r(addr, expect, part=""):
    return Op("r", addr, 0, part, expect)


def mats_plus():
    """MATS+: {any(w0); up(r0, w1); down(r1, w0)} over all 16 words: 32 reads, 512 bits."""
    ops = [w(a, 0x0000, "mats") for a in range(WORDS)]
    for a in range(WORDS):
        ops += [r(a, 0x0000, "mats"), w(a, 0xFFFF, "mats")]
    for a in reversed(range(WORDS)):
        ops += [r(a, 0xFFFF, "mats"), w(a, 0x0000, "mats")]
    return ops


def address_hop():
    """Accesses between words whose addresses differ in every bit (design review, R1), with
    alternating data, so each 1 is read between falling neighbours and swapped adjacent bits
    show; a read, a write and a read of the same word back to back (R3)."""
    return [w(0x5, 0xAAAA, "hop"), w(0xA, 0x5555, "hop"), r(0x5, 0xAAAA, "hop"), r(0xA, 0x5555, "hop"),
            r(0x5, 0xAAAA, "hop"), w(0x5, 0x5555, "hop"), r(0x5, 0x5555, "hop"), r(0xA, 0x5555, "hop"),
            w(0x0, 0xFFFF, "hop"), r(0xF, 0x0000, "hop"), r(0x0, 0xFFFF, "hop")]


def after_idle():
    """A read of 0 and a read of 1, each after an idle cycle: SAEN has been off, so the
    precharge before each is the shortest the amplifier sees (design review, F5)."""
    return [Op("idle"), r(0xF, 0x0000, "idle"), Op("idle"), r(0x0, 0xFFFF, "idle")]


def initial_words():
    """Contents before the first write: a fixed mix, so the first writes must flip cells."""
    return [(0x9A5C * (a + 1) + 0x3C3) & 0xFFFF for a in range(WORDS)]


PROGRAMS = {
    # calibrate, then MATS+, the address hop and reads after idle cycles
    "mats": lambda: mats_plus() + address_hop() + after_idle(),
    # calibrate, then rising and falling Q on every bit, twice each
    "read_access": lambda: [w(0x5, 0xFFFF), w(0xA, 0x0000), r(0x5, 0xFFFF), r(0xA, 0x0000), r(0x5, 0xFFFF),
                            r(0xA, 0x0000)],
    # calibrate, then steady reads of an all-zero word: every bit line discharges each cycle
    "read_energy": lambda: [w(0x3, 0x0000)] + [r(0x3, 0x0000) for _ in range(4)],
}


BENCHES = (*PROGRAMS, "standby", "cal_margin", "drift")


class Program:
    """The ops of a bench placed on clock edges, with its clock's shape."""

    def __init__(self, ops, first=FIRST_ACCESS, stop_after=None, standby=None, hold_high=False):
        self.ops = list(ops)
        self.first = first
        self.standby = list(standby or [])  # [(after edge k, resume edge m)]: CE low, CLK stopped
        self.hold_high = hold_high  # CLK stays high after the last access's edge
        self.last_edge = first + len(self.ops) - 1
        self.stop = edge(self.last_edge) + (stop_after if stop_after is not None else PERIOD)

    def edge_of(self, index):
        return self.first + index

    def reads(self):
        """(edge index, op) of every read."""
        return [(self.edge_of(i), op) for i, op in enumerate(self.ops) if op.kind == "r"]


def program(bench):
    if bench == "standby":
        # calibrate, write FFFF to word 6, 0000 to word 9 and a mixed word to word 3, read word 3
        # (some bit lines low, some precharged), then CE low and CLK stopped low for
        # STANDBY_EDGES periods; CE rises 5 ns (one precharge phase) before the wake edge, which
        # reads word 6 (FFFF) at a new address (R6, F4). A second standby of the same length
        # ends in a read of word 9 (0000), so each word is read from settled bit lines.
        ops = [w(0x6, 0xFFFF, "standby"), w(0x9, 0x0000, "standby"), w(0x3, 0x5A3C, "standby"),
               r(0x3, 0x5A3C, "standby")]
        first_stop = FIRST_ACCESS + len(ops) - 1
        ops += [Op("idle")] * STANDBY_EDGES + [r(0x6, 0xFFFF, "wake")]
        ops += [Op("idle")] * STANDBY_EDGES + [r(0x9, 0x0000, "wake")]
        wake = first_stop + STANDBY_EDGES + 1
        return Program(ops, standby=[(first_stop, wake), (wake, wake + STANDBY_EDGES + 1)])
    if bench == "cal_margin":
        # calibrate, then one read of the data column's word 0 (a stored 1); CLK then stays high,
        # so PRE stays off and the wordline and SAEN stay on while the trip point is swept
        return Program([r(0x0, 0x0001, "margin")], first=FIRST_ACCESS_MARGIN, stop_after=TRIP_TIME,
                       hold_high=True)
    if bench == "drift":
        # calibrate at 1.1 vdd, the supply steps to 0.9 vdd (the deck), then a read of the data
        # column's word 1 (a stored 0) and of word 0 (a stored 1), held high for the trip servo
        return Program([r(0x1, 0x0000, "drift"), r(0x0, 0x0001, "drift")], first=FIRST_ACCESS_ANY,
                       stop_after=TRIP_TIME, hold_high=True)
    return Program(PROGRAMS[bench]())


def _pwl(points):
    """PWL text from (time, level) pairs where level is 0 or 1, with RAMP edges."""
    out, last = ["0", "0" if points[0][1] == 0 else "{vdd}"], points[0][1]
    for t, level in points[1:]:
        if level != last:
            out += [f"{t:.9e}", "0" if last == 0 else "{vdd}", f"{t + RAMP:.9e}", "0" if level == 0 else "{vdd}"]
            last = level
    out += ["1e-3", "0" if last == 0 else "{vdd}"]  # hold to the end
    pairs = [" ".join(out[i:i + 2]) for i in range(0, len(out), 2)]
    return "\n+ ".join(" ".join(pairs[i:i + 6]) for i in range(0, len(pairs), 6))


def clock_points(prog):
    """CLK as (time, level) changes: low first, rising at every edge up to the stop."""
    points, k = [(0.0, 0)], 0
    while edge(k) < prog.stop:
        if any(stop < k < wake for stop, wake in prog.standby):
            k += 1
            continue  # clock stopped low
        points.append((edge(k) - RAMP / 2, 1))
        if prog.hold_high and k == prog.last_edge:
            break
        points.append((edge(k) + PERIOD / 2 - RAMP / 2, 0))
        k += 1
    return points


def input_points(prog, value_of):
    """(time, level) of an input that holds value_of(op) for each access."""
    points = [(0.0, 0)]
    for i, op in enumerate(prog.ops):
        k = prog.edge_of(i)
        start = edge(k - 1) + HOLD
        if any(k == wake for _, wake in prog.standby):
            start = edge(k) - PERIOD / 2  # after standby: CE rises one precharge phase before the edge
        points.append((start, value_of(op)))
    points.append((edge(prog.last_edge) + HOLD, 0))
    return points


def stimulus(bench):
    prog = program(bench)
    lines = [f"* generated by meas/patterns.py for bench {bench}; do not edit (make stim)",
             f"* accesses at edges {prog.first}..{prog.last_edge}; stop {prog.stop * 1e9:.1f} ns",
             f"VCLK CLK 0 PWL({_pwl(clock_points(prog))})",
             f"VRST RST_N 0 PWL(0 0 {RESET_RELEASE:.9e} 0 {RESET_RELEASE + RAMP:.9e} {{vdd}})"]
    lines.append(f"VCE CE 0 PWL({_pwl(input_points(prog, lambda op: int(op.kind in 'rw')))})")
    lines.append(f"VWE WE 0 PWL({_pwl(input_points(prog, lambda op: int(op.kind == 'w')))})")
    for b in range(4):
        lines.append(f"VA{b} A{b} 0 PWL({_pwl(input_points(prog, lambda op, b=b: op.addr >> b & 1))})")
    for b in range(BITS):
        lines.append(f"VD{b} D{b} 0 PWL({_pwl(input_points(prog, lambda op, b=b: op.data >> b & 1 if op.kind == 'w' else 0))})")
    if bench in ("cal_margin", "drift"):
        # the data column: the selected cell holds 1, the other fifteen 0 (QB = 1, the worst leakage)
        for a in range(WORDS):
            lines.append(f".ic v(xcol.xc{a}_q)={'{vdd}' if a == 0 else 0} v(xcol.xc{a}_qb)={0 if a == 0 else '{vdd}'}")
    # every cell starts in a defined state (kit notes: the operating point leaves cells metastable);
    # the column is simulated as extracted, where cell k's nodes are xck_q and xck_qb
    for a, word in enumerate(initial_words() if bench not in ("cal_margin", "drift") else []):
        for b in range(BITS):
            bit = word >> b & 1
            lines.append(f".ic v(xtop.xarr.xcol{b}.xc{a}_q)={'{vdd}' if bit else 0} "
                         f"v(xtop.xarr.xcol{b}.xc{a}_qb)={0 if bit else '{vdd}'}")
    lines.append(f".param tstop={prog.stop:.9e}")
    if bench in ("cal_margin", "drift"):
        lines.append(f".param ttrip={edge(prog.last_edge) + TRIP_START:.9e}")
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    if len(sys.argv) != 2 or sys.argv[1] not in BENCHES:
        sys.exit(f"usage: patterns.py {{{'|'.join(BENCHES)}}}")
    sys.stdout.write(stimulus(sys.argv[1]))
