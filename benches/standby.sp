victrip standby: leakage with CE low and CLK stopped, then a wake-up read
* ------------------------------------------------------------------------------------------
* standby.sp    Leakage with CE low and CLK stopped, then wake-up
* ------------------------------------------------------------------------------------------
* Program in meas/patterns.py. CLK stops low with CE low for 2000 cycles (20 us), and the
* read bit lines float to their leakage level; each wake-up read, CE rising 5 ns before its
* edge, starts from there. VDDD, the calibration logic's, is no part of the standby current.
.include spice/victrip.sp
.include build/stim/standby.sp
.include benches/top_fixture.sp

* ---- analysis
.options klu
* tmax 20 ns: the stopped stretch drifts over microseconds
.tran 100p {tstop} 0 20n uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* the project's reltol 1e-4: looser ones stopped on collapsed timesteps as a standby began,
* where the step grows while the gated amplifiers' outputs drift (CI time)
* trtol: ngspice lowers it to 1 for the whole deck when an XSPICE device is present, and the
* bench keeps that. At 7 the run stopped at ss on a collapsed timestep 19 ns after the
* wake-up read: with SAEN low the sixteen amplifiers' X nodes rose together from 0 V, at
* 25 mV/ns and gaining (0.36 V) when the step, grown to 7.8 ns, collapsed (run h;
* doc/failures.md, 59).
set xtrtol=1
save v(pin_clk) v(pin_rst_n) v(ready) v(cal_fail) v(code0) v(code1) v(code2) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vdd) i(v.xtop.vpa) i(v.xtop.vps) i(v.xtop.vpd) i(v.xtop.vpc) v(xtop.saen) v(xtop.pre) v(xtop.wbl0) v(xtop.vdd_w) v(xtop.xarr.xcol0.rbl) v(xtop.xarr.xcol1.rbl) v(xtop.xarr.xcol2.rbl) v(xtop.xarr.xcol3.rbl) v(xtop.xarr.xcol4.rbl) v(xtop.xarr.xcol5.rbl) v(xtop.xarr.xcol6.rbl) v(xtop.xarr.xcol7.rbl) v(xtop.xarr.xcol8.rbl) v(xtop.xarr.xcol9.rbl) v(xtop.xarr.xcol10.rbl) v(xtop.xarr.xcol11.rbl) v(xtop.xarr.xcol12.rbl) v(xtop.xarr.xcol13.rbl) v(xtop.xarr.xcol14.rbl) v(xtop.xarr.xcol15.rbl) v(xtop.xrep.rbl)
run
wrdata standby.txt v(pin_clk) v(pin_rst_n) v(ready) v(cal_fail) v(code0) v(code1) v(code2) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) i(vdd) i(v.xtop.vpa) i(v.xtop.vps) i(v.xtop.vpd) i(v.xtop.vpc) v(xtop.saen) v(xtop.pre) v(xtop.wbl0) v(xtop.vdd_w) v(xtop.xarr.xcol0.rbl) v(xtop.xarr.xcol1.rbl) v(xtop.xarr.xcol2.rbl) v(xtop.xarr.xcol3.rbl) v(xtop.xarr.xcol4.rbl) v(xtop.xarr.xcol5.rbl) v(xtop.xarr.xcol6.rbl) v(xtop.xarr.xcol7.rbl) v(xtop.xarr.xcol8.rbl) v(xtop.xarr.xcol9.rbl) v(xtop.xarr.xcol10.rbl) v(xtop.xarr.xcol11.rbl) v(xtop.xarr.xcol12.rbl) v(xtop.xarr.xcol13.rbl) v(xtop.xarr.xcol14.rbl) v(xtop.xarr.xcol15.rbl) v(xtop.xrep.rbl)
.endc
.end
