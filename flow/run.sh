#!/usr/bin/env bash
# ------------------------------------------------------------------------------------------
# run.sh    Calibration logic through the stock OpenROAD flow
# ------------------------------------------------------------------------------------------
# A step that fails, a missing report or a figure that can't be read exits non-zero with the
# reason, and prints no figure in its place.
#
# The flow's `make lvs` is left out: as installed the platform names no LVS deck, so it writes
# "LVS not supported on this platform" and checks nothing; given the platform's
# lvs/sg13g2.lvs, it stops with "No layout loaded".
set -euo pipefail
cd "$(dirname "$0")/.."

fail() { echo "flow: FAIL: $*"; exit 1; }

: "${FLOW_HOME:?FLOW_HOME is not set (the ORFS flow folder)}"
export PDK_ROOT=${PDK_ROOT:-/opt/pdk}
export TMPDIR=/tmp                              # abc hangs with a long TMPDIR

out=build/flow
kit=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
res=$out/results/ihp-sg13g2/victrip_cal/base
rep=$out/reports/ihp-sg13g2/victrip_cal/base
log=$out/logs/ihp-sg13g2/victrip_cal/base
cores=$(nproc)
(( cores <= 2 )) || cores=2                     # as on a CI runner of two cores

# "name = number" of a log's last such line, or nothing.
figure() { sed -n "s/^$2 = \(-\{0,1\}[0-9][0-9.]*\)\$/\1/p" "$1" | tail -n 1; }
# User seconds of a `times` report's second line (the children's).
user_s() { sed -n '2s/^\([0-9]*\)m\([0-9.]*\)s .*/\1 \2/p' "$1" | awk '{ printf "%.1f", $1 * 60 + $2 }'; }

# ---------------------------------------------------------------- ORFS
rm -rf "$out"
mkdir -p "$out"
echo "flow: ORFS, ihp-sg13g2, $cores cores (log $out/orfs.log)"
( set +e
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG=flow/config.mk WORK_HOME="$out" \
    NUM_CORES="$cores" finish > "$out/orfs.log" 2>&1
  rc=$?
  times > "$out/orfs.times"
  exit $rc ) || { tail -n 20 "$out/orfs.log"; fail "ORFS stopped (log $out/orfs.log)"; }
orfs_cpu=$(user_s "$out/orfs.times")
[ -n "$orfs_cpu" ] || fail "no CPU time in $out/orfs.times"
for f in 6_final.odb 6_final.spef 6_final.v 6_final.gds; do
  [ -s "$res/$f" ] || fail "the flow wrote no $res/$f"
done

# ---------------------------------------------------------------- gate-level reset test
# A run-time copy of the kit's cell models without their specify blocks: Icarus stops on their
# ifnone edge paths, and every delay in them is 0. Their timing checks' delayed nets become
# the pins themselves. The models have no supply pins, nor has the netlist.
gl=$out/gl
mkdir -p "$gl"
awk '/^[ \t]*specify/ { skip = 1 } !skip { print } /^[ \t]*endspecify/ { skip = 0 }' \
  "$kit/verilog/sg13g2_stdcell.v" | sed -E 's/\bdelayed_([A-Za-z0-9_]+)/\1/g' > "$gl/sg13g2_stdcell.v"
grep -q '^module sg13g2_dfrbpq_1 ' "$gl/sg13g2_stdcell.v" || fail "no flop model in $gl/sg13g2_stdcell.v"
iverilog -g2012 -DGATE_LEVEL -o "$gl/tb.vvp" tests/logic/tb_victrip_cal.sv "$res/6_final.v" \
  "$gl/sg13g2_stdcell.v" "$kit/verilog/sg13g2_udp.v" > "$gl/iverilog.log" 2>&1 \
  || { tail -n 20 "$gl/iverilog.log"; fail "Icarus can't compile the netlist"; }
gl_rc=0
vvp -n "$gl/tb.vvp" > "$gl/tb.log" 2>&1 || gl_rc=$?
gl_failures=$(figure "$gl/tb.log" failures)
gl_unknown=$(figure "$gl/tb.log" unknown_outputs)
gl_checks=$(figure "$gl/tb.log" checks)
[ -n "$gl_failures" ] && [ -n "$gl_unknown" ] && [ -n "$gl_checks" ] \
  || { tail -n 20 "$gl/tb.log"; fail "the gate-level bench printed no result (log $gl/tb.log)"; }
