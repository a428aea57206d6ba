# ------------------------------------------------------------------------------------------
# draw_sense_amp.py    Types out sense_amp.sch from its device table
# ------------------------------------------------------------------------------------------
"""Writes xschem/sense_amp.sch (stdout) from the device table below: one kit MOS symbol a
device on a regular grid, every terminal a net label, each size's reason as a text beside it.
The schematic is the source that the build netlists; this script only types it out, and
tests/test_sense_amp_sch.py checks that the two agree."""

import sys

# ---- ports, in the order of sense_amp.sym
PORTS = [("RBL", "iopin"), ("SAO", "opin"), ("PRE", "ipin"), ("PREB", "ipin"), ("SAEN", "ipin"),
         ("TRIM0", "ipin"), ("TRIM1", "ipin"), ("TRIM2", "ipin"), ("VDD", "iopin"), ("VSS", "iopin")]

TITLE = ("sense_amp: trip-point sensing amplifier for one read bit line (RBL); SAO = 1 when RBL "
         "stays above the trip point after PRE falls. PRE closes the transfer gate (self-bias at "
         "the trip point); followers on the static code TRIM lift RBL from a header on PREB; "
         "sinks on PRE and PREB take RBL and D to 0 V while both are high at PRE's start. "
         "Typed out by draw_sense_amp.py from its device table.")

# ---- devices: name, type, W, L, drain, gate, source, bulk, reason
DEVICES = [
    ("MP1",   "p", "0.15u", "0.7u",  "X",   "RBL",   "VDD", "VDD",
     "inverter PMOS: narrow and long, the weak side of a low-skewed inverter: trip point near 0.38 V at tt"),
    ("MN1",   "n", "1u",    "0.5u",  "X",   "RBL",   "NS",  "VSS",
     "inverter NMOS: W/L 2, 0.5 um2 of gate on RBL (2 before), so C_RBL and X's kick on RBL are smaller"),
    ("MN2",   "n", "0.15u", "0.7u",  "NS",  "SAEN",  "VSS", "VSS",
     "SAEN foot: off in standby; about 20 kohm in triode, the degeneration that makes the clamp load nearly linear"),
    ("MN3B",  "n", "0.3u",  "0.13u", "X",   "PRE",   "RBL", "VSS",
     "transfer gate, NMOS half: short and narrow, little channel charge on RBL at PRE's fall"),
    ("MP3",   "p", "0.3u",  "0.13u", "X",   "PREB",  "RBL", "VDD",
     "balance device: its overlap charge at PREB's rise returns part of the NMOS half's"),
    ("MPH",   "p", "0.15u", "0.13u", "D",   "PREB",  "VDD", "VDD",
     "leg header on PREB: off through the sink window, on from its end to PRE's fall"),
    ("ML00",  "n", "0.15u", "2.5u",  "D",   "TRIM0", "RBL", "VSS",
     "trim leg 0, unit 1 of 1: follower on the static code, long for a low threshold and a high ceiling; 3.5u slowed the levels at ss"),
    ("ML10",  "n", "0.15u", "2.5u",  "D",   "TRIM1", "RBL", "VSS", "trim leg 1, unit 1 of 2: units apart, each its own mismatch"),
    ("ML11",  "n", "0.15u", "2.5u",  "D",   "TRIM1", "RBL", "VSS", "trim leg 1, unit 2 of 2"),
    ("ML20",  "n", "0.15u", "2.5u",  "D",   "TRIM2", "RBL", "VSS", "trim leg 2, unit 1 of 4"),
    ("ML21",  "n", "0.15u", "2.5u",  "D",   "TRIM2", "RBL", "VSS", "trim leg 2, unit 2 of 4"),
    ("ML22",  "n", "0.15u", "2.5u",  "D",   "TRIM2", "RBL", "VSS", "trim leg 2, unit 3 of 4"),
    ("ML23",  "n", "0.15u", "2.5u",  "D",   "TRIM2", "RBL", "VSS", "trim leg 2, unit 4 of 4"),
    ("MNS1A", "n", "1u",    "0.13u", "RBL", "PRE",   "NKA", "VSS",
     "start-up sink, RBL side: on while PRE and PREB overlap at PRE's start (ctrl delays PREB's fall); two halves of 1u, as 1.5u in all left 20 mV at ss"),
    ("MNS2A", "n", "1.25u", "0.13u", "NKA", "PREB",  "VSS", "VSS",
     "start-up sink, VSS side: takes RBL from VDD to the loop's path within the window at ss; halves so that each fits the column"),
    ("MNS1B", "n", "1u",    "0.13u", "RBL", "PRE",   "NKB", "VSS", "start-up sink, second half"),
    ("MNS2B", "n", "1.25u", "0.13u", "NKB", "PREB",  "VSS", "VSS", "start-up sink, second half"),
    ("MDS1",  "n", "1u",    "0.13u", "D",   "PRE",   "ND",  "VSS",
     "D's sink: without it a line floated to VDD leaves D at VDD, and the legs empty D into RBL after the window (12-30 mV at ss)"),
    ("MDS2",  "n", "1u",    "0.13u", "ND",  "PREB",  "VSS", "VSS", "D's sink, VSS side; 0.6u left 5.8 mV at ss, code 7"),
    ("MP4",   "p", "0.3u",  "0.13u", "X",   "SAO",   "F",   "VDD",
     "positive feedback: once SAO falls it latches X high; acts on X only, never on RBL"),
    ("MP5",   "p", "0.3u",  "0.13u", "F",   "PRE",   "VDD", "VDD", "feedback off during PRE"),
    ("MP6",   "p", "0.15u", "0.13u", "SAO", "X",     "VDD", "VDD",
     "output stage PMOS: weak, so the output threshold sits low and X need not swing to mid-rail"),
    ("MN6",   "n", "0.6u",  "0.13u", "SAO", "X",     "NS6", "VSS",
     "output stage NMOS: strong, so SAO falls as soon as X starts to rise (resolve at ss)"),
    ("MN7",   "n", "0.6u",  "0.13u", "NS6", "PREB",  "VSS", "VSS",
     "output stage foot on PREB: off during PRE, when X sits near the trip point; SAO held high by MP6"),
]

