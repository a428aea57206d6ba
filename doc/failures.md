# Design failures

Each failure met while designing victrip: what was seen, why, and what was done. Newest
last within each block.

## Sense amplifier

1. **Steps shrink with the code (trim compression).** Symptom: with parallel NMOS
   follower legs the level after PRE falls rose 53, 32, 28, 19 ... mV per code at tt, span
   180 mV. Cause: a follower from VDD loses current as RBL rises (W=0.15/L=3u: 4.7 uA at
   0.2 V, 0.4 uA at 0.7 V at tt; at ss it is near cut-off by 0.6 V), and a diode-connected
   inverter in subthreshold is an exponential load, so the level moves with the logarithm of
   the leg current. Parallel follower legs cannot give equal steps. Fix (partial): a
   degenerated SAEN foot makes the load closer to linear, and the short transfer-gate
   half's injection at PRE's fall puts the low codes' large steps below the trip point, so
   calibration lands on codes with 25-75 mV steps. The span at tt (264 mV) still misses
   280 mV: signoff/pending.
2. **Feedback latched at the start of evaluation.** Symptom: SAO = 0 at every code. Cause:
   during PRE the inverter output X sits above the output stage's threshold at the upper
   codes, so SAO was already low when PRE fell and the positive-feedback PMOS held X high
   before the inverter could pull it down. A stronger feedback device made every read 0.
   Fix: weak feedback (L=0.5u) and a minimum-length output stage with its threshold near
   mid-rail, above the self-bias point.
3. **Resolve far too slow.** Symptom: a 10 uA cell pulled RBL to 0 V and SAO had not
   fallen 1.7 ns later. Cause: X was charged only by a 0.15/2u PMOS (about 1.4 uA) into
   X's load, which included a long-channel output stage (about 12 fF of gate). Fix:
   minimum-length output stage, PMOS 0.15/0.7u with the NMOS doubled to keep the trip point.
   Still 1.3-1.75 ns at the five corners against a 0.7 ns budget: signoff/pending.
4. **Precharge not settled in 5 ns.** Symptom: levels reached from 0 V and from VDD 20-80
   mV apart. Cause: a 40 kohm foot made the clamp loop's time constant about 2 ns. Fix:
   foot L=0.7u and wider trim units; 4-5 mV at tt and ff, still 12-21 mV at ss, sf and fs
   (signoff/pending).
5. **Output stage crowbar during PRE.** Symptom: supply current during PRE up to 10 uA a
   column at tt. Cause: X sits mid-rail during PRE, so the output stage conducted. Fix: its
   foot is gated by PREB, off during PRE; in standby X is at VDD so nothing flows either.
   PRE current is still 7.8 uA at the calibrated code at tt against 5 uA.
6. **Replica offset collapsed at the slow corners, then grew too large in the macro's
   timing.** Symptom: a weaker base follower gave o = -4 mV at ss but -52 mV at ff; a wider
   short transfer-gate half (1.2 um) gave -13 to -22 mV in the amplifier bench but, with
   ctrl's sharp replica PRER edge in cal_margin, the replica failed one code more and the
   data column landed 135 mV above its trip point at tt. Cause: the base is nearly off at
   ss; injection depends on the PRE edge. Fix: the offset comes from the short
   transfer-gate half, 0.5 um in the replica against 0.3 um in the data amplifier; cal_margin
   gives 73-133 mV over the five corners.
7. **Unequal steps from leg widths.** Symptom: code 3 to 4 stepped 19 mV, code 4 to 5 22
   mV. Cause: legs of 1, 2 and 4 units drawn as single devices of 0.15, 0.3 and 0.6 um do
   not scale with width on this kit (narrow-width effect). Fix: each leg is made of separate
   unit devices, which also gives each unit its own mismatch draw.

## Bit cell, decoder, drivers

8. **xschem exit code 10.** The symbols' pin directions did not match the schematics'
   pins. Fix: ipin/opin in the schematics, the same directions in the symbols.
9. **Slow leakage settling after a write of 1.** QB falling couples the read stack's
   middle node to about -0.18 V, which creeps back over hundreds of ns. Fix: the bitcell
   bench measures leakage after a 60 ns rest.
10. **Wordline too slow, and a false re-rise.** With 0.3 um NAND pull-ups the previous
   wordline fell in 0.53 ns at ss and was still high when the address changed. Fix: wider
   NAND PMOS (on at rest, no leakage cost).
11. **Leakage against speed in the decoder.** A 0.13 um wordline pull-up and 0.6-0.8 um
   stacks put the decoder at 61 nA at ff 70 C. Fix: L=0.25 um pull-up, 0.7 um stacks,
   narrower row-inverter PMOS. Cell leakage is still 0.81 nA at ff 1.32 V 70 C against a
   0.5 nA budget.
12. **Junction areas.** The kit's MOS subcircuit computes as/ad from W when as=0, and
   ignores an explicit ad unless as is given too: bit-line devices give all four.

## Calibration logic in ngspice

13. **Outputs 2.7 ns late.** d_cosim has its own 1 ns output delay on top of the bridges'
   1 ns defaults. Fix: d_cosim delay=100p, input bridges 50p, output bridges 80p edges.

## Benches

14. **cal_margin's data column saw a sharper PRE than in the macro.** ctrl's PRE driver
   (sized for 16 amplifiers) drove one, so the data column's injection differed from the
   macro's. Fix: the bench loads PRE and PREB with the other 15 amplifiers' gate capacitance.

## ctrl and the top level

15. **Every read returned the word before (Q stuck).** The output latch enable never rose:
   inside ctrl_phase the enable's NAND drove a net named `leb`, which is the port LEB for
   ngspice (node names are case-blind), so the NAND and the LEB inverter fought. Fix: the NAND
   output is `len`; no other internal net of spice/ shares a port's name (checked by script).
16. **The operating point of the whole macro failed at ss 0 C** (gmin and source stepping
   both failed; read_access gave no figure). Fix: the top-level decks start from their .ic
   (every bit cell defined) with `uic`; the other nodes settle in the first nanoseconds,
   long before calibration.

## Column layout

17. **The earlier try's sense amplifier failed Magic's rules and was never matched.** Its
   devices were painted by a generator of its own: 70 errors (diffusion overhang of the gate
   Act.c 33, Metal2 over Via1 29, poly space 8). Fix: the kit's own devices
   (magic::gencell), turned so that each gate runs along the column, with Metal1 inside a
   device, Metal2 across to the tracks and Metal3 down the column.
18. **The first draw with the kit's devices: 280 errors in Magic's rules.** Via stubs
   narrower than their pads left Metal1 notches (184); the second leg's poly stood 0.15 um
   from the base device's (Gat.b); the taps' contacts were 0.04 um from the diffusion edge
   and the N-well 0.15 um over the N-tap (Cnt.c, NW.e); lone via pads under the Metal2 area
   (M2.d); a Metal3 track end 0.2 um from the next (M3.b); a drain-to-source jog ran along the
   lower device's gate strip (M1.b). Four edits brought it to zero; the kit's KLayout deck
   and netgen then passed at the first `signoff run signoff/column.toml`.
19. **A dummy row's VSS line 0.19 um from the first row's VDDSA line** (M2.b). Cause: a turned
   0.5 um device is L + 0.68 um tall, not L + 0.74 um as a 0.15 um one, so the rows sat 0.06
   um higher than computed. Fix: the first row starts 0.05 um lower.
20. **RBL carries 39 fF of wiring, against the 6 fF wire load of spice/column.sp** (extracted,
   C only). 26 fF of it was to VSS: the array's two shield tracks 0.285 um from RBL over 49
   um, and the sense amplifier's VSS track beside RBL's Metal3 over 35 um. Fix (partial): the
   second array shield track 0.85 um from RBL (it ties only at the tie rows) and the
   amplifier's tracks spread, 32.9 fF. The rest is length: the sense amplifier is 43 um
   tall, one device a row below the trim grid (31.6 fF once the stages below the grid share
   their source and drain lines, a row shorter). The macro's benches still simulate the
   schematic column (signoff/pending, column_layout).
