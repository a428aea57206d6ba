victrip read_access: calibrate, then clock-to-Q of rising and falling reads into 10 fF
* ------------------------------------------------------------------------------------------
* read_access.sp    Clock-to-Q of rising and falling reads
* ------------------------------------------------------------------------------------------
* Program in meas/patterns.py: FFFF to word 5 and 0000 to word A, then reads of 5, A, 5, A,
* so every Q bit rises and falls twice.
.include spice/victrip.sp
.include build/stim/read_access.sp
.include benches/top_fixture.sp

* ---- analysis
.options klu
* step cap 200p: access 4.5945 ns at ss 70 C against 4.5883 with 100p, 1.1x faster (CI time)
.tran 200p {tstop} uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* ngspice lowers trtol to 1 for the whole deck when an XSPICE device is present; 7 (its
* default) moved cal_margin's margin by 1 mV and took 30 % less time.
set xtrtol=7
save v(pin_clk) v(pin_rst_n) v(ready) v(cal_fail) v(code0) v(code1) v(code2) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xtop.pre) v(xtop.xctl.le) v(xtop.rwl5) v(xtop.rwl10) v(xtop.sao0) v(xtop.sao1) v(xtop.xctl.xph.late) v(xtop.xctl.xph.enrb) v(xtop.xarr.xcol0.rbl)
run
wrdata read_access.txt v(pin_clk) v(pin_rst_n) v(ready) v(cal_fail) v(code0) v(code1) v(code2) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15) v(xtop.pre) v(xtop.xctl.le) v(xtop.rwl5) v(xtop.rwl10) v(xtop.sao0) v(xtop.sao1) v(xtop.xctl.xph.late) v(xtop.xctl.xph.enrb) v(xtop.xarr.xcol0.rbl)
.endc
.end
