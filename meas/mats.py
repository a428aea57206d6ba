# ------------------------------------------------------------------------------------------
# mats.py    Post script of mats: MATS+ bits read
# ------------------------------------------------------------------------------------------
"""Post script of bench mats: the calibration's outcome and every bit read, against MATS+.

Prints cal_cycles, code, cal_fail; bits_wrong (of the 512 MATS+ bits; a bit not read back,
undecided or missing, counts as wrong), bits_read, hop_bits_wrong (the address hop),
idle_bits_wrong (a read of 0 and of 1, each after an idle cycle), q_false_mv (the highest
level of a Q that holds 0 through a read of 0 after a read of 0, from that read's edge over
one period: the output latch must open only once the amplifier has resolved), latch_to_pre_ps
(the smallest gap from the output latch enable's fall to PRE's rise over every read followed by
a read), and every word read, with its expected word, as a comment line.
"""

import patterns
import topmeas
import waves as wv


def body():
    vdd = topmeas.supply()
    w = wv.read(topmeas.run_dir() / "mats.txt")
    cycles, code, fail = topmeas.calibration(w, vdd)
    prog = patterns.program("mats")
    wrong = {"mats": 0, "hop": 0, "idle": 0}
    total = {"mats": 0, "hop": 0, "idle": 0}
    decided = 0
    for op, bits in topmeas.read_bits(w, prog, vdd):
        bad = topmeas.wrong_bits(op, bits)
        wrong[op.part] += bad
        total[op.part] += len(bits)
        decided += sum(bit is not None for bit in bits)
        print(f"# {op.part} read of word {op.addr:x}: {topmeas.word_text(bits)} expected {op.expect:016b}"
              + f"  {bad} wrong" * bool(bad))
    false_one = None
    reads = prog.reads()
    for (_, before), (k, op) in zip(reads, reads[1:]):
        start = patterns.edge(k)
        during = (w.time >= start) & (w.time <= start + patterns.PERIOD)
        for b in range(patterns.BITS):
            if not (before.expect >> b & 1 or op.expect >> b & 1):
                level = float(w[f"q{b}"][during].max())
                false_one = level if false_one is None else max(false_one, level)
    if false_one is None:
        raise wv.MeasureError("the program has no read of 0 after a read of 0")
    if total["mats"] != 512:
        raise wv.MeasureError(f"the MATS+ program holds {total['mats']} read bits, not 512")
    wv.figure("cal_cycles", cycles)
    wv.figure("code", code)
    wv.figure("cal_fail", fail)
    wv.figure("bits_read", decided)
    wv.figure("hop_bits_wrong", wrong["hop"])
    wv.figure("idle_bits_wrong", wrong["idle"])
    wv.figure("q_false_mv", false_one * 1e3)
    wv.figure("latch_to_pre_ps", min(topmeas.latch_to_pre(w, vdd, reads)) * 1e12)
    wv.figure("bits_wrong", wrong["mats"])


topmeas.main(body)