21. **PREB beside RBL kicked RBL up as PRE fell.** In the sense amplifier RBL's Metal3 track
   had PREB (2.3 fF) and TRIM1 (2.5 fF) on one side: the read-1 level at tt was 465 mV. A
   second VSS track on that side (eight tracks at minimum space) removed the kick but raised
   RBL to 39.9 fF and the resolve time at ss from 2.33 to 2.77 ns. Fix: VDDSA beside RBL
   instead, at the wider space: 33.0 fF (20.0 to VSS, 6.1 to VDDSA), read-1 level 435 mV at
   tt, resolve 2.22 ns at ss.
22. **Resolve time on the extracted column: 2.09 ns at ss** (column_read, a stored 0 read at
   code 2; 1.44 ns tt, 1.25 ns ff), against the 0.7 ns budget (stretch row column_resolve).
   Not a layout fault: X charges through the 0.15/0.7 um PMOS (failure 3) into a longer RBL.

## Periphery power and outputs

23. **The low-leakage output latch enable never opened at ss.** The redrawn ctrl delayed
   LE behind four skewed stages (PMOS 0.15/1 um and four-high NMOS stacks into 1x1 um MOS
   loads) to clear SAO's precharged 1 (review F3). A scratch transient of ctrl and the
   decoder at ss 1.08 V 0 C showed each stage taking 1.5-2.5 ns: `late` had not fallen when
   CLK fell, so LE stayed low and Q would never load. Second try: kit delay gates
   (dlygate4sd3), five at first (LE 2.71 ns after CLK in the same transient; 1.97 ns at tt
   in power-read_access2, SAO of a read of 0 down at 0.95 ns), then six once the extracted
   column (failure 22) put SAO's fall near 1.55 ns after CLK at ff. Six gates cost 0.26 pJ a
   read at tt (read energy 1.72 pJ, power-read_energy3) and about 38 nA at ff 70 C. Fix:
   four 0.15/1.2 um inverters and two minimum ones, the same delay (3.0 ns ss 0 C to 1.7 ns
   ff 0 C in a scratch screen against the six gates) for 31 fJ a read at tt and 33 nA less.
24. **The reset release was found at t = 0.** With the inputs behind kit buffers and `uic`,
   the buffers' outputs start high for about 10 ps; topmeas took that as RST_N's release
   and the post scripts of read_energy and standby stopped (power-read_energy1,
   power-standby1). Fix: the release is looked for after 1 ns.
25. **Standby bit lines not settled after 1.5 us (F4).** At ff 1.32 V 70 C the read bit
   lines left high fall at 85-90 mV/us, those left low rise to about 0.1 V, and the macro's
   current was still falling (312 nA at 1.6 us, the amplifiers' share 160 to 80 nA as the
   bit lines fall) (power-standby1). Fix: 20 us standbys, tmax 20 ns; the window opens once
   every read bit line drifts slower than 20 mV/us. The write drivers' supply behind their
   header and the write bit lines then float down for another 2 us, and the array's share
   rises 17 nA as they do (power-standby2): the window waits for them too, 10.6 us after CLK
   stops at ff 70 C.

## Sense amplifier on the column's own load (the review of the first cut)

Entries 26-29 were found on the schematic column (6 fF of RBL wiring) with ctrl's PRE
driver, in exploration decks and in the benches' runs named; 30-33 on the drawn column's
extraction (63 fF on RBL). The fixes of 28 and 29 were made on the schematic only: the drawn
column holds the sizes before them (replica offset from the wider short transfer-gate half,
base follower L=12u), and on its extraction that amplifier meets the margin rows, so they
wait for the column's next draw together with entry 33.

26. **Levels on the macro's load compress harder than the old bench showed.** Symptom: on
   the column's own RBL with ctrl's PRE driver (16 amplifiers, PRE 4.79 ns wide at tt, 70
   ps fall) the level once PRE is off rose 131.6, 60.2, 24.4, 15.1, 11.8, 9.5, 7.9 mV per
   code at tt (span 260.4 mV, build/signoff/amp-trim-tt) and 71.7 ... 5.6 mV at ss (span
   157.0, amp-base-trim-ss). Cause: (a) a follower leg's current goes as (V_c - V)^2 with
   V_c = VDD - V_T(body), about 0.84 V at tt: a unit gives 6.7 uA at RBL = 0.4 V, 2.0 at 0.6
   and 0.76 at 0.7 (DC sweep of sa_cut), while the load (inverter through the transfer gate
   and the SAEN foot) is nearly linear, about 25 kohm; with ideal 1.5 uA legs the same load
   clamps in equal 35-38 mV steps. Equal steps within 25-60 mV over 280 mV would need
   (V_c - V0)/(V_c - V7) <= 1.55, i.e. code 0 near 0.2 V at tt, under any trip point that
   resolves in time. (b) The level sits 120-200 mV under the clamp: about 8.5 fF of
   PRE-gated channel (eight leg switches 0.6 um^2, transfer gate 0.28 um^2, base switch)
   against about 25 fF; and after PRE is off X's swing couples back through MN1's
   gate-channel capacitance (2 um^2), down on codes above the trip point and up on codes
   below it, more the higher the code (injection 2.5 mV at code 1, 94 mV at code 7 at tt).
   Not fixed by sizing (27); the step rows stay open.
