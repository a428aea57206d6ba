victrip mats: calibrate at the corner, then MATS+ over all 16 words and an address hop
* The whole macro as transistors, with the calibration logic in Icarus through d_cosim.
* Program (meas/patterns.py): RST_N rises at 12 ns, accesses start at edge 21 (calibration
* takes at most 20 cycles); MATS+ {w0; up(r0,w1); down(r1,w0)}, then writes and reads between
* words whose addresses differ in every bit, with alternating data (design review R1, R3).
* Every read is judged by meas/mats.py on Q at 9 ns after its edge: after the output latch has
* closed, as a user holding Q until the next read sees it. 512 MATS+ bits; missing is wrong.
.include spice/victrip.sp
.include build/stim/mats.sp

.include benches/top_fixture.sp

.options klu
.tran 100p {tstop} uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* ngspice lowers trtol to 1 for the whole deck when an XSPICE device is present; 7 (its
* default) moved cal_margin's margin by 1 mV and took 30 % less time.
set xtrtol=7
save v(pin_clk) v(pin_rst_n) v(ready) v(cal_fail) v(code0) v(code1) v(code2) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
run
wrdata mats.txt v(pin_clk) v(pin_rst_n) v(ready) v(cal_fail) v(code0) v(code1) v(code2) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
.endc
.end
