.. ----------------------------------------------------------------------------------------
.. design_review.rst    Review findings and the runs that close them
.. ----------------------------------------------------------------------------------------

victrip design review
=====================

1. Scope
--------

This table keeps every fault that a review of victrip found, with the failing case, its
severity, the fix in the design (or the reason for none) and the bench or test that shows it
closed. R1-R12 come from the review of the plan (victrip plan: design review), case 1 of the
second review of the plan, F1-F8 from the review of the first cut, which read its netlists
and the waveforms of a CI run of commit 6dbc885, F9-F16 from the review of the built
specification on commit d8a1e79, F20 from a review of commit 43e052a, F21 from one of commit
b07c56b and F22 from one of the whole macro at ff on commit 23e01de. F10, F14, F15 and F16
are measured on the second amplifier and stay open for the issue that follows it. Section 3
holds the review of the second amplifier's plan (A1-A9). A figure names the run that made
it. A finding whose figure is not met yet also stands in signoff/pending with its best
figure.

Every figure in rows R1-F8 is from the CI run (.ci/run) on a clean clone of commit 544c249,
2026-12-25, on the drawn column's extraction in every bench that holds it, unless the row
names another run; rows F9-F13 and section 3 name their runs.

2. Findings
-----------

The severity is high where a specification row fails or a read returns a wrong bit, medium
where a row is measured too kindly or a case is never run, low where a figure is off by
less than its margin.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Shown by
   * - R1
     - Stale wordline at the rising edge: in MATS+ down(r1,w0) the row just written 0 pulsed for about 0.5 ns on the old address and pulled every RBL past the margin
     - high
     - A, WE, CE and D are latched while CLK is low (ctrl's low-phase latches), so the decode settles during the precharge; ENR and ENW rise only from CLK
     - ``mats`` (MATS+ down element; an address hop between complementary addresses with alternating data, project row hop): bits_wrong 0 and hop_bits_wrong 0 at all five corners
   * - R2
     - Sense amplifier armed before the cell is connected: PRE fell at CLK rise and RWL came 0.8-1.3 ns later
     - high
     - PRE falls through three gates from CLK, RWL rises through the decoder's five; the feedback acts on the amplifier's node X only and is off during PRE
     - ``read_access`` pre_to_rwl_ps (project row, at most 150 ps at ss 0 and 70 C): 125.1 ps at ss 0 C, 133.9 ps at ss 70 C (151.4 ps before ENR's pull-up was widened, doc/failures.md, 35)
   * - R3
     - Output latch opened and closed by racing edges: a precharged 1 passed after a read of 0, or PRE rose while the latch closed
     - high
     - the latch enable is CLK and the latched read flag, delayed until the amplifier has resolved (F3); PRE rises only after the enable has fallen
     - ``read_access`` latch_to_pre_ps (project row at ff, at least 50 ps); ``mats`` reads, writes and reads word 5 back to back: latch_to_pre 383.5 ps at ff, 706.7 and 743.4 ps at ss 0 and 70 C; mats 0 bits wrong at all five corners
   * - R4
     - Calibration did not repeat a read's timing: the replica's PRE and RWL came straight from the logic's bridges
     - medium
     - the logic only enables; ctrl's own phase generator drives the replica (same gates as PRE) and a wl_driver; ``cal_margin`` drives its data column through ctrl and the decoder's path (F8)
     - ``cal_margin`` margin_mv at every corner (nominal): code 2 at every corner; margin tt 91.8, ss 72.1, ff 121.7, sf 58.6, fs 126.7 mV
   * - R5
     - Replica output sampled straight into the state machine: a trial within a few mV of the trip point leaves REP_OUT mid-rail at the edge
     - medium
     - one flop on REP_OUT, acted on a cycle later; the bridge's two thresholds are equal
     - ``logic`` bench (an edge race and an undecided REP_OUT among its checks); ``cal_margin`` cal_cycles: logic 0 failures of 87 checks; cal_cycles 8 at every corner and sample
   * - R6
     - Leaving standby gave no guaranteed precharge: with CLK stopped a read at the next edge could meet RBLs near 0 V
     - high
     - CE rises at least one precharge phase (5 ns) before the first edge after standby, as the datasheet states
     - ``standby`` wake_bits_wrong (project row at ss and ff; a new address, FFFF then 0000, from bit lines settled at their standby level, F4): wake_bits_wrong 0 at ss and at ff
   * - R7
     - Offset per code moves after calibration: calibrated high, then the supply sags and the landed code's margin can fall
     - medium
     - calibration at every RST_N release; the supply step allowed between calibrations is measured
     - ``drift`` (project row: calibrate at 1.1 vdd, step to 0.9 vdd, read a 0 and a 1): bits_wrong 0 at all five corners; margin_after_mv 51.9 to 115.4, code 2
   * - R8
     - Read energy of clock and ctrl left out of the budget
     - medium
     - input latches clocked only when CE is high, hand-drawn output latches on a gated enable; each block on its own supply branch
     - ``read_energy`` shares at tt: e_read 2.356 pJ: sense amplifiers 1.328, ctrl 0.913, decoder 0.064, CLK driver 0.052, array cells under 0.01; over the 2 pJ row on the drawn column, which stands in signoff/pending (doc/failures.md, 34)
   * - R9
     - Crowbar counted at the trip point, not at the calibrated code
     - medium
     - ``read_energy`` calibrates first and prints the code and the PRE current a column (over 16, F6)
     - ``read_energy`` code and i_pre_ua at tt: code 2, i_pre 10.50 uA a column, against the 5 uA budget (signoff/pending, pre_current)
   * - R10
     - Margin window counts the injection twice
     - high
     - the margin is taken once PRE is off (F1), so the injection is inside it; the replica's offset comes from a wider short transfer-gate half (XMN3B, 0.5 um against the data amplifier's 0.3 um)
     - ``cal_margin`` over 20 mismatch samples at every corner (margin_mismatch): 100 samples, 53.5-131.1 mV, every one in the window, code 2 and CAL_FAIL 0 in all: met
   * - R11
     - Standby leakage of ctrl taken from the wrong corner
     - high
     - each block's supply through its own 0 V source; a sleep header on the periphery; long-channel delay inverters in place of kit delay gates
     - ``standby`` at ff 1.32 V 70 C, window once the bit lines have settled (F4): 338.6 nA at ff 1.32 V 70 C: array 117.3, sense amplifiers 78.4, decoder and drivers 56.4, ctrl 86.5; the first cut had 593 nA
   * - R12
     - Precharge headroom with minimum-length devices: no code clamps above the trip point at ss and sf
     - high
     - long-channel precharge legs (L = 1.2 um) and inverter NMOS (L = 1 um)
     - ``trim`` m0_mv (project row trim_m0) and ``cal_margin`` code and CAL_FAIL at every corner: m0_mv -73.0 (ff) to -14.9 mV (ss); code 2, CAL_FAIL 0 at every corner and sample
   * - Case 1
     - No bench read a mixed word: a floating RBL holding 1 between two falling neighbours can be pulled past its trip point by RBL-to-RBL coupling, and swapped SAO wires pass 0000 and FFFF
     - medium
     - ``mats`` ends with an address hop writing and reading 0xAAAA and 0x5555; the drawn column puts a VSS track beside RBL on each side, and the array holds the extracted coupling
     - ``make rbl_coupling`` (two drawn columns side by side, extracted): 0.108 fF between the RBLs (31.6 fF of RBL wiring), run on commit dce9707; spice/array.sp holds 0.12 fF; ``mats`` hop_bits_wrong: 0 at all five corners
   * - F1
     - Margin taken while PRE was still falling: at tt RWL crossed half VDD with PRE at 0.88 V, before the transfer gate's injection reached RBL (printed 72-131 mV, true 22-46 mV; 51 of 105 mismatch runs under 30 mV)
     - high
     - margin = lowest V(RBL) of a data column reading a stored 1 from PRE's fall through 10 % of VDD until the output latch closes, minus V_trip; the injection printed beside it
     - ``cal_margin`` margin_mv and injection_mv at every corner and sample; pytest test_cal_margin (a waveform where the wordline's moment reads 80 mV higher than the level once PRE is off): margin as in R4, injection 32.7 (ss) to 70.9 mV (ff) beside it; every one of the 105 runs within 30-150 mV
   * - F2
     - Trim levels taken off the macro's conditions: 25 fF plus 16 drains on RBL and an 80 ps PRE edge; the injection (70-110 mV) larger than two steps
     - high
     - ``trim``, ``sa_startup`` and ``sa_loop`` load RBL with the drawn column's extraction and drive PRE through ctrl's driver at the macro's PRE width; every step of the level after PRE is off held to 25-60 mV at tt (project rows trim_step_min, trim_step_max)
     - ``trim`` at every corner: steps at tt 79.1, 40.0, 26.1, 18.9, 14.5, 11.7, 9.7 mV, span 200.1 mV; the injection 25.2 mV at code 0 to 83.7 at code 7. The step rows and the span are missed and stand in signoff/pending
   * - F3
     - Output latch passed the precharged 1: a false 1 on every Q for about 1.4 ns on a read of 0 after a read of 0, and about 0.23 pJ a read; CLK driven from an ideal source
     - high
     - the output latch opens once the amplifier has resolved (four long-channel delay inverters); CLK and the inputs through kit buffers on a bench supply, the CLK driver a share of ``read_energy``
     - ``read_energy`` q_false_mv (project row, at most 120 mV, every corner) and e_clk_pj: q_false 0.70-1.11 mV at the five corners over every read of 0 after a read of 0 in mats; e_clk 0.052 pJ at tt
   * - F4
     - Standby and wake measured before the bit lines settle; the wake read took FFFF from the same latched word on high bit lines
     - medium
     - ``standby`` averages once the bit lines and the write drivers' lines have settled; the wake reads use a new address and read FFFF, then 0000
     - ``standby`` i_standby_na and wake_bits_wrong: the window starts 15.4 us after CLK stops at ff (4.6 us long, RBL drift 19 mV/us), 338.6 nA; wake_bits_wrong 0 at ss and ff
   * - F5
     - PRE shorter than the benches assumed (4.46-4.64 ns at ss, not 5); 567 ps of latch_to_pre at ss lost to the precharge
     - medium
     - ``sa_startup`` and ``trim`` at the macro's PRE width through ctrl's driver; ``mats`` gains an idle cycle then reads of 0 and of 1 (project row after_idle)
     - ``sa_startup`` residual_mv and pre_width_ns; ``mats`` idle_bits_wrong: PRE 4.06-4.49 ns wide; residual 16.2 (ff) to 49.3 mV (fs), missed (signoff/pending, precharge_startup); idle_bits_wrong 0 at all five corners
   * - F6
     - PRE current a column understated: the amplifiers' branch divided by 17 while the replica's amplifier is gated after calibration
     - low
     - divide by 16
     - ``read_energy`` i_pre_ua at tt: 10.50 uA a column at tt
   * - F7
     - The replica's RBL would not track the drawn column: the injection's step is its charge over C_RBL
     - medium
     - the replica's RBL carries the drawn column's 31.6 fF of extracted wiring; every bench that holds the column simulates its extraction
     - ``cal_margin`` on the extracted column at every corner and sample (R4, R10): as R4 and R10; the planted fault that drops the replica's wire load is caught by the margin row in the run's fault check (code 3 at tt, ss, ff and fs, code 4 at sf; margin 156.6 mV at ff and 152.1 at fs; doc/failures.md, 37)
   * - F8
     - ``cal_margin``'s wordline led PRE by about 20 ps, while in the macro it follows PRE by 52-57 ps
     - low
     - the data column's RWL is driven through the decoder's path
     - ``cal_margin`` pre_to_rwl_ps at every corner: 83.2 (ff) to 126.3 ps (fs), RWL after PRE at every corner
   * - F9
     - The calibration decided nothing: code 2 in 105 of 105 ``cal_margin`` runs and 5 of 5 ``mats`` runs, since code 0 sat 15-73 mV under the trip point and code 1 26-63 mV above it at every corner; the margin's spread over the corners (58.6 at sf to 126.7 mV at fs) was the process's
     - high
     - the replica's offset device widened to 2.8 um (F21): its first pass falls between codes 1 and 2 at ss and sf and between 0 and 1 at tt, ff and fs. The trim's steps stay unequal (signoff/pending: trim_step_min, trim_step_max)
     - ``cal_margin`` code at every corner and sample: code 3 in all 42 runs at ss and sf, code 2 in all 63 at tt, ff and fs (CI run, commit 8dabb02): closed
   * - F10
     - The read lands late in the high phase: at ss 70 C the output latch opens 3.78 ns after CLK's rise and closes at its fall; the hop and after-idle program read 72 of 144 bits wrong with CLK high 3.5 ns
     - low
     - open: the shortest high phase is characterised on the second amplifier in the issue that follows it (a project row at a 45 % duty clock, the datasheet's shortest high and low phases)
     - open
   * - F11
     - The injection was larger than a step: ``trim`` at tt 25 mV at code 0 to 84 at code 7 (41 to 126 at ff), the channel charge of the PRE-gated switches on RBL, against steps of 79 ... 10 mV
     - medium
     - no PRE-gated switch on RBL: the legs' drains sit on a node switched by a PREB-gated header; the transfer gate keeps only a 0.3/0.13 NMOS half on PRE; the sink's RBL-side halves on PRE add their charge
     - ``trim`` inject{k}_mv at every corner, plotted beside the levels in the datasheet: largest injection 18.0 mV at tt, 16.5 ss, 14.8 sf, 17.6 fs (the CI run on a clean clone of commit 6a78db5; ff did not run there, its trip ramp ran out, see doc/failures.md), against 84 at tt before
   * - F12
     - ``make typ`` failed on a fresh clone ("schematic of column: there is no file build/layout/column.spice"); typ, cal, signoff and crossings did not build the drawn column; after ``make column`` typ ran 18 minutes of one core silently and printed the figures, not the words read
     - high
     - typ, cal, signoff and crossings depend on the drawn column as test and model do; typ says how long it runs, then prints every word read with its expected word from the run's post script; the README gives its time
     - ``make typ`` on a fresh clone of commit 6a78db5, HOME an empty folder: the column built, MATS+ at tt 0 bits wrong of 656 read, code 2, and the 41 words read printed with their expected words, in 17.7 minutes (16.8 of user time)
   * - F13
     - CI over its size: 211.7 core-minutes of user time on a clean clone of commit d8a1e79, against 200
     - medium
     - fewer devices in each amplifier (23 against 27: mats at ff 15.5 against 17.8 user minutes); latch_to_pre taken from mats at ff, so read_access runs at ss only (doc/ci_time.md, The second amplifier)
     - ``.ci/run`` prints the user time: 155.7 core-minutes on a clean clone of commit cf14a0e with nothing else on the machine (read_access still ran at ff there), 180.0 on commit 6a78db5 beside the model's two runs and a ``make typ``
   * - F14
     - The model's margin and the row's disagreed: margin_model 32.2 mV at sf (32 % of its draws under 30 mV) where ``cal_margin`` gave 58.6 (0 of 20 samples under)
     - medium
     - the benches' trip point is the static switching threshold (F21); open: the model's calibration lands one code above the transistors' (signoff/pending, margin_model)
     - open (signoff/pending, margin_model)
   * - F15
     - The model's access agreed by construction: model/bench.py takes t_wl, t_le and t_out from the run whose CLK to Q it compares against
     - medium
     - open: the periphery's delays from block runs of their own, compared with a transistor run of the whole read path, in the issue that follows
     - open
   * - F16
     - Set-up and hold never measured: inputs held 0.5 ns after the edge give 16 of 144 bits wrong at ss 0 C, set up 2.0 ns before it give 16 wrong at ss 70 C
     - high
     - open: set-up and hold of A, CE, WE and D characterised on the second amplifier and held as project rows, in the issue that follows
     - open
   * - F20
     - Replica precharge pulsed at CLK's fall in evaluation cycles (PRER 555 mV at ff); ff samples then calibrated to code 3 (189.7 mV)
     - high
     - replica NAND fed from a high-phase latch of PRE_R
     - ``replica_phase`` prer_eval_max_mv 0.21-0.41 mV (CI run, commit bbbed2d)
   * - F21
     - Margin at ss 22.1 mV against the inverter's static trip point; calibration landed on code 2 at every corner
     - high
     - replica offset device widened from 0.8 to 2.8 um
     - ``cal_margin``: code 3 at ss and sf, 2 elsewhere; 52.9-133.2 mV over 100 samples (CI run, commit 8dabb02)
   * - F22
     - Macro margin at ff 149.4-150.5 mV against 150: PREB's rise lifts PRE through 3.58 fF a column; cal_margin's grounded lumps hid it
     - high
     - benches load PRE, PREB and SAEN with the other columns' amplifiers and wiring; PRE's pull-down 2.2 um, prel's PMOS 0.15 um
     - ``cal_margin`` ff: 118.9 mV nominal, 112.0-123.9 over 20 samples; 46.4-123.9 mV over 100 (CI runs of commits 0f6c155 and 099c658)

3. Review of the second amplifier
---------------------------------

One round on the second amplifier's plan (the schematic's device table with a reason for
each size, the datasheet's amplifier section and ctrl's delayed PREB fall), by a reviewer who
had no part in its design and read only the specification and that plan. The reviewer ran
twelve short benches of the amplifier alone (sixteen schematic cells and 31.6 fF of RBL
wiring, PRE and PREB through kit buffers, 4.1 and 4.6 ns precharges) and worked the rest by
hand; no mismatch samples, no extracted column, no sf or fs transients, no read energy.
The figures under "Shown by" are from the runs named there.

.. list-table::
   :header-rows: 1
   :widths: 5 30 7 30 28

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Shown by
   * - A1
     - Calibrated margin over 150 mV at ff 1.32 V 70 C: the replica fails at code 0 and passes at code 1, so calibration lands on code 2, 148-150 mV above the trip point at PRE's fall (first steps 104-116 and 60 mV)
     - high
     - code 0 lowered by the sink and the delayed header (m0 -59 to -163 mV over the corners) and the replica's offset from an added device, so ff lands on code 2 at about 116 mV
     - ``cal_margin`` at ff: 136.9 mV nominal, 126.8-143.7 over 20 samples (the CI run on a clean clone of commit 6a78db5)
   * - A2
     - The sink's window too short at ss 1.08 V 0 C: from a line floated to 1.05 V RBL reached only 177-224 mV before PREB fell; residual 38.6 mV at code 1
     - high
     - window 0.80 ns at ss (two 0.15/0.45 um inverters), the RBL pair 2 and 2.5 um (in halves), and a pair on D
     - ``sa_startup`` residual at every corner: tt 0.45, ss 1.21, ff 0.18, sf 0.94, fs 1.03 mV (the CI run on a clean clone of commit 6a78db5)
   * - A3
     - Trim rows at tt: span 247 mV, steps 99 ... 13 mV; the sink makes code 0's level unsettled and the first step larger
     - high
     - none within this topology: a follower's current falls 4.3-4.7 times from 0.38 to 0.66 V at tt, where equal steps need 1.55 (doc/failures.md, 47-50); the span row is met at tt by a lower code 0, the step rows stay pending
     - ``trim`` at tt: span 283.7 mV (met), steps 110.5 ... 14.5 mV (missed, signoff/pending) (the CI run on a clean clone of commit 6a78db5)
   * - A4
     - PRE current at the calibrated code 5.3-5.6 uA over the last ns of PRE at tt, 9.4-9.5 uA over the whole precharge with the recharge after the sink
     - medium
     - none in the amplifier: in the read energy's all-zero reads every RBL starts the precharge at 0 V anyway, so the sink costs nothing there; the read-energy row takes the whole cycle
     - ``read_energy`` i_pre_ua 14.1 uA a column over the whole precharge; ``trim`` i_pre_ua_code2 5.7 uA over its last ns (the CI run on a clean clone of commit 6a78db5); pending (pre_current)
   * - A5
     - Resolve at ss 1.02-1.61 ns at codes 2-7, against the 0.7 ns budget: X rises through MP1 alone
     - medium
     - not fixed: a lower output threshold raises the risk of SAO falling during the precharge; the latch enable now follows the resolve time instead
     - ``column_read`` resolve 1.22 ns at ss (stretch row, 2.09 before); ``read_access`` at ss 70 C: the latch enable opens 0.86 ns after SAO falls, access 3.66 ns (the CI run on a clean clone of commit 6a78db5)
   * - A6
     - The replica offset not alike at every corner: a 1.2 um offset PMOS inverts at tt and ff (-27 to -32 mV) and not at ss (-14 mV)
     - medium
     - 0.8 um: -14.4 to -17.1 mV over the five corners at code 3 (branch amp-t, runs amp-t-v12-trim-*); no MIM capacitor, whose plates would need the macro's top metals over the replica; widened to 2.8 um since (F21), where the device's width is set by the codes the replica passes at each corner, not by an equal offset
     - runs amp-t-v12-trim-* (branch amp-t)
   * - A7
     - The plan said nothing but the transfer gate injects at PRE's fall; the sink's RBL-side device, on PRE, injects 4.7-14 mV
     - low
     - the datasheet's amplifier section counts it; the replica has the same device, so calibration removes it
     - ``trim`` inject{k}_mv at every corner: as F11
   * - A8
     - D pumped above VDD in the sink window when RBL starts high (1.62 V at ss to 1.87 V at ff at code 7)
     - low
     - D's own sink pair takes D to VSS in the same window
     - ``sa_startup`` residual as A2 (the CI run on a clean clone of commit 6a78db5)
   * - A9
     - The sink gates add about 42 fF each to PRE and PREB
     - medium
     - counted: cal_margin, drift, trim, sa_loop and sa_startup load PRE, PREB and SAEN with the other columns' amplifiers and their extracted wiring (F22); the macro carries its own
     - ``read_energy`` at tt: 2.51 pJ, ctrl 0.98 pJ (the CI run on a clean clone of commit 099c658); pending (read_energy)