27. **Sizing attempts on the data amplifier (exploration deck, column load, kit PRE
   driver, 4.46 ns PRE).** (1) Legs L=4u: clamp steps 73 ... 13 mV at tt (ratio 5.5 against
   8.4), level steps 95 ... 9. (2) MN1 1u, MP1 L=1.4u, legs L=4u: level steps 119 ... 11,
   PRE current 5.2 uA at code 2 (from 7.8), but the start-up residual at code 1 rose to 7.4
   mV at tt (from 1.3). (3) Minimum leg switches: drop 125-165 mV (from 165-205), clamp
   steps 110 ... 7.5 (the short switch's threshold). (4) SAEN foot 0.25 or 0.35 um wide:
   residual at ss 3.3 or 2.2 mV (from 6.4 in that deck) but PRE current at code 2, tt, 9.2
   or 10.0 uA (from 7.8), against a read energy already at 1.97 of 2 pJ: not taken.
   (5) MN1 1u alone: residual at ss 10.6 mV (the inverter's current and gm fall with it).
   (6) MN1 2u/0.5u (half the gate area: less C_RBL and less of X's swing on RBL): steps at
   tt 133, 40, 28, 20, 15, 12, 10 mV (from 132, 31, 21, 15, 12, 9, 7.5), span 257 mV, residual
   at ss 4.8 mV in that deck, but PRE current at code 2, tt, 8.2 uA: not taken.
28. **Replica offset that vanished at the slow corners.** Symptom: with the replica's short
   transfer-gate half at 1.0 um (0.5 before) the margin rose to 46.8 mV at tt (code 3) but
   stayed 22.2 mV at sf (code 3; 17.9-25.2 over 20 samples), runs amp-o1-cal_margin-tt and
   -sf. Cause: the offset was the channel charge of a minimum-length NMOS, which is nearly
   gone at 1.08 V with the slow NMOS threshold, and the margin only moves with the landed
   code. Fix: the offset comes from the PMOS balance device, 1.6 um in the data amplifier
   and minimum in the replica: its charge at PREB's rise is mostly overlap charge, alike at
   every corner (+14-15 mV per 0.85 um at tt and ss in the exploration deck), and it lifts
   the data column's levels, so the margin moves without waiting for a code. cal_margin,
   nominal: tt 52.2 (code 2), ss 52.2 (3), ff 68.7 (2), sf 44.3 (3), fs 71.8 (2) mV, runs
   amp-o2-cal_margin-*. Cost: the data amplifier's code 0 rises more than code 7 (span at
   tt 225.4 mV, from 260.4) and the start-up residual at ss rises (see 29).

29. **Start-up residual from the base follower's channel charge.** Symptom: at ss the level
   reached from VDD was still 8.4 mV above the one reached from 0 V at the end of a 4.46 ns
   PRE (code 1, amp-d3-sa_startup-ss), falling at about 18 mV/ns, nearly linearly. Cause:
   the base follower MB (0.15/12u) holds 1.8 um^2 of channel at NB, charged near VDD - V_T
   while PRE is low and lifted to 1.35 V by PRE's rise; it drains into RBL through MBS for
   several ns and holds the line from VDD up (probe of NB, X and NS in the exploration
   deck). A wider SAEN foot only hid it at a PRE-current cost (27, attempt 4). Fix: MB
   L=6u (0.9 um^2); in the exploration deck the residual at ss fell from 6.7 to 2.3 mV,
   PRE current at code 2, tt, rose 0.2 uA and the span at tt fell 13 mV (code 0 rises).
   sa_startup (amp-e1-sa_startup-*): ss 3.26, sf 1.14, fs 1.99, tt 0.40, ff 0.44 mV. trim at
   tt (amp-e1-trim-tt): span 211.3 mV, steps 117.7, 29.8, 20.8, 15.0, 11.4, 9.1, 7.4, PRE
   current 7.93 uA at code 2. cal_margin, nominal (amp-e1-cal_margin-*): tt 54.1 (code 2), ss
   39.1 (2), ff 71.3 (2), sf 45.2 (3), fs 73.8 (2) mV.
   Also: sa_startup now holds its bit lines by ideal switches until 1.5 ns and runs from
   uic, since its operating point failed at tt; released from .ic alone under uic the bit
   lines started at 0.10 and 0.98 V and read 6.2 mV instead of 8.4 at ss.
30. **The trip point depends on the ramp that finds it.** Symptom: on the extracted column
   V_trip read 336.1 mV at tt under a 2 mV/ns ramp and 344.0-344.7 mV under about 1 mV/ns
   (cal_margin, a current of 65 nA into about 63 fF). Cause: the amplifier needs time to
   pull X up through its weak PMOS once RBL passes the trip point, so RBL runs on below it
   before SAO falls; the faster the ramp, the lower the reading. The margin is then too kind
   by the overshoot. Fix: cal_margin and trim find V_trip at about 1 mV/ns (trim prints the
   2 mV/ns figure and the shift beside it: 8.0 mV at tt, build/signoff/trim-tt2); a
   quasi-static trip point would sit a few mV higher still, so the margin keeps a few mV of
   that kind.
31. **The start states named nodes the extraction does not have.** The extracted column is
   flat: cell k's storage nodes are xck_q and xck_qb inside it, not xck.q. A bench whose .ic
   names the schematic's hierarchy sets nothing, and the cell starts wherever the operating
   point puts it. Fix: meas/patterns.py and trim.sp name the extracted nodes.
32. **trim's trip ramp never reached the trip point on the extracted column.** The slow ramp
   (30 nA) moved the drawn column's 63 fF RBL at about 0.5 mV/ns, and code 3 starts 110 mV
   above V_trip: SAO had not fallen by the end of the run (build/signoff/amp-tt). Fix: 130
   and 65 nA (about 2 and 1 mV/ns, cal_margin's rate), run to 300 ns.
33. **Start-up residual on the extracted column: 27-49 mV.** Symptom: sa_startup on the
   drawn column, code 1: tt 27.3, ff 16.2, ss 45.2, sf 43.5, fs 49.3 mV (build/signoff/amp-tt,
   su-ss, su-ff, su-sf, su-fs), against 5 mV. At ss the two levels are 101, 72 and 53 mV
   apart at 5.0, 5.5 and 6.0 ns: the loop settles with a time constant of about 1.5 ns, in
   a precharge of 4.06 ns, whose first rise after CE takes 0.9 ns (10-90 %). Cause: C_RBL
   is 63 fF on the drawn column (31.6 fF of wiring, about 15 fF of the inverter NMOS's gate)
   against about 35 fF on the schematic, and the clamp's transconductance is the degenerated
   inverter's; the line from VDD comes down through the SAEN foot. Not fixed: a faster loop
   needs a wider foot or a smaller inverter gate (27, attempts 4 and 6) and the base follower
   of 29, each a change to the drawn amplifier; the row stands in signoff/pending.

## Read energy on the drawn column

34. **Read energy 2.36 pJ at tt on the extracted column, against 2 pJ.** Symptom: `read_energy`
   on the drawn column's extraction read 2.359 pJ (sense amplifiers 1.325, ctrl 0.918,
   decoder 0.064, CLK driver 0.052; i_pre 10.5 uA a column; build/signoff/leverF), where the
   schematic column with 6 fF of RBL wiring read 1.49 pJ. Cause: the drawn column's wiring,
   which the schematic's wire loads left out. Each column's RBL carries 31.6 fF of it, and
   all 16 are recharged from about 0 V in every precharge (about 0.27 pJ, and 2.7 uA of the
   10.5 uA during PRE). PRE carries 11.7 fF and PREB 5.2 fF a column, which ctrl charges on
   17 columns each cycle (about 0.4 pJ, most of ctrl's rise from 0.46 pJ). Split by phase,
   the amplifiers draw 0.89 pJ during the precharge (7.7 uA a column of the clamp's own
   current once RBL has settled) and 0.43 pJ after the edge, where each amplifier's weak
   PMOS charges X for about 2 ns until SAO falls. Not fixed: the levers are the PRE and PREB
   tracks of the trim grid (one Metal2 line a leg row, joined on Metal3), the clamp's
   current at the calibrated code (pre_current, 5 uA budget) and the resolve time; each is a
   change to the drawn amplifier. The row stands in signoff/pending.

## Timing, stimulus and the planted fault on the drawn column

35. **RWL 151 ps behind PRE at ss 70 C** (project row pre_to_rwl, at most 150 ps). Symptom:
   read_access on the drawn column at ss 70 C gave 151.4 ps (141.6 at 0 C), where the first
   cut gave 57 ps. Cause: ENR's pull-up had been moved to L = 0.2 um for standby (3.0 um
   wide), and ENR rises into the 16 read drivers' EN gates after PRE has already fallen.
   Fix: ENR's pull-up 4.5 um wide: 133.9 ps at ss 70 C, access 4.59 ns (a run of
   read_access at ss 70 C on the fix; 6.0 um gave 132.1 ps, so the rest of the gap is the
   wordline driver's).
36. **standby stopped with 'timestep too small' at 20.17 us.** Symptom: at ss and at ff the
   transient failed at the first edge after standby. Cause: meas/patterns.py wrote PWL times
   with five significant digits; once the standby window grew to 20 us (F4), the 0.1 ns CLK
   and CE edges rounded to zero width (2.0175e-05 0, 2.0175e-05 {vdd}). Fix: ten significant
   digits.
37. **The planted trim-bus fault no longer tested anything.** Its patch crossed TRIM1 and
   TRIM2 at the data column's amplifier in spice/column.sp, which no bench simulates since
   the drawn column's extraction stands in; the patch stopped applying once the wire loads
   left that file. Moved to the replica's amplifier, the crossing is not caught: the replica
   passes at code 2 with two legs or with four, so calibration lands on code 2 as before and
   the margin is unchanged (cal_margin at tt, 91.9 mV). The same holds with the data
   amplifier in the replica's place (code 2 and the same margins at all five corners): the
   step from code 1 to code 2 decides the code, not the replica's built-in offset. The fault
   planted now drops the replica's RBL wire load (code 3 at tt, ss, ff and fs, code 4 at sf;
   margin 157.0 mV at ff and 152.0 at fs, so the margin row fails); with 6 fF left in its
   place the code stays at 2, which is not caught either.

## The model

38. **No operating point for .noise at the trip point.** Symptom: sa_code's .noise stopped
   with 'Too many iterations without convergence' once VTRIP was set to the trip point the
   dc sweep had found. Cause: there the positive-feedback device holds the inverter at its
   switching point, with no stable operating point. Fix: the noise is taken 5 mV above the
   trip point, with the other amplifiers unlinked from VTRIP (sigma_noise 1.6-1.9 mV over the
   five corners, make model).
39. **The read path's probe named LE.** slice.sp wrote v(le) and ngspice stopped with a
   syntax error: `le` is its less-or-equal operator. The bench's nets are LAT and LATB.
40. **The model's first margin came from the amplifier's schematic.** Symptom: on a lumped
   C_RBL with the schematic amplifier the model's margin at code 2 was 153.8 mV at ff and
   128.3 at fs (the bench at the five corners on commit bd632f0), over the margin row's 121.7
   and 126.7 mV. Cause:
   the schematic has none of the drawn column's PRE-to-RBL wiring, so its level after PRE's
   fall lost 27 to 42 mV less to injection. Fix: the levels and the PRE current come from the
   drawn column's extraction and the replica's from replica_column (levels.sp); the level at
   code 2 is then 425 mV at tt against trim's 427 mV on the same extraction (make model on
   commit 0e0dec5).
41. **A weaker read port was no fault for the model's row.** The fault that the model was to
   catch, a read-access device drawn narrower in the bit cell's schematic, moved the model's
   access by 0.15 % at tt (I_read 49.1 to 43.2 uA), because the output latch's delay, not the
   bit line, sets the access at every corner. The planted fault is the amplifier's inverter
   pull-up drawn at L = 7 um, which the model's resolve time takes up.

## Read energy: attempts in ctrl

42. **ctrl's 0.91 pJ a read is PRE's and PREB's load.** Symptom: `read_energy` at tt read
   2.3562 pJ, ctrl 0.9129 of it (`signoff sim signoff/victrip.toml read_energy --corner tt
   --out build/signoff/e0_base`). Split: the run deck of e0_base with ctrl's supply taken
   through one 0 V source for each group of drivers (ngspice -b in build/energy/split_base,
   the deck rewritten by build/energy/split.py, not committed; the groups add up to 912.9
   fJ, the bench's figure): PRE's driver 431.8 fJ, PREB's 203.6, ENR 47.0, PX 44.9, the
   clock inverters and PN 43.4, ENRB 34.6, LE's delay chain 29.7, LEB 22.4, LE 20.9, the
   address and WE latch gates 17.6, the replica's copies 12.6, the output latches 4.6, the
   rest under 0.2. Cause: PRE's driver draws 369 fC at the precharge's start and none at
   PRE's fall (no crowbar): 308 fF charged from 0 V. On the extraction PRE carries 11.68 fF
   a column (2.21 to PREB, 3.49 to TRIM1, 3.35 to VSS) and PREB 5.17 (2.21 to PRE, 2.45 to
   VDDSA); the 35.4 fF between the two nets swings 2.4 V across each cycle, so it costs 4 C
   V^2 = 204 fJ a read. PREB's driver draws 157 fC at PRE's fall (131 fF) and 13 fC into
   PREB1 at the precharge's start. The rest of ctrl, 277 fJ, is the gates and wire of its
   own loads. Bound: with all of ctrl but PRE and PREB removed the read would still cost
   2.08 pJ, so no change to ctrl alone meets the row. PRE's fall and PREB's rise are the
   edges the replica copies (design review, R4), which leaves the precharge's start: sharing
   PREB's charge into PRE there, ideally, saves C_PRE-PREB V + C_PRE,gnd V_eq = 42 + 58 fC,
   about 0.12 pJ (2.24 pJ). Not fixed: the row stands in signoff/pending. The coupling is a
   layout lever: PREB's track away from PRE's (or a shield) would halve the 204 fJ.
43. **PRE and PREB shared from PN's rise: 2.367 pJ.** Attempt: a 3 um PMOS (L = 0.2 um, 2
   fingers) between PREB and PRE, its gate SHB = NAND3(PN, CE_l, PRE low), so the share
   starts with PX's fall and ends as PRE passes an inverter's trip point. Result: 2.3671 pJ
   (sense amplifiers 1.3447, ctrl 0.9052, i_pre 10.71 uA, q_false 0.77 mV, every read right;
   `signoff sim signoff/victrip.toml read_energy --corner tt --out build/signoff/a1_e_tt`),
   11 fJ over the baseline. In the split (build/energy/split_a1) PRE's driver drew 303.7 fC
   at the start (65 less), but PREB's drew 50.8 (38 more: XMPB3, PREB's pull-up, is still on
   until PREB1 has risen and feeds the share from VDD), and the added devices 19.2 fJ. PRE
   crossed half VDD 137 ps sooner, so the clamps started sooner: the amplifiers drew 67.0 fJ
   in the first ns after CLK's fall against 52.2 (the clamp costs 16 x 7.7 uA x 1.2 V, 148
   fJ for each ns it starts earlier). read_access at ss 70 C (`signoff sim
   signoff/victrip.toml read_access --corner ss --at temp=70 --out
   build/signoff/a1_acc_ss70`): t_access 4.5865 ns, pre_to_rwl 121.0 ps against 133.9
   (failures 35), latch_to_pre 537.9 ps against 743.4 (the datasheet's ss 70 C row): PRE
   rises sooner, and PN's added gate load delays PRE's fall (7.8 ps at tt, 1.1 of it the
   share device's drains, from 44) while ENR is unchanged; the replica's PXR, on the same
   PN, moves with it. The ff run was stopped before its figures (`--corner ff` runs ff at
   three temperatures at once, over the three cores). Every read right. Not kept.
44. **The share started from PREB1: 2.372 pJ.** Attempt: as 43, with SHB = NAND2(PREB1, PRE
   low), so XMPB3 is off before the share, and PN is not loaded. Result: 2.3718 pJ (sense
   amplifiers 1.3270, ctrl 0.9289, i_pre 10.50 uA, q_false 0.74 mV; `signoff sim
   signoff/victrip.toml read_energy --corner tt --out build/signoff/a2_e_tt`; every read
   right). Cause: PREB1 is up about 200 ps after PX's fall (XMPB1, 1 um at L = 0.2 um), and
   by then PRE is at 0.37 V and PREB at 1.05; they meet near 0.52 V about 130 ps later, with
   XMPB4 pulling PREB down beside the share. PRE's driver drew 367.2 fC (2 less) and the
   added devices 12.0 fJ (build/energy/split_a2). PREB's fall lags PRE's rise by about 150
   ps in this driver, and a share needs the two together. read_access not run: the energy
   rose. Not kept.
45. **The share from PN with PREB1 pulled up by SHB: 2.378 pJ.** Attempt: 43 with a 1 um
   PMOS from VDD to PREB1 gated by SHB, to turn XMPB3 off as the share starts. Result:
   2.3780 pJ (sense amplifiers 1.3329, ctrl 0.9283, i_pre 10.45 uA, q_false 0.77 mV;
   `signoff sim signoff/victrip.toml read_energy --corner tt --out build/signoff/a3_e_tt`;
   every read right). PREB's driver drew 12.9 fC at the start (XMPB3's feed gone) and PRE's
   339.6 (30 less), but the added devices drew 45.2 fJ (build/energy/split_a3): the pull-up
   fights XMPB2 until PX has fallen, and it turns XMPB4 on early, so PREB falls to ground
   156 ps sooner and carries less of its charge into PRE. The stop, meant near 0.45 V, came
   late: PREL's inverter trips with PRE near 0.65 V (its NMOS's threshold is 0.5 V at L =
   0.13 um) and SHB then rises through 0.3 um pull-ups, 0.22 V with PRE at 0.82 V and PREB
   at 0.01 V, so for more than 300 ps PRE charged back into PREB and on to ground (a rerun
   of the deck with PREL saved, build/energy/split_a3b; 43 has the same gate). read_access
   not run: the energy rose. Not kept. Left: the share needs PREB's pull-up and PRE's
   pull-down off before it and the drivers after it, ahead of PRE's rise so that the clamps
   start no sooner, and its stop taken from PREB's level; that is PREB's driver redone, for
   at most the 0.12 pJ of 42.

