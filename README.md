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

Every figure below is from the CI run (.ci/run) on a clean clone of commit 52b9bc7 on
2026-12-25 (signoff run signoff/victrip.toml, SIGNOFF OPEN with every miss listed in
signoff/pending; signoff/column.toml, SIGNOFF PASS), on the drawn column's extraction in
every bench that holds it, and from the model's records in doc/records (make model and make
model-access on commit 52eb451). The whole run took 25.4 minutes on 8 cores and 165.1
core-minutes of user time. doc/datasheet.md gives every figure with its conditions.

| Row | Limit | Result | Worst corner | Status |
|---|---|---|---|---|
| Read access into 10 fF | <= 5 ns | 4.59 ns (ss 0 C 3.96) | ss 70 C | met |
| MATS+ bits wrong after calibration (512) | 0 | 0 at all five corners; address hop 0; reads after an idle cycle 0 | all | met |
| Calibrated margin | 30-150 mV | tt 91.8, ss 72.1, ff 121.7, sf 58.6, fs 126.7 mV (nominal, five corners) | sf | met |
| Calibrated margin, 20 mismatch samples a corner | 30-150 mV | 53.5-131.1 mV over 100 samples, every sample inside | sf, fs | met |
| Read energy per word | <= 2 pJ | 2.36 pJ (sense amplifiers 1.33, ctrl 0.91, decoder 0.06, CLK driver 0.05; PRE current 10.5 uA a column) | tt | missed after three attempts, pending |
| Standby current, macro supply | <= 500 nA | 338.6 nA (array 117, sense amplifiers 78, decoder and drivers 56, ctrl 86) | ff | met |
| Calibration done | <= 24 cycles | 8 cycles (code 2), CAL_FAIL 0, every run | all | met |
| Trim span | >= 280 mV | 200.1 mV | tt | missed, pending |
| Precharge loop phase margin | >= 45 deg | 93.6-94.6 deg | - | met |
| Precharge start-up residual | 0-5 mV | tt 27.3, ss 45.2, ff 16.2, sf 43.5, fs 49.3 mV | fs | missed, pending |
| Calibration-logic bench / reset test | 0 / 0 | 0 failures / 0 unknown outputs (Icarus) | - | met |
| Model access against the transistors | <= 15 % | 0-0.85 % over the five corners; 0-0.6 % over 0-70 C and 1.08-1.32 V at tt and ss | ff | met |
| Flow: routing and antenna violations | 0 | 0 (55 cells, 947 um2, core 60 x 60.5 um) | - | met |
| Flow: worst slack, slow and fast, 5 % derate | >= 0 ns | 0.113 ns (hold at fast; setup 4.00 ns slow, 4.46 fast) | fast | met |
| Read energy (stretch) | <= 1 pJ | 2.36 pJ | tt | stretch, missed |
| Read-error probability (stretch, model) | <= 1e-6 | 4.9e-12 | ss | stretch, met |

Project rows: hop and after_idle 0 bits at all five corners, wake 0 bits (ss, ff),
pre_to_rwl 133.9 ps at ss 70 C (125.1 at 0 C; at most 150), latch_to_pre 383.5 ps at ff (at
least 50), q_false 0.70-1.11 mV over the five corners (at most 120), trim_m0 -73.0 to -14.9
mV (at most +20), trim_step_min 9.7 mV and trim_step_max 79.1 mV at tt (25-60 mV: missed,
pending), drift 0 bits at all five corners (margin after the supply step 51.9-115.4 mV),
cal_saturate 20 cycles, and the logic bench on the flow's final netlist 0 failures and 0
unknown outputs. The four planted faults are caught: the replica's RBL wire load dropped
(margin), the amplifier's inverter pull-up drawn at L = 7 um (the model's access, 105-133 %
off), CAL_FAIL dropped in the logic, and an RBL contact dropped in the drawn column (LVS).
signoff/column.toml gives SIGNOFF PASS on the drawn column: DRC clean, LVS match,
column_read 0 bits wrong; its stretch row, the amplifier's resolve time, is 2.09 ns at ss
against 0.7. Two drawn columns side by side give 0.108 fF between their RBLs (`make
rbl_coupling`).

The model (model/victrip_model.py) puts the calibrated code at 2 at every corner, as the
transistors do, and its access within 1 % of the transistors', because the output latch's
opening sets the access at every corner. Its margin, with a quasi-static trip point, is 19
to 35 mV under the margin row's: 32.2 mV at sf and 37.0 at ss, where a third and a tenth of
its draws fall under 30 mV (signoff/pending, margin_model; datasheet, section 8.4).

## Set up and run

```
make typ     # calibrate at typical, then MATS+ over the whole macro; prints every word read
make test    # what CI runs: build, pytest, the logic bench, signoff run, the pending list
```

Both work from a clean clone: each target first builds what it simulates (the leaf cells'
netlists, the stimulus and the drawn column). `make typ` simulates the whole macro as
transistors over 107 clock cycles, which takes about @TYP_MIN@ minutes of one core with nothing
shown; it then prints the calibration's outcome and every word read beside the word expected.
`make test` takes about @TEST_MIN@ minutes on 8 cores (@TEST_CORE@ core-minutes of user time).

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
