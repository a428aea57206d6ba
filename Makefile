# ------------------------------------------------------------------------------------------
# Makefile    victrip build, simulation and sign-off targets
# ------------------------------------------------------------------------------------------
# Every target works from a clean clone.
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
CELLS := bitcell8t sense_amp wl_driver
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIG := signoff/victrip.toml

STIMS := mats read_access read_energy standby cal_margin drift

.PHONY: all netlists rtl stim logic test typ cal signoff crossings column rbl_coupling clean

all: netlists rtl stim

# The benches' stimulus, from the access programs in meas/patterns.py (generated, not committed).
stim: $(STIMS:%=build/stim/%.sp)
build/stim/%.sp: meas/patterns.py
	@mkdir -p build/stim
	python3 meas/patterns.py $* > $@

# Calibrate at typical, then MATS+ over the whole macro; prints every word read. About 20
# minutes of one core; the words come from the run's post script once the run ends.
TYP_RUN := build/signoff/typ
typ: all column
	@echo "make typ: MATS+ over the whole macro at tt, about 20 minutes of one core (run in $(TYP_RUN))"
	@mkdir -p build/signoff
	set -o pipefail; signoff sim $(CONFIG) mats --corner tt --out $(TYP_RUN) | tee $(TYP_RUN).log
	@grep -h '^# ' $(TYP_RUN)/spec/mats/tt/post.log || { echo "make typ: no words read in $(TYP_RUN)/spec/mats/tt/post.log"; exit 1; }

# The start-up calibration on transistors at typical (replica, a data column, ctrl's phases).
cal: all column
	signoff sim $(CONFIG) cal_margin --corner tt

# The whole sign-off: every row at every corner; the verdict is the last line.
signoff: all column
	signoff run $(CONFIG)

# Each block's shortest bench once where the ranges cross, outside CI: slow and cold at the high
# supply, fast and hot at the low supply, the skewed corners at the other supply. Logs in
# build/crossings/; the results are recorded in doc/crossings.md.
CROSS_BENCHES := bitcell decoder trim sa_startup sa_loop cal_margin
crossings: all column
	@mkdir -p build/crossings
	set -o pipefail; rc=0; for c in "ss 1.32 0" "ff 1.08 70" "sf 1.32 0" "fs 1.32 70"; do set -- $$c; \
	  signoff sim $(CONFIG) $(CROSS_BENCHES) --corner $$1 --at vdd=$$2 --at temp=$$3 --samples 0 \
	    --out build/signoff/crossings-$$1 | tee build/crossings/$$1.log || rc=1; done; exit $$rc

# The drawn read column: Magic draws it (build/layout/*.mag, column.gds) and the LVS schematic is
# spice/column.sp with its leaf cells. `signoff run signoff/column.toml` judges it.
PYTHON_EXE ?= python3
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
column: build/layout/column.gds build/layout/column.spice
build/layout/column.gds: layout/column.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/column.tcl </dev/null >build/layout/magic.log 2>&1
	@test -s $@ || { echo "magic wrote no $@ (build/layout/magic.log)"; exit 1; }
	$(PYTHON_EXE) layout/check_rules.py $@
build/layout/column.spice: spice/column.sp build/xschem/bitcell8t.spice build/xschem/sense_amp.spice
	@mkdir -p build/layout
	{ cat build/xschem/bitcell8t.spice build/xschem/sense_amp.spice; cat spice/column.sp; } > $@

# Two drawn columns side by side, extracted (C only): the RBL-to-RBL capacitance that
# spice/array.sp holds between neighbouring columns.
rbl_coupling: build/layout/column.gds
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/rbl_coupling.tcl </dev/null >build/layout/rbl_coupling.log 2>&1
	python3 layout/rbl_coupling.py build/layout/pair/column_pair.spice

# What CI runs: build, the Python tests, sign-off of each configuration, the pending list.
test: all column
	bash tests/run.sh

# Leaf cells: xschem schematics netlisted in batch; the port order follows each CELL.sym.
netlists: $(NETLISTS)
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem
	xschem -n -s -q -x --rcfile xschem/xschemrc --tcl 'set top_is_subckt 1' \
	  -o build/xschem xschem/$*.sch >/dev/null
	@test -s $@ || { echo "xschem wrote no $@"; exit 1; }

# The calibration logic, compiled for ngspice's d_cosim (Icarus).
rtl: build/victrip_cal.vvp
build/victrip_cal.vvp: rtl/victrip_cal.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $<