## The hop's read after a write

46. **The loose run's wrong reads are the closed output latch flipping in one time step.**
   Symptom: mats at tt with `option reltol=2e-3` (gear, 500 ps cap) reads word 5 as FFFF
   against AAAA at edge 93 (after the writes at 91 and 92) and word F as FFFF against 0000
   at edge 100 (after the write of word 0 at 99): 24 hop bits wrong, q_false 1213.6 mV
   (doc/ci_time.md measured 25; this run had its accesses from edge 11, two edges earlier). The read at 97, right after
   word 5's own write, reads right. At reltol 1e-3 every bit reads right (hop 0, q_false
   0.80 mV). Waveforms (reltol 1e-3, in brackets 2e-3): the array and the amplifiers do the
   same in both. At 96 the flipped cells' rising node crosses half VDD 0.662-0.677 ns after
   the edge and reaches 1.19 V by 0.98-1.13 ns; WWL falls at 5.51 (5.52) ns; 0.4 ns after
   the next edge the nodes sit at 1.2037/0.0003 V (1.2031/0.0003). RBL recharges to 0.537 V
   (0.536) in the write cycles and stands at 0.4777-0.4788 V (0.4781-0.4794) as PRE falls
   in every hop read, after a write or a read alike; a stored 1 holds 0.430-0.433 V at LE's
   opening. On the reads of 0 RBL falls to 0.000 V, SAO falls through half VDD 1.916-1.958
   ns after the edge (1.941-2.001), LE opens at 2.346 and 2.354 ns at 93 and 100 (2.584,
   2.199) and closes at 5.29 with SAO at -0.001 V, and Q falls to 0 near 3 ns in both runs.
   In the loose run at 93 and 100 Q then rises again 6.8-7.5 ns after the edge, as SAO
   recharges from its -0.19 V dip at PRE's rise (the dip is in both runs), with LE at -0.019
   and -0.034 V: every Q that holds 0 leaves it in one step, 224 ps at 93 and 239 ps at 100
   (Q0 0.000 V at 6.843 ns, 0.545 at 7.082, 1.206 at 7.518), the bits just read and, at 100,
   the odd ones held from the read at 98 (hence q_false). At 95 the same stretch was cut to
   28-57 ps steps and Q held; at reltol 1e-3 the steps there are 243-330 ps, LE stays above
   -0.006 V and every Q holds 0.000 V. Cause: the simulator. The closed latch has no path to
   pull NB down (XMN2's gate, LE, is at ground; XMN4, under XMN5, is gated by S = 0), yet in
   that step bit 0's NB goes from 1.200 to 0.352 V (0.309 at 100) and S from 0.000 to 0.991
   (1.037), LEB dipping to 1.176 (1.153), while at 95 NB stays at 1.200 (a rerun of the loose
   deck with the latch's nodes saved, build/signoff/raw_loose_latch, the same 24 bits): the
   looser reltol accepted a step whose solution has the latch in its other state. Margins
   at reltol 1e-3: SAO falls 0.40-0.60 ns before LE opens (0.43 at 93, 0.58 at 97, 0.40 at
   100), against 0.2 ns taken as close; the read cell's QB is 1.2054 V at its wordline,
   moving 5 mV/ns (RWL's coupling, the same on reads after reads); the latch closes 3.3 ns
   after SAO has fallen. No read after a write is close to failing at tt. Noticed: LE's
   opening moves with the tolerance and from read to read (2.35-2.52 ns at 1e-3, 2.18-2.58
   at 2e-3).
   Runs: `make -s all column`, then `signoff sim build/raw/victrip_adopted.toml mats
   --corner tt -j 1 --out build/signoff/raw_adopted` and the same with victrip_loose.toml
   into build/signoff/raw_loose: copies of signoff/victrip.toml whose mats deck is
   build/raw/mats_adopted.sp or mats_loose.sp, benches/mats.sp with extra `save` and
   `wrdata extra.txt` lines (RBL, SAO, WBL and WBLB of all columns, Q and QB of words 0, 5,
   A and F, their RWL and WWL, PRE, PREB, SAEN, LE) and, in the loose one, reltol 2e-3.
   Figures from build/raw/look.py and writes.py (levels and times), plot.py 93 0 91 and
   100 0 99 (edge93_col0.png, edge100_col0.png) and zoom.py (latch_zoom.png), all under
   build/raw and not committed. Not run: the other corners, the trapezoidal settings (9
   bits in doc/ci_time.md). The latch rerun: build/raw/mats_loose_latch.sp (the loose deck
   with `wrdata latch.txt` of LE, LEB and bits 0 and 1's SAO and latch nodes) through
   victrip_loose_latch.toml. Nothing in the circuit changes; reltol 2e-3 stays refused.

## Sense amplifier, second design: the candidates

Entries 47-49 are the three candidates weighed side by side for the amplifier's second
design, each on the same benches: the amplifier in a copy of the column with the drawn
column's wiring as capacitors (RBL 31.6, PRE 11.7, PREB 5.2 fF) and the sixteen schematic
cells, copies of `trim` and `sa_startup` measured by meas/trim.py and meas/sa_startup.py
unchanged, PRE from ctrl's phase generator with sixteen amplifiers on PRE and PREB. Runs are
named as `signoff sim ... --out build/signoff/NAME` made them, each in the worktree of its
candidate's branch (amp-a, amp-b, amp-c); they are not committed.

47. **Candidate A, constant-current sinks: equal steps at a current the read cannot pay.**
   Design (branch amp-a, commit f69ce51, version A2d): seven 1/2 um NMOS sinks on a shared
   bias line VBN, enabled in legs 1:2:4 by global lines EN_k = PRE and not TRIM_k from kit
   gates, switched on their VSS side; a PMOS source MPU (6/1 um on a shared VBP, switched by
   PREB) puts code 7 at the top, so code k removes 7 - k units; sinks and source on X, MN1
   2/0.5, SAEN foot 0.35/0.7; a bias cell once a macro. Figures (runs amp-a-A2d-trim-* and
   amp-a-A2d-startup-*): steps at tt 59.5, 44.8, 47.1, 39.7, 46.9, 41.3, 49.7 mV, span 329.0
   mV (ss 242.4, ff 403.4, sf 292.9, fs 258.3), m0 -17.5 (tt) to +15.1 mV (ss); injection 9.6
   to 67.9 mV at tt (the transfer gate's charge and X's fall through MN1); residual 1.0 (tt),
   18.9 (ss), 2.0 (ff), 4.5 (sf), 6.4 mV (fs); PRE current at code 3 27.8 uA at tt (17.1 to
   38.3 over the corners); resolve at code 3 1.15 ns at tt, 1.98 at ss. Cause of the
   current: every code pays for seven units, and a unit must be about C_RBL x step / tau, 4.7
   uA, for the loop to settle; the amplifiers alone would draw about 2.7 pJ a read. The bias
   cell draws 71.5 uA at tt (46 at ss) and must run in standby, since its lines (about 1.6 pF
   of gates) cannot settle between CE and the first access: the standby row (500 nA) is lost.
   A1 (unit 2.4 uA, foot 0.15 um): steps 37-46 mV and span 286 mV at tt at 16.9 uA, but
   residual 46.2 mV at tt and 91.6 at ss. Mismatch (A2b, 20 samples at tt, run
   amp-a-A2b-trim-tt-mc20): trip point sigma 3.7 mV, level minus trip sigma 8.3-11.6 mV.
   Not taken: read energy and standby.
48. **Candidate B, the level set by the legs' channel charge: compressed steps and a slow
   start from 0 V.** Design (branch amp-b, commit b0b18e4, version v6): no leg current
   flows in PRE; the transfer gate self-biases RBL at the trip point, and at PRE's fall each
   selected leg's gate line rises from 0 to VDD and draws its channel charge out of RBL, so
   the step is a voltage times the leg's gate area over C_RBL. Figures (runs
   amp-b-trim-tt-v6, amp-b-v6-ss, amp-b-v6b-ff, -sf, -fs): steps at tt 61.4, 51.6, 43.6,
   36.6, 32.3, 28.2, 24.6 mV, span 278.4 mV (ss 165.7, ff 385.0), m0 -16.5 to -38.1 mV, PRE
   current at code 3 4.28 uA at tt (7.58 at ff), resolve 1.29-2.01 ns at tt and 1.75-2.83 at
   ss; residual at code 7 32.9 (tt), 208.1 (ss), 2.3 (ff), 105.7 (sf), 92.2 mV (fs). Cause:
   each leg whose channel forms adds about 10 fF to RBL and leaves less overdrive for the
   next, so the last step is 2.4-2.6 times the first whatever the unit; and after a read of
   0 the falling leg lines kick RBL to -0.2 to -0.4 V at PRE's rise (42 fC at code 7), which
   the pull-up cannot return in the shortest PRE. Mismatch (run amp-b-v6-mc20-tt): level
   minus its own trip point sigma 1.3-3.7 mV. Not taken: start-up and resolve.
49. **Candidate C, followers on a switched supply with a start-up sink: taken, steps still
   compressed.** Design (branch amp-c, commit 47d3eed, version v7): the legs are followers
   on the static code with their drains on one node D, switched to VDD by a PREB-gated
   header, so RBL sees no PRE-gated leg channel; the transfer gate keeps only its short
   0.3/0.13 NMOS half and a 1.3 um PMOS balance half; MN1 1/0.5 (0.5 um2 on RBL, from 2); a
   1/0.13 sink takes RBL from either rail to about 0 V in a 0.35-0.46 ns pulse at PRE's
   start. Figures (runs amp-c-v7-trim-*, amp-c-v7-startup-tt and -ss, amp-c-v6-startup-ff,
   -sf, -fs): steps at tt 95.5, 47.0, 31.9, 24.1, 19.3, 15.9, 13.5 mV, span 247.2 mV; m0
   -13.9 (tt), -110.5 (ss), +5.7 (ff), -46.4 (sf), -44.2 mV (fs); injection under 15 mV at
   every code and corner (25-126 mV before); residual 0.13 (tt), 1.83 (ss), 0.04 (ff), 0.24
   (sf), 1.20 mV (fs); PRE current at code 3 6.17 uA at tt; resolve at ss 1.10 ns at code 2;
   C_RBL 43.8 fF at code 0 to 81.9 at code 7 (each unit that is on adds about 4.7 fF).
   Cause of the compression: a follower's current falls by 4.3-4.7 times from RBL = 0.38 to
   0.66 V at tt (17-98 times at ss) whatever its length (unit bench, runs amp-c-leg-tt and
   -ss), while equal steps need at most 1.55. The sink meets the residual by taking both
   start states to the same point; the line still rises 15.8 mV/ns at tt (45.8 at ss) at
   code 1 at the end of the shortest PRE, so the level depends on PRE's width by that
   slope. Taken as the second design, with the sink moved onto PRE and PREB (no new port)
   and the sizes tuned for the margin rows (entry 50).
50. **Candidate C tuned for the held rows, with the sink on PRE and PREB.** Design (branch
   amp-t, commit 7aaa0df, version v12): the sink is a series pair on PRE and PREB, and ctrl
   delays PREB's fall by two long inverters (0.56 ns at tt, 0.80 at ss, 0.45 at ff), so no
   new port is needed; a second pair empties D in the same window; MP3 0.3 um; the
   replica's offset is an added 0.8/0.13 PMOS on PRE with its channel ends on RBL (-14.4 to
   -17.1 mV over the corners at code 3). Attempts on the way (runs amp-t-v1 to v11, schematic
   column with 31.6 fF of wiring): (1) a 0.8/0.5 delay chain made the window too long (m0
   -200 mV at ss); (2) without D's pair a line floated to VDD left D at VDD and the legs
   emptied it into RBL after the window (residual 12-30 mV at ss); (3) an always-on base unit
   (0.15/5) with 3.5 um legs gave the most even steps, 52, 35, 26, 21, 17, 15, 13 mV at tt,
   but a span of 179 mV and a residual of 76.6 mV at ss; (4) MP1 0.3/0.7 lifted the trip
   point 50 mV and cut the span; (5) 0.6 um D sinks left 5.8 mV at ss. v12 (runs
   amp-t-v12-*): steps at tt 112, 55, 37, 27, 22, 18, 15 mV, span 285, residual at most
   4.2 mV (ss), predicted calibrated margin 56-113 mV over the corners. The steps stay
   compressed for the reason of entry 49.
51. **Integrated on the drawn column: four faults found and mended.** (1) A 2 and a 2.5 um
   sink device did not fit the column's width beside D's strap: LVS found D shorted to
   PREB. Each is now two halves (1 and 1.25 um), in the schematic and the drawing. (2) The
   sink conducted at the end of a precharge as well: ctrl's PREB rose 0-25 ps after PRE
   fell in the macro, but before it in cal_margin, whose PREB load was the first
   amplifier's 10 fF, and at ff the read's level fell 115 mV (margin 40.8 mV, run
   i1-cal-ff). PREB's rise now waits for PRE's own fall (a low-threshold inverter on the
   PRE line gates PREB's driver), and cal_margin and drift load PRE and PREB with the second
   amplifier's 15 columns (120 and 165 fF): ff margin 116.4 mV, code 2 (run i3-cal-ff). (3)
   The charge on D, at VDD through the precharge, drains into RBL through the legs once the
   header turns off: RBL rose about 100 mV after PRE's fall at tt, ss and ff (runs
   i2-cal-*), which slows a read of 0 and lengthens the trip ramp. The header and D's sink
   now sit right under the leg stack, so D's strap stops there: the rise is about 75 mV at
   tt and ff (runs i3-cal-tt, -ff). The rest is D's own wiring and junctions; a level that
   rises after PRE only helps a read of 1, and the margin is taken at its lowest, before
   the rise. The trip ramp of cal_margin and drift may now run 320 ns. (4) PRE carries
   about half the load it did (8 fF a column against 17), so with the first cut's driver it
   fell earlier: RWL trailed it by 206-225 ps at ss (project row pre_to_rwl, at most 150;
   run i2-ra-ss). PRE's pull-down is halved.
52. **Read energy on the second amplifier: 2.44 pJ, and three attempts that do not reach
   2 pJ.** Symptom: `read_energy` at tt read 2.439 pJ (sense amplifiers 1.401, ctrl 0.920,
   decoder 0.066, CLK driver 0.052; run i5-re-tt), against 2.36 on the first amplifier.
   Cause, from the amplifiers' supply over one cycle: about 13 fJ a column in the sink window,
   where the inverter's PMOS, fully on with RBL at 0 V, feeds the sink through the transfer
   gate's NMOS half; about 25 fJ as the legs recharge RBL and D from 0 V; 5-7 uA through the
   rest of the precharge; about 8 fJ after the edge. ctrl's largest single cost is PREB's
   rise, now loaded with the sinks' gates (0.43 pJ). Attempts (branch amp-e, from amp2;
   attempts 2 and 3 on the schematic column with the drawn wiring as capacitors, whose
   unchanged design reads 2.025 pJ, run amp-e-0s-re-tt): (1) a shorter sink window, the
   delay inverters 0.36 um long: the window only went from 0.59 to 0.52 ns at tt, since
   PREB's driver sets most of it, and the energy did not move (2.442 pJ, commit 0dfaf19,
   run amp-e-1-re-tt). (2) The transfer gate's NMOS half on a local node that PREB holds low
   through the window: -0.120 pJ (1.906 against 2.025), but X charges to VDD in the window
   and lands on RBL when the gate closes, lifting code 0 by 13 mV: span 268.7 mV at tt
   (against 280), margin 30.05 mV at ss on code 2 (commits c9f29bd and 19264f9, runs
   amp-e-2s-*). (3) The RBL sinks' PREB-side halves 0.75 um in place of 1.25: -0.050 pJ
   (1.976), span -3.4 mV at tt, which takes the drawn column under 280 (commit bddb387, runs
   amp-e-3s-*). Both together: -0.165 pJ, so about 2.27 pJ on the drawn column. Not taken:
   none reaches the row, and each costs the span or the margin at ss. The larger shares that
   remain are the legs' recharge after the window (about 0.45 pJ), the clamp's current through
   the rest of the precharge (about 0.4 pJ) and PREB's rise (0.3-0.43 pJ); the row stands in
   signoff/pending.
