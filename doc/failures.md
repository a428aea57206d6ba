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
