# victrip

victrip is a 256-bit (16 words x 16 bits) 8T SRAM hard macro on IHP SG13G2 (sg13_lv
devices, 1.08-1.32 V, 0-70 C) for the packet and settings buffer of a duty-cycled wake-up
radio. It reads single-ended by trip-point bit-line precharge sensing: during the clock's
low phase each read bit line (RBL) is clamped just above the trip point of its own sense
amplifier's inverter, by a transfer gate that closes the inverter on itself and NMOS
precharge legs set by a shared 3-bit trim code; a cell storing 0 then pulls RBL under the
trip point. A replica column calibrates the code at every reset (calibration logic in
SystemVerilog, run inside ngspice through d_cosim). Every block is transistors; the read
column is drawn in Magic and every bench that holds it simulates its extraction. Every figure
is measured at the specification's corners, and the misses are listed in signoff/pending.

```
            A[3:0] CE WE D[15:0]        CLK  RST_N
                 |         |              |    |
          +------v---------v--------------v-+  |     +--------------------------+
          | ctrl: low-phase input latches,  |  +---->| victrip_cal (SV, d_cosim)|
          | phase gen (PRE, SAEN, ENR, ENW, |        | trials: 1 cycle PRE_R,   |
          | replica drivers), out latches   |        | 1 cycle EVAL_R; guard;   |
          +--+--------+---------+-------+---+        | READY, CAL_FAIL, TRIM    |
             |A_q     |ENR/ENW  |D_q    ^SAO        +---^-------+------+-------+
     +-------v------+ |  +------v-----+ |                 |REP_OUT| TRIM |PRE_R/EVAL_R
     | decoder 4:16 | |  | write_drv  | |                 |       |[2:0] |
     | + wl_driver  | |  | x16 (diff) | |     +-----------+-------v------v----+
     | x16 RWL/WWL  | |  +--+---------+ |     | replica_column: 16 cells,       |
     +--+-----------+ |     |WBL/WBLB   |     | 15 hold worst leakage, 1 read-1 |
        | RWL/WWL[15:0]     |           |     | + sense_amp_rep (offset device) |
     +--v-------------------v-----------+-+   +---------------------------------+
     | array: 16 x column (16 bitcell8t on RBL, one sense_amp with trim legs)  |
     +-----------------------------------------------------------------------+
                                      Q[15:0] out of ctrl's output latches
```

## Results

Every figure below is from the CI run (.ci/run) on a clean clone of commit 099c658 on
2026-12-26, on the drawn column's extraction in every bench that holds it; doc/records holds
the model's records of make model and make model-access, run on a tree whose circuit and
decks are those of 099c658.
signoff/column.toml gave SIGNOFF PASS and signoff/victrip.toml SIGNOFF OPEN, every miss listed
in signoff/pending; 132 passed, 0 failed. The run took 55.0 minutes on 8 cores and 348.8
core-minutes of user time: over the 200 that CI is budgeted (doc/ci_time.md,
signoff/pending). doc/datasheet.md and its plots are generated from this run (`make
datasheet`).

| Row | Limit | Result | Worst corner | Status |
|---|---|---|---|---|
| Read access into 10 fF | <= 5 ns | 3.66 ns (ss 0 C 3.19) | ss 70 C | met |
| MATS+ bits wrong after calibration (512) | 0 | 0 at all five corners; address hop 0; reads after an idle cycle 0 | all | met |
| Calibrated margin | 30-150 mV | tt 83.2, ss 52.9, ff 118.9, sf 63.9, fs 96.0 mV (nominal), against the static trip point | ss, ff | met |
| Calibrated margin, 20 mismatch samples a corner | 30-150 mV | 46.4-123.9 mV over 100 samples (ss 46.4-58.0, ff 112.0-123.9) | ss, ff | met |
| Read energy per word | <= 2 pJ | 2.51 pJ (sense amplifiers 1.41, ctrl 0.98, decoder 0.07, CLK driver 0.05) | tt | missed after three attempts on the second amplifier, pending |
| Standby current, macro supply | <= 500 nA | 357.8 nA (array 117, sense amplifiers 76, decoder and drivers 56, ctrl 108) | ff | met |
| Calibration done | <= 24 cycles | 8 cycles (code 2) at tt, ff and fs, 10 cycles (code 3) at ss and sf, CAL_FAIL 0, in every run that calibrates | ss, sf | met |
| Trim span | >= 280 mV | 286.3 mV | tt | met |
| Precharge loop phase margin | >= 45 deg | 89.2-90.9 deg | - | met |
| Precharge start-up residual | 0-5 mV | tt 0.38, ss 0.74, ff 0.16, sf 0.69, fs 0.88 mV | fs | met |
| Calibration-logic bench / reset test | 0 / 0 | 0 failures / 0 unknown outputs (Icarus) | - | met |
| Model access against the transistors | <= 15 % | 0-0.26 % over the five corners | ff | met |
| Flow: routing and antenna violations | 0 | 0 | - | met |
| Flow: worst slack, slow and fast, 5 % derate | >= 0 ns | 0.128 ns | fast | met |
| Read energy (stretch) | <= 1 pJ | 2.51 pJ | tt | stretch, missed |
| Read-error probability (stretch, model) | <= 1e-6 | 9.1e-149 | sf | stretch, met |