53. **Mismatch samples at ss landed under 30 mV: the replica passes a code whose level is
   under its trip point.** Symptom: in the first CI-style run of the second amplifier
   (clean clone of commit fbdfe2e's successor), cal_margin at ss landed 7 of 21 runs on code
   2 with margins of 27.6-41.1 mV, 2 of them under the row's 30 mV (samples 5 and 18); the
   other 14 on code 3 at 57.7-66.5 mV. Cause, from the replica's waveforms at code 1 in
   sample 18: RBL stood at 330 mV just after PRE's fall, under the trip point (about 368
   mV); REP_OUT began to fall (0.58 V at 1.5 ns), but D's charge draining through the legs
   lifted RBL to 388 mV within 2 ns, and the slow inverter at ss recovered before the
   feedback latched, so the replica held a read-1 and calibration added its guard step to
   code 1. Attempts: (1) a keeper on the replica's output (an inverter of SAO with a high
   threshold and an NMOS that holds SAO low, released by PREB): it loaded SAO, the dip
   stayed at 0.71 V, above what an inverter can detect at ss (its threshold cannot exceed
   VDD - |V_TP|, about 0.6 V), and the nominal ss run then landed on code 2 at 28.7 mV
   (run k1-cal-ss); not taken. (2) A stronger output stage (MN6 and MN7 0.6 um): SAO falls
   sooner once X rises, but the same samples passed at code 1 (run k2-cal-ss20, 26.9-40.3
   mV on code 2); kept for the resolve time. (3) An NMOS follower header on PRE, so that D
   sat about V_T under VDD: D sagged to about 0.65 V at code 2 and starved the legs, a read
   of 1 at code 2 fell to 298 mV and column_read read it wrong; not taken. (4) A shorter
   sink window, the delay inverters 0.25 then 0.13 um long: the loop has more of the
   precharge to settle, which at ss lifts every level by about 4-8 mV and little at ff
   (residual at most 1.1 mV at every corner, runs w2-su-*); every ss run then lands on code
   2, at 28.5-47.4 mV (run w2-cal-ss20; ff 119.6-136.8 mV, run w2-cal-ff20). (5) PRE's fall
   slowed, so the precharge ends later in the rise that D's charge gives and every level
   the margin reads is higher: with a quarter of the kit inv_8's pull-down the ss runs read
   37.2-55.2 mV but ff reached 151.5 mV (runs w3-cal-ss20, w3-cal-ff20); with 0.3 of it
   (1.76 um) ss reads 33.1-51.1 and ff 126.8-143.7 mV, every run on code 2 (runs
   w4-cal-ss, w4-cal-ff). Taken. The window of 30-150 mV is then held with 3-6 mV to spare
   at ss and ff: with steps this unequal every corner lands on code 2 and the margins spread
   over the process (about 35 mV at ss to 140 at ff), which is what design review F9 found
   and what the second amplifier was to mend.

