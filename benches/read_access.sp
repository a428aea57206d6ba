victrip read_access: calibrate, then clock-to-Q of rising and falling reads into 10 fF
* Program (meas/patterns.py): after calibration, write FFFF to word 5 and 0000 to word A, then
* read 5, A, 5, A: every Q bit rises and falls twice. meas/read_access.py prints
* t_access_ns, the worst CLK-rise-to-Q delay (50 % to 50 %, the last crossing of the cycle),
* of rising and falling Q; pre_to_rwl_ps, PRE's fall to the selected RWL's rise at each read
* edge (design review, R2: PRE falls at most 150 ps before RWL reaches half VDD, never after);
* latch_to_pre_ps, the output latch enable's fall to PRE's rise at the CLK fall after a read
* followed by another read (R3: the latch has closed before the bit lines are precharged).
.include spice/victrip.sp
.include build/stim/read_access.sp
.include benches/top_fixture.sp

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
