victrip read_energy: calibrate, then steady reads of an all-zero word
* Program (meas/patterns.py): after calibration, write 0000 to word 3, then read it four times:
* every read bit line is recharged in the low phase and discharged after the edge. The energy
* of one whole cycle of the third read (the precharge phase before its edge and the evaluation
* after it) is integrated from the VDD supply by meas/read_energy.py (VDDD, the calibration
* logic's, is apart). It prints e_read_pj, the calibrated code, and the shares from each
* block's own supply branch (design review, R8 and R9): sense amplifiers with their precharge
* (which carries the bit lines' recharge), array cells, decoder and drivers, ctrl with clock and
* outputs; the CLK driver's (the fixture's kit buffer on VCLKD, counted in e_read_pj: it charges
* the macro's clock inputs); i_pre_ua, a column's mean sense-amplifier current during the
* precharge phase; and q_false_mv, Q's highest level on the reads of 0 after a read of 0.
.include spice/victrip.sp
.include build/stim/read_energy.sp
.include benches/top_fixture.sp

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