## The replica's precharge in calibration

54. **The replica's precharge pulsed at CLK's fall in every evaluation cycle.** Symptom:
   bench replica_phase (ctrl's replica drivers and the replica, two trials at code 1, PRE_R
   and EVAL_R from kit buffers) read PRER at 555 mV at ff, 244 at tt, 199 at fs, 104 at sf
   and 18 at ss in the low phase of an evaluation cycle, about 0.27 ns after CLK's fall; at
   ff the replica's RBL fell 41 mV with it (run rp_before, commit 70512ef). cal_margin's
   tolerances (reltol 1e-3, xtrtol 7) smeared the pulse to 0.05-0.45 V at ff, and all 21 runs
   there landed on code 2 (run pre_ff_mm). Its 21 decks rerun with reltol 1e-4, xtrtol 1 and
   a 200 ps cap read pulses of 0.38-0.94 V: 13 runs on code 2 (133.4-144.9 mV), 6 on code 3
   in 10 cycles (175.6-189.7 mV, over the row's 150) and 2 with no pass by code 4, so no
   READY before the read (samples 1 and 9, whose replica RBL fell 240-350 mV in each
   evaluation). Cause: the NAND that makes the replica's precharge took PRE_R through a latch
   open in the low phase, as the data columns' NAND takes CE. The latch still held the pre
   cycle's 1 when CLK fell halfway through the evaluation, and pn (two inverters and the NOR
   after CLK) rose before the latch (one inverter and its own two stages) passed the 0. A
   data read is latched before CLK falls, so only the replica saw it. Fix: the NAND's second
   input is PRE_R from a second latch, open in the high phase. It changes only after pn has
   fallen at CLK's rise and holds through the low phase, so pn rises onto a settled gate. The
   low-phase latch still drives SAENR and the wordline gate, whose timing is a read's.
   replica_phase then reads PRER at 0.21-0.41 mV and the RBL droop at most 1.5 mV at the five
   corners, with PRER's fall and RWLR's rise within 0.5 ps of before (run rp_after). At ff
   cal_margin lands on code 2 in 8 cycles in all 21 runs under its own tolerances (128.2-142.7
   mV) and under the fine ones (130.5-143.4 mV; run fix_ff_mm and its decks rerun), and at
   1.08 and 1.32 V, 0 and 70 C (103.4-136.9 mV; run fix_ff_cross). Not tried: a third input
   on the replica's NAND, pn through two minimum inverters; it would make the replica's NAND
   a NAND3 beside the data columns' NAND2, so PRER's fall would no longer be PRE's. With the
   NAND back on the low-phase latch beside the new one (planted fault
   replica_pre_low_latch), the pulse is larger still, 834 mV at ff and 518 at tt: the added
   latch loads the clock lines and opens the low-phase latch later.
