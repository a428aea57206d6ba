victrip read_energy: calibrate, then steady reads of an all-zero word
* ------------------------------------------------------------------------------------------
* read_energy.sp    Energy of one read cycle, all-zero word
* ------------------------------------------------------------------------------------------
* Program in meas/patterns.py: 0000 to word 3, then four reads of it, so every read bit line
* is recharged in the low phase and discharged after the edge. The fixture's CLK driver
* (VCLKD) charges the macro's clock inputs, and its share counts in e_read_pj.
.include spice/victrip.sp
.include build/stim/read_energy.sp
.include benches/top_fixture.sp

* ---- analysis
.options klu
* reltol 1e-3 and a 200 ps step cap: e_read 2.350 pJ against 2.359 at 1e-4 and 100 ps (tt)
.tran 200p {tstop} uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
option reltol=1e-3
* ngspice lowers trtol to 1 for the whole deck when an XSPICE device is present; 7 (its
* default) moved cal_margin's margin by 1 mV and took 30 % less time.
set xtrtol=7
save v(pin_clk) v(pin_rst_n) v(ready) v(cal_fail) v(code0) v(code1) v(code2) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xtop.pre) i(vdd) i(v.xtop.vpa) i(v.xtop.vps) i(v.xtop.vpd) i(v.xtop.vpc) i(vclkd) v(xtop.xctl.le) v(xtop.sao0)
run
wrdata read_energy.txt v(pin_clk) v(pin_rst_n) v(ready) v(cal_fail) v(code0) v(code1) v(code2) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xtop.pre) i(vdd) i(v.xtop.vpa) i(v.xtop.vps) i(v.xtop.vpd) i(v.xtop.vpc) i(vclkd) v(xtop.xctl.le) v(xtop.sao0)
.endc
.end