The trip point is the static switching threshold of the column's inverter: the RBL level at
which X equals RBL, with RBL swept slowly in the read state. cal_margin, drift and trim sweep
RBL to it from a source whose rate falls to zero there (benches/trip_servo.sp). At ss it is
386.21 mV in this run; the CI run of commit bbbed2d read 368.84 mV on the same column where SAO
fell on a 1.1 mV/ns ramp.

The calibrated code, at every corner and mismatch sample (cal_margin, 21 runs a corner): code
2 in 8 cycles at tt, ff and fs and code 3 in 10 cycles at ss and sf, in all 21 runs of each
corner, and the same codes in mats, read_access, read_energy, standby and drift. The replica's
offset device (2.8 um) places its first pass between codes 1 and 2 at ss and sf and between 0
and 1 at tt, ff and fs (design review, F9 and F21). cal_margin loads PRE, PREB and SAEN with
the other fifteen columns' amplifiers and their extracted wiring, and ctrl takes PRE under
10 % of VDD before PREB's rise can lift it (design review, F22). Each corner's 20 samples
give a mean less three sigma of at least 43.2 mV (ss) and a mean plus three sigma of at most
128.7 mV (ff). At tt, ss and ff, at 1.08 and 1.32 V and at 0 and 70 C, the margin is
52.9-118.9 mV (doc/crossings.md, section 4; outside CI). In the whole macro at ff, column
0's reads of a 1 in MATS+ give 118.4-121.8 mV (doc/failures.md, 58; outside CI).

Project rows: hop and after_idle 0 bits at all five corners, wake 0 bits at ss and ff (the
reads after 20 us of standby), pre_to_rwl 134.2 ps at ss 70 C (125.0 at 0 C; at most 150),
latch_to_pre 246.8 ps at ff (at least 50), q_false 0.61-1.12 mV (at most 120), trim_m0 -78.9
(ff) to -182.1 mV (ss), trim_step_min 14.4 mV and trim_step_max 113.1 mV at tt (25-60 mV:
missed, pending), replica_pre_quiet 0.18-0.34 mV (the replica's PRE in the low phase of an
evaluation cycle, at most 50), drift 0 bits at all five corners (margin after the supply step
2.7 mV at ss to 105.2 at ff), cal_saturate 20 cycles, and the logic bench on the flow's final
netlist 0 failures and 0 unknown outputs. All five planted faults are caught: the amplifier's
inverter pull-up drawn at L = 7 um (the model's access), the replica's precharge NAND fed from
the low-phase latch of PRE_R (replica_pre_quiet), the replica's RBL wire load dropped (the
margin: code 3 and 164.7 mV at ff), CAL_FAIL dropped in the logic, and an RBL contact dropped
in the drawn column (LVS).
signoff/column.toml gives SIGNOFF PASS on the redrawn amplifier; its stretch row, the resolve
time, is 1.11 ns at ss against 0.7. Two drawn columns side by side give 0.088 fF between their
RBLs (`make rbl_coupling`).

## Set up and run

```
make typ     # calibrate at typical, then MATS+ over the whole macro; prints every word read
make test    # what CI runs: build, pytest, the logic bench, signoff run, the pending list
```