55. **standby stopped on collapsed timesteps at reltol 2e-4.** Symptom: in the CI run on a
   clean clone of commit efd934a, standby stopped with 'timestep too small' at ss at 187.7 ns
   (ngspice named node pin_clk) and at ff at 20.18 us, so the wake row at ss and the standby
   row had no figure. Cause: both stops, and those of the reruns below, fall within 3-21 ns
   of a standby's start (CLK stopped at 170 ns and 20.18 us), where the step grows towards
   its 20 ns cap over a stopped circuit while the gated amplifiers' outputs drift (SAO of a
   column left at its precharged level falls at 50 mV/ns at ss as X rises through the
   inverter's PMOS with SAEN low); the nodes were read from the whole macro's saved run at
   ss. Every node is at a rail or moving slowly there; pin_clk sits at 41 nV. The same deck
   ran through with the replica's new latch removed, so the stop turns on the last digits of
   the step sequence: with reltol 2e-4 and vntol 1e-5, ss stopped at 20.196 us and ff at 173.4
   ns instead. Fix: the bench takes the project's reltol 1e-4, with which ss and ff both ran
   the whole 40 us (ss 559 s, ff 557 s of user time alone): wake 0 bits at both, 1.44 nA at
   ss and 357.65 nA at ff (runs full_ss_r1e4, full_ff_r1e4). To 200 ns at ss, reltol 1e-3,
   a 5 ns step cap, abstol 1e-10 and xtrtol 1 each ran through too; itl4 100 did not.

## The margin's trip point

