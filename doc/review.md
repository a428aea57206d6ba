# Design review findings and the figures that close them

The plan's design review (victrip plan: design review, findings R1-R12) and the second review
of the plan (issue 4) list faults found by reading. This table names, for each, the change
in the design and the bench figure that shows it closed, with the run that made the figure: every figure here is from the CI run of commit 8018303 on 2026-12-24 (signoff run signoff/victrip.toml, SIGNOFF OPEN).
A finding whose figure is not yet met, or whose part is not built yet, says so and stands in
signoff/pending.

| ID | Finding | What the design does | Shown by | Figure, run |
|---|---|---|---|---|
| R1 | Stale wordline at the rising edge | A, WE, CE and D are latched while CLK is low (ctrl's dlat, open only while CE, data also while WE); ENR and ENW rise only from CLK | `mats`: MATS+ down element; address hop with complementary addresses and alternating data (project row hop) | bits_wrong 0 at all five corners, hop_bits_wrong 0 at all five corners |
| R2 | Sense amplifier armed before the cell is connected | PRE falls through three gates from CLK rise, RWL rises through five; the positive feedback acts on the amplifier's node X only and is gated off during PRE | `read_access` pre_to_rwl_ps (project row, at most 150 ps) | 56.7 ps at ss 0 C, 55.4 ps at ss 70 C, 28.6 ps at ff |
| R3 | Output latch opened and closed by racing edges | latch enable = CLK and the latched read flag; PRE rises only after CLK_D (a kit delay gate) has fallen | `read_access` latch_to_pre_ps (project row at ff, at least 50 ps); `mats` hop reads, writes and reads word 5 back to back | 253 ps at ff, 567 ps at ss; mats 0 bits wrong |
| R4 | Calibration does not repeat a read's timing | victrip_cal only enables; ctrl's own phase generator makes PRER/PREBR/SAENR (same NOR and NAND as PRE, latched PRE_R) and RWLR through a wl_driver; cal_margin drives its data column with ctrl's ENR and PRE, PRE loaded as by 16 columns | `cal_margin` margin_mv at every corner | 73-131 mV over the five corners (nominal) |
| R5 | Replica output sampled straight into the state machine | one flop on REP_OUT, acted on a cycle later; the adc_bridge's two thresholds are equal (vdd/2) | `logic` bench (edge race and undecided REP_OUT, 87 checks, 0 failures); `cal_margin` cal_cycles | logic 0 failures; cal_cycles 8-10 |
| R6 | Leaving standby gives no guaranteed precharge | CE rises one precharge phase (5 ns) before the first edge after standby, as the datasheet will state | `standby` wake_bits_wrong (project row at ss and ff) | 0 bits at ss and at ff |
| R7 | Offset per code moves after calibration | calibration at every RST_N release | the drift bench is not built yet: signoff/pending (drift) | not built |
| R8 | Read energy of clock and ctrl left out | gated input latches, hand-drawn minimum output latches on a gated enable | `read_energy` shares e_sa_pj, e_ctrl_pj, e_decoder_pj, e_array_pj | 1.97 pJ: sense amplifiers 0.94, ctrl 0.99, decoder 0.04, array cells below 0.01 (ctrl is over its 0.26 pJ budget) |
| R9 | Crowbar counted at the trip point, not at the calibrated code | `read_energy` calibrates first and prints its code and the PRE current a column | `read_energy` code, i_pre_ua | code 2, 7.9 uA a column during PRE (budget 5 uA; pending) |
| R10 | Margin window counts the injection twice | margin measured at the data column's RWL rise, after PRE's injection; replica offset from a wider short transfer-gate half (0.5 um against 0.3 um) | `cal_margin` over 20 mismatch samples at every corner | 60.0-155.1 mV over 100 samples, 2 outside (tt, ff): pending |
| R11 | Standby leakage of ctrl taken from the wrong corner | each block's VDD through its own 0 V source in the top; hand-drawn minimum latches | `standby` i_array_na, i_sa_na, i_decoder_na, i_ctrl_na at ff 1.32 V 70 C | 593 nA at ff: array 101, sense amplifiers 81, decoder and drivers 129, ctrl 281 (pending) |
| R12 | Precharge headroom with minimum-length devices | long-channel trim followers (L=1.2 um) and inverter NMOS (L=1 um); switches L=0.5 um | `trim` at every corner: m0_mv (project row trim_m0), span_mv and steps; `cal_margin` code and cal_fail at ss and sf | m0 -108 to -21 mV; span 264 mV at tt (pending), 145-378 mV over the corners; code 2-3, CAL_FAIL 0 at ss and sf |

## Second review of the plan (issue 4)

| Case | Finding, in short | Status | Shown by |
|---|---|---|---|
| 1 | No bench read a mixed word: a floating RBL holding 1 between two falling neighbours can be pulled past its trip point by RBL-to-RBL coupling (about 1.6 fF unshielded), and swapped SAO wires pass 0000/FFFF patterns | Partly fixed: `mats` now ends with an address hop that writes and reads 0xAAAA and 0x5555 (every 1 between falling neighbours; crossed adjacent bits show); the array holds a coupling estimate of 0.3 fF between neighbouring RBLs across a VSS shield track, which the layout must provide. Still open: the coupling extracted from drawn adjacent columns (signoff/pending: rbl_coupling) | `mats` hop_bits_wrong 0 at all five corners |