Both work from a clean clone: each target first builds what it simulates (the leaf cells'
netlists, the stimulus and the drawn column). `make typ` simulates the whole macro as
transistors over 107 clock cycles, with nothing shown until the run ends; it then prints the
calibration's outcome and every word read beside the word expected. On a fresh clone of
commit 0f6c155, with a CI run beside it on the machine, it took 24.3 minutes (20.9 of user
time), calibrated to code 2 in 8 cycles and read 0 of 656 bits wrong. `make test` took 55.0
minutes on 8 cores and 348.8 core-minutes of user time (the CI run of commit 099c658).
The measurement scripts need numpy; `make model`, `make model-access` and `make datasheet`
also need scipy and matplotlib. `.ci/run` installs them into build/venv: put build/venv/bin
first on PATH to use them from make.

Other targets: `make column` (the drawn read column: Magic draws build/layout/column.gds, then
the latch-up and wide-metal figures; `signoff run signoff/column.toml` judges it), `make
rbl_coupling` (two drawn columns side by side, extracted), `make crossings` (each block's
shortest bench where the supply and temperature ranges cross, outside CI; doc/crossings.md),
`make cal` (the start-up calibration on transistors at typical), `make signoff` (every row at
every corner), `make model` (the model's bench at the five corners, then its records in
doc/records: its figures, 10,000 draws of the margin a corner, P_error against the code),
`make model-access` (the model's access beside the transistors' at tt and ss, 0 to 70 C and
1.08 to 1.32 V, recorded in doc/records/model_access.csv), `make flow` (the calibration logic
through the stock OpenROAD flow, its logic bench on the final netlist, slack and
violations; the flow's own `make lvs` is left out, since as installed it checks nothing), `make datasheet` (doc/datasheet.md and its plots from the last sign-off run
and the model's records; NO_MODEL=1 leaves the model's parts out and says so), `make logic`
(the calibration logic's self-checking Icarus bench), `make netlists`, `make rtl`, `make
stim`. `.ci/run` installs what the project uses (Debian's make,
patch and python3-venv; numpy, scipy, matplotlib, pytest and klayout from PyPI into
build/venv), calls `make test` and prints the CPU time of the whole run.

The project needs the tools of its machine: ngspice 45 (with d_cosim and Icarus's
ivlng), xschem, Icarus Verilog, Magic and Netgen, Yosys and OpenROAD with
OpenROAD-flow-scripts under FLOW_HOME, the IHP SG13G2 kit under PDK_ROOT, and `signoff`, the
sign-off command installed on the machine, which runs the benches at the corners and holds
each figure to the specification. Only its last line SIGNOFF PASS means signed off; SIGNOFF
OPEN means every miss is listed in signoff/pending.

## Layout of the project

| Folder | What |
|---|---|
| xschem/ | leaf cells: bitcell8t, sense_amp (typed out by draw_sense_amp.py from its device table), wl_driver (schematics and symbols) |
| spice/ | hand-written blocks above them: decoder, write_driver, column, sense_amp_rep (the replica's amplifier: sense_amp plus its offset device), replica_column, array, ctrl (with dlat, outlatch), victrip_cal (d_cosim wrapper), victrip (top) |
| rtl/ | victrip_cal.sv, the calibration sequence |
| model/ | victrip_model.py (the model's equations), bench.py (its command bench), decks/ (the block runs it makes), records.py (the records of make model and make model-access) |
| flow/ | run.sh (the calibration logic through ORFS on ihp-sg13g2), config.mk, victrip_cal.sdc, check.tcl (slack at the slow and fast corners, antennas) |
| benches/ | plain ngspice decks, one a bench |
| meas/ | the waveform measurements in Python, and the access programs (patterns.py) |
| signoff/ | victrip.limits.toml (locked copy of the specification's rows), victrip.toml, pending |
| tests/ | pytest, cases/ (waveforms written here), logic/ (Icarus bench), faults/ (planted bugs) |
| layout/ | column.tcl (the read column in Magic), rbl_coupling.tcl and .py (two columns side by side), check_rules.py (latch-up and wide-metal figures) |
| doc/ | records/ (the model's records, generated by model/records.py), datasheet.md (generated by make_datasheet.py from datasheet.md.in, with its datasheet_*.png plots), design_review.rst (review findings and the runs that close them), failures.md (design failures), crossings.md, ci_time.md, column.png with its generator |