56. **The calibrated margin at ss was 22 mV against the inverter's static trip point.**
   Symptom: cal_margin read V_trip where SAO fell on a 65 nA ramp into RBL (1.1-1.3 mV/ns),
   368.8 mV at ss. The inverter lags such a ramp: the static switching threshold of the same
   extracted column, the RBL at which X equals RBL in the read state, is 386.21 mV. The bench
   now sweeps RBL to that point with a servo whose rate falls to zero there
   (benches/trip_servo.sp). It agrees with a source ramped ever more slowly: 384.30, 385.23
   and 385.72 mV at 0.2, 0.1 and 0.05 mV/ns (runs servo R2, R1, R05). Against it the margin
   at ss was 22.07 mV nominal, 14.92-27.45 over the 20 samples (run s_ss) and 25.08 at ss
   70 C (run w0.8_ss70), under the row's 30. The other corners read tt 88.54, ff 128.25,
   sf 41.82 and fs 99.28 mV (runs mend/w0.8_*). Cause: calibration landed on code 2 at every
   corner, because the replica held its 1 from code 1 everywhere. At ss its RBL stood 39 mV
   under the trip point just after PRE's fall at code 1 (347 mV). D's charge then lifted it
   above the trip point within a few ns, before the slow inverter could flip. So the offset
   device's 15 mV did not place the replica's pass near any code's boundary, and the margin
   followed the process. Fix (first attempt): the offset device XMOF in sense_amp_rep widened
   from 0.8 to 2.8 um. Swept over its width, the replica's first pass moves from code 1 to
   code 2 at 1.6-2.0 um at ss, 2.0-2.8 at sf, 2.8-3.6 at tt, 4.0-4.4 at ff and 4.4-4.8 at fs
   (runs mend/w*, mend/b*). At 2.8 um calibration lands on code 3 at ss and sf and on code 2
   at tt, ff and fs. Nominal margins: ss 56.9, sf 70.0, tt 88.5, ff 128.3, fs 99.3 mV. Over
   20 samples a corner (runs m28_*): ss 52.1-62.4 (mean less three sigma 48.3), sf 65.9-74.2,
   tt 82.1-92.1, ff 121.5-133.4 (mean plus three sigma 137.8) and fs 92.1-103.2 mV, with
   every sample on its corner's nominal code. At tt, ss and ff at 1.08 and 1.32 V, 0 and 70
   C the margin is 57.9-128.1 mV (runs x_*): code 2 everywhere but ss at 0 C, which is
   code 3. The added gate on PRER makes its fall 3.1-6.6 ps later (replica_phase, runs
   v_rp_*). With the wider device, cal_margin at its former xtrtol of 7 stopped at tt 1.08 V
   70 C on a collapsed timestep, 0.43 ns after CLK's fall. There PRER and SAENR rise together
   and lift the replica's X 13 mV over VDD. The stop was not seen with the 0.8 um device, nor
   with xtrtol 1 or reltol 1e-4 (run tsx). cal_margin and drift now keep ngspice's xtrtol of
   1: the margin moves by under 1 mV at ss and ff, and a run takes 46 % longer. A 4.4 um
   device also stopped on a collapsed timestep at tt, at 112.0 ns under xtrtol 7. That width
   was not taken (code 3 at ff), and that stop was not chased.
   The bench's first end time, 490.0 ns (1225 steps of the 400 ps cap), stopped every run on a
   5e-22 s last step at that very time, with the record complete. The same deck ran through
   when ended at 489.9 or 485 ns (runs endt), so the run now ends at 485 ns.
57. **The planted fault of the amplifier's pull-up was no longer caught.** Symptom: in the CI
   run on a clean clone of commit fed4567, the fault check of amp_pullup_length (the
   inverter's pull-up drawn at L = 7 um) found no figure for model_access at tt. The model
   bench's sa_code deck stopped in its dc sweep of the trip point: no operating point at
   266.4 mV, just past the data amplifier's fold at 267.05 mV, where SAO's feedback latches.
   Cause, as far as it was traced: the data and the replica amplifiers were swept together on
   one node. Their dc circuits differ only by the offset device, which carries no dc current,
   so both outputs fold at the same swept level. The same deck swept through with the 0.8 um
   device (run sac). Fix: the deck sweeps the two amplifiers one at a time. The fault's copy
   then reads model_access 114.7 % at tt, so the fault is caught (run fm2_tt). The clean
   model's figures are unchanged at all five corners (run model_chk).
58. **At ff the margin sat on the 150 mV ceiling in the macro, and cal_margin read it about
   20 mV low.** Symptom: in a review's run of the whole macro at ff 1.32 V 70 C (MATS+,
   column 0; design review, F22) the margin was 149.4-150.5 mV on the reads of FFFF, where
   cal_margin gave 128.1 mV nominal and 121.4-133.2 over 20 samples. Cause: cal_margin and
   drift loaded PRE and PREB with grounded 120 and 165 fF in place of the other fifteen
   columns. In each drawn column PRE and PREB run side by side on Metal3, 3.58 fF apart.
   When PREB rises at PRE's fall, it lifts PRE through about 57 fF of that wiring. The 1.76
   um pull-down then held PRE over 10 % of VDD for 293 ps after its half-VDD fall, and by
   then the charge of D had lifted RBL 28 mV over its dip. The benches now load PRE, PREB
   and SAEN with the other columns' amplifiers and their extracted wiring
   (benches/sa_loads.sp); so do trim, sa_loop and sa_startup, whose extra amplifiers had no
   wiring. With the circuit unchanged, cal_margin gives 147.6 mV nominal at ff and
   140.6-153.7 over 20 samples, 3 of them over 150 (run ld_ff). A run takes 75 s against 55.
   Fix: PRE's pull-down widened from 1.76 to 2.2 um and prel's PMOS narrowed from 0.3 to
   0.15 um. At ff PRE now falls from half VDD to 10 % in 127 ps, and PREB starts to rise
   about 25 ps later (PREB's half-VDD rise moves from 210 to 235 ps after PRE's). Tried
   first, at ff and ss, nominal:
   - 2.64 um alone gave ff 113.3 and ss 49.8 mV (runs p264). Over 20 samples ss was
     44.2-55.0 and ff 107.5-118.4. But RWL then trailed PRE by 157.0 ps at ss 70 C in
     read_access (project row pre_to_rwl, at most 150). In the macro PRE's half-VDD fall comes
     about 70 ps earlier than with 1.76 um (86.4 ps in the CI run of commit 8dabb02).
   - 3.08 and 3.52 um gave ss 46.7 and 43.4 mV: a faster fall takes more charge off RBL.
   - 2.2 um alone gave ff 119.2 and ss 53.0 mV and pre_to_rwl 133.2 ps (run p22). But PRE
     reached 10 % only about 15 ps before PREB started to rise at ff.
   - A tail pull-down, px and prel in series beside the 1.76 um device, delayed PRE's fall:
     pre_to_rwl was 0.4 ps at ss in cal_margin, and ff read 138.9 mV.
   - A pair of inverters between PN and PRE's NAND delayed PRE by about 140 ps at ss, behind
     RWL (pre_to_rwl -54 ps in cal_margin, runs pnd).
   With the fix (runs p22l): ss 52.9 mV nominal and 46.4-58.0 over 20 samples (mean less
   three sigma about 43); ff 118.9 and 112.0-123.9 (mean plus three sigma about 129). At tt,
   ss and ff at 1.08 and 1.32 V, 0 and 70 C, the margin is 52.9-118.9 mV. In the whole macro
   at ff, a copy of mats.sp that also saves column 0's RBL gives 118.4-121.8 mV over its 21
   reads of a 1, with PRE from half VDD to 10 % in 123-125 ps and 0 bits wrong (run
   p22l_mats_ff, the lowest RBL from PRE's 10 % fall to LE's fall, less the column's static
   trip point at ff, 395.4 mV). read_access: pre_to_rwl 125.0 ps at ss 0 C and 134.2 at ss
   70 C; access 3.659 ns. drift's margin after its supply step at ss falls from 11.8 to 2.6
   mV, with 0 bits wrong (run q_drift). The replica column now carries a drawn column's wiring on PRER,
   PREBR and SAENR too. The codes did not move, and the margin moved by under 0.01 mV at the
   five corners (run rw).
59. **standby stopped on a collapsed timestep at ss, 19 ns after the wake-up read.** Symptom:
   in the CI run on a clean clone of commit 0f6c155, standby at ss stopped at 20.1988 us
   ('timestep too small', trouble with node pin_clk), so the wake row had no figure there.
   Cause, from every node saved up to the stop (run h): with SAEN low after the read, the
   sixteen amplifiers' X nodes rose together from 0 V through their weak pull-ups, at 25
   mV/ns and gaining (0.36 V at the stop), while the step had grown to 7.8 ns under the
   bench's xtrtol of 7. The same deck ran through with prel's PMOS at 0.3 um, with PRE's
   pull-down at 1.76 um or without the replica's control-line wiring (runs i, j, k), so the
   commit's changes only moved where the steps fell. Fix: standby keeps ngspice's xtrtol of
   1, as cal_margin and drift do. It runs through at ss and ff: standby current 357.8 nA at
   ff (357.797 at 7), wake 0 bits wrong at both, and a run takes about 900 s against about
   500 (run h).