# Its self-checking Icarus bench: every pass code, never, resets, an edge race and an undecided
# replica. Prints failures and unknown_outputs last; exits non-zero on any failure.
logic: build/tb_victrip_cal.vvp
	vvp -n build/tb_victrip_cal.vvp
build/tb_victrip_cal.vvp: rtl/victrip_cal.sv tests/logic/tb_victrip_cal.sv
	@mkdir -p build
	iverilog -g2012 -o $@ $^

clean:
	rm -rf build spec

# ---------------------------------------------------------------- sense amplifier checks
# sa_loop's opened clamp loop: sense_amp with the transfer gate's RBL-side terminals (devices
# gated by PRE or PREB between X and RBL) brought out as T, and column_cut, the column of
# spice/column.sp with that amplifier in place of its own and RBL and T as its first ports.
stim: build/sa_cut.spice
build/sa_cut.spice: build/xschem/sense_amp.spice spice/column.sp
	@mkdir -p build
	awk '/^\.subckt sense_amp /{ $$2 = "sa_cut"; $$3 = "RBL T" } \
	  /^X/ && ($$3 == "PRE" || $$3 == "PREB") && (($$2 == "X" && $$4 == "RBL") || ($$2 == "RBL" && $$4 == "X")) \
	    { if ($$2 == "RBL") $$2 = "T"; else $$4 = "T"; n++ } \
	  { print } END { if (n < 2) { print "sa_cut: no transfer gate found" > "/dev/stderr"; exit 1 } }' \
	  build/xschem/sense_amp.spice > $@
	awk '/^\.subckt column /{ $$2 = "column_cut RBL T"; n++ } \
	  /^XSA / && $$NF == "sense_amp" { $$2 = "RBL T"; $$NF = "sa_cut"; m++ } \
	  { print } END { if (n != 1 || m != 1) { print "column_cut: no column or amplifier found" > "/dev/stderr"; exit 1 } }' \
	  spice/column.sp >> $@

# ---------------------------------------------------------------- calibration logic flow
# victrip_cal through ORFS on ihp-sg13g2 at 100 MHz, afresh under build/flow; then the logic
# bench on the final netlist, slack at the kit's slow and fast corners with a 5 % derate, DRC
# and antennas. Prints gl_failures and gl_unknown_outputs, then violations and worst_slack_ns
# last; exits non-zero on a failed step or gate-level bench (flow/run.sh).
.PHONY: flow
flow:
	PDK_ROOT=$(PDK_ROOT) bash flow/run.sh

# ---------------------------------------------------------------- the model
# make model: the model's bench at the five corners, then its records in doc/records/ (the
# figures, 10,000 draws of the margin a corner, P_error against the code). make model-access:
# access against temperature and supply at tt and ss, model beside transistors. Both record
# failed runs too, and then exit non-zero.
.PHONY: model model-access
model: all column
	set -o pipefail; rc=0; signoff sim $(CONFIG) model -j 5 --out build/signoff/model | tee build/signoff/model.log || rc=1; \
	  python3 model/records.py corners build/signoff/model || rc=1; exit $$rc
model-access: all column
	set -o pipefail; rc=0; for c in tt ss; do \
	  signoff sim $(CONFIG) model --corner $$c --at temp=0,27,70 --at vdd=1.08,1.2,1.32 -j 5 \
	    --out build/signoff/model-access-$$c | tee build/signoff/model-access-$$c.log || rc=1; done; \
	  python3 model/records.py access build/signoff/model-access-tt build/signoff/model-access-ss || rc=1; exit $$rc

# ---------------------------------------------------------------- datasheet
# doc/datasheet.md and its plots from the last sign-off run (build/signoff/victrip and
# column) and the model's records. NO_MODEL=1 leaves the model's parts out and says so.
DATASHEET_RUN ?= build/signoff
DATASHEET_RECORDS ?= doc/records
.PHONY: datasheet
datasheet: $(DATASHEET_RUN)/victrip/report.json $(DATASHEET_RUN)/column/report.json
	python3 doc/make_datasheet.py --run $(DATASHEET_RUN) --records $(DATASHEET_RECORDS) \
	  $(if $(NO_MODEL),--no-model)

# From a clean clone there is no sign-off run yet: make it (about 30 minutes on 8 cores).
build/signoff/victrip/report.json: | all column
	signoff run $(CONFIG) || test -f $@
build/signoff/column/report.json: | all column
	signoff run signoff/column.toml || test -f $@
