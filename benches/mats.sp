victrip mats: calibrate at the corner, then MATS+ over all 16 words and an address hop
* ------------------------------------------------------------------------------------------
* mats.sp    MATS+ over the whole macro after calibration
* ------------------------------------------------------------------------------------------
* The whole macro as transistors, the calibration logic in Icarus through d_cosim. Program
* in meas/patterns.py: accesses start at edge 13, two cycles after the slowest calibration
* seen, and ctrl drops an access before READY, so a slower calibration shows as
* bits wrong.
.include spice/victrip.sp
.include build/stim/mats.sp

.include benches/top_fixture.sp

* ---- analysis
.options klu
* step cap 500p, vntol 0.1 mV, abstol 0.1 nA: 19.7 core-minutes at tt against 23.5 (CI time)
.tran 500p {tstop} uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* ngspice lowers trtol to 1 for the whole deck when an XSPICE device is present; 7 (its
* default) moved cal_margin's margin by 1 mV and took 30 % less time.
set xtrtol=7
* reltol 1e-3 against the project's 1e-4 (a functional bench: bits, not levels)
option reltol=1e-3
option vntol=1e-4 abstol=1e-10
save v(pin_clk) v(pin_rst_n) v(ready) v(cal_fail) v(code0) v(code1) v(code2) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xtop.pre) v(xtop.xctl.le)
run
wrdata mats.txt v(pin_clk) v(pin_rst_n) v(ready) v(cal_fail) v(code0) v(code1) v(code2) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xtop.pre) v(xtop.xctl.le)
.endc
.end