grep '^FAIL' "$gl/tb.log" || true
echo "gate-level netlist: $res/6_final.v, $gl_checks checks (log $gl/tb.log)"
gl_bad=
if [ "$gl_rc" -ne 0 ] || [ "$gl_failures" -ne 0 ] || [ "$gl_unknown" -ne 0 ]; then
  gl_bad="gate-level bench: $gl_failures failures, $gl_unknown unknown outputs (log $gl/tb.log)"
fi

# ---------------------------------------------------------------- timing, one corner a session
declare -A lib=([slow]=sg13g2_stdcell_slow_1p08V_125C.lib [fast]=sg13g2_stdcell_fast_1p32V_m40C.lib)
declare -A slack
for corner in slow fast; do
  CHECK=timing CHECK_ODB=$res/6_final.odb CHECK_LIB=$kit/lib/${lib[$corner]} \
  CHECK_SDC=flow/victrip_cal.sdc CHECK_SPEF=$res/6_final.spef \
    openroad -exit -no_init -no_splash -threads 1 flow/check.tcl > "$out/check_$corner.log" 2>&1 \
    || { tail -n 20 "$out/check_$corner.log"; fail "timing at $corner stopped (log $out/check_$corner.log)"; }
  for kind in setup hold; do
    slack[${kind}_$corner]=$(figure "$out/check_$corner.log" ${kind}_ns)
    [ -n "${slack[${kind}_$corner]}" ] || fail "no $kind slack at $corner in $out/check_$corner.log"
  done
done

# ---------------------------------------------------------------- routing DRC and antennas
drc_rpt=$rep/5_route_drc.rpt
[ -f "$drc_rpt" ] || fail "the detailed router wrote no $drc_rpt"
drc=$(grep -c '^violation type:' "$drc_rpt" || true)
drt=$(sed -n 's/.*Number of violations = \([0-9]*\)\.$/\1/p' "$log/5_2_route.log" | tail -n 1)
[ -n "$drt" ] || fail "no violation count in $log/5_2_route.log"
[ "$drc" = "$drt" ] || fail "$drc_rpt lists $drc violations, the router's log $drt"

CHECK=layout CHECK_ODB=$res/6_final.odb \
  openroad -exit -no_init -no_splash -threads 1 flow/check.tcl > "$out/check_layout.log" 2>&1 \
  || { tail -n 20 "$out/check_layout.log"; fail "antenna check stopped (log $out/check_layout.log)"; }
antenna=$(figure "$out/check_layout.log" antenna_nets)
cells=$(figure "$out/check_layout.log" cells)
cell_area=$(figure "$out/check_layout.log" cell_area_um2)
die_area=$(figure "$out/check_layout.log" die_area_um2)
[ -n "$antenna" ] && [ -n "$cells" ] && [ -n "$cell_area" ] && [ -n "$die_area" ] \
  || fail "no antenna count or cell figures in $out/check_layout.log"

# ---------------------------------------------------------------- figures
worst=$(printf '%s\n' "${slack[@]}" | sort -g | head -n 1)
# A failed gate-level bench is said here, and the figures still follow.
[ -z "$gl_bad" ] || echo "flow: FAIL: $gl_bad"
echo "gl_failures = $gl_failures"
echo "gl_unknown_outputs = $gl_unknown"
echo "cells = $cells"
echo "cell_area_um2 = $cell_area"
echo "die_area_um2 = $die_area"
echo "drc_violations = $drc"
echo "antenna_violations = $antenna"
echo "orfs_user_cpu_s = $orfs_cpu"
echo "setup_slow_ns = ${slack[setup_slow]}"
echo "hold_slow_ns = ${slack[hold_slow]}"
echo "setup_fast_ns = ${slack[setup_fast]}"
echo "hold_fast_ns = ${slack[hold_fast]}"
echo "violations = $((drc + antenna))"
echo "worst_slack_ns = $worst"
[ -z "$gl_bad" ]