XS = [-200, 500, 1200, 1900]   # grid columns
Y0, DY = -600, 160             # first row, row pitch


def device(k, dev):
    name, kind, w, l, d, g, s, b, why = dev
    x, y = XS[k % len(XS)], Y0 + DY * (k // len(XS))
    sym = "sg13_lv_pmos" if kind == "p" else "sg13_lv_nmos"
    dy = 30 if kind == "p" else -30          # a PMOS's drain is drawn below, an NMOS's above
    return "\n".join([
        f"C {{sg13g2_pr/{sym}.sym}} {x} {y} 0 0 {{name={name}",
        f"l={l}", f"w={w}", "ng=1", "m=1", f"model={sym}", "spiceprefix=X", "}",
        f"C {{lab_pin.sym}} {x + 20} {y + dy} 2 0 {{name=l{k}D sig_type=std_logic lab={d}}}",
        f"N {x - 60} {y} {x - 20} {y} {{lab={g}}}",
        f"C {{lab_pin.sym}} {x - 60} {y} 0 0 {{name=l{k}G sig_type=std_logic lab={g}}}",
        f"C {{lab_pin.sym}} {x + 20} {y - dy} 2 0 {{name=l{k}S sig_type=std_logic lab={s}}}",
        f"N {x + 20} {y} {x + 60} {y} {{lab={b}}}",
        f"C {{lab_pin.sym}} {x + 60} {y} 2 0 {{name=l{k}B sig_type=std_logic lab={b}}}",
        f"T {{{why}}} {x + 80} {y + 40} 0 0 0.2 0.2 {{}}",
    ])


def schematic():
    lines = ["v {xschem version=3.4.8RC file_version=1.3}", "G {}", "K {}", "V {}", "S {}", "E {}",
             f"T {{{TITLE}}} -600 -700 0 0 0.4 0.4 {{}}"]
    for k, (net, pin) in enumerate(PORTS):
        lines.append(f"C {{{pin}.sym}} -600 {-600 + 40 * k} 0 0 {{name=p{k + 1} lab={net}}}")
    lines += [device(k, dev) for k, dev in enumerate(DEVICES)]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    sys.stdout.write(schematic())
