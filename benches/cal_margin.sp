victrip cal_margin: calibrate the replica, then the margin of a data column read in a read's own timing
* ------------------------------------------------------------------------------------------
* cal_margin.sp    Calibration, then a data column's read-1 margin
* ------------------------------------------------------------------------------------------
* ctrl's phase generator and the decoder's wordline path time the read, as in the macro; the
* calibration logic runs in Icarus through d_cosim.
.include spice/ctrl.sp
.include spice/replica_column.sp
.include spice/decoder.sp
.include spice/victrip_cal.sp
* stimulus: edge 13 reads word 0, a stored 1 over fifteen 0s; CLK then stays high, so PRE
* stays off and SAEN and the wordline stay on
.include build/stim/cal_margin.sp

* ---- supplies
VDD    VDD    0  {vdd}
VDDD   VDDD   0  {vdd}
VBENCH vbench 0  {vdd}                             $ input buffers only

* ---- inputs through kit buffers on a bench supply
XBCLK clkx CLK   vbench 0 sg13g2_buf_4
XBRST rstx RST_N vbench 0 sg13g2_buf_1
XBCE  cex  CE    vbench 0 sg13g2_buf_1
XBWE  wex  WE    vbench 0 sg13g2_buf_1

* ---- ctrl's phase generator, the calibration logic, the replica
XPH clkx cex wex READY PRE_R EVAL_R ga gab gd gdb PRE PREB SAEN ENR ENW WEN LE LEB
+ PRER PREBR SAENR RWLR VDD 0 ctrl_phase
XCAL clkx rstx REPOUT PRE_R EVAL_R T0 T1 T2 READY CAL_FAIL VDDD 0 victrip_cal_a
XREP RWLR PRER PREBR SAENR T0 T1 T2 REPOUT VDD VDD 0 replica_column

* ---- wordline: word 0 through the decoder on ctrl's ENR, as in the macro
XDEC 0 0 0 0 ENR ENW RWL0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 VDD 0 decoder
CRWL RWL0 0 12f                                    $ 15 more columns' read-access gates and the wire

* ---- the data column
XCOL VDD VDD RWL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ SAO PRE PREB SAEN T0 T1 T2 VDD VDD 0 column
CSAO SAO 0 2f                                      $ an output latch's input
* the other 15 columns: their amplifiers and their wiring on PRE, PREB and SAEN, so that
* the data column sees the macro's edges (benches/sa_loads.sp)
.include benches/sa_loads.sp
XL1  PRE PREB SAEN T0 T1 T2 VDD 0 sa_load
XL2  PRE PREB SAEN T0 T1 T2 VDD 0 sa_load
XL3  PRE PREB SAEN T0 T1 T2 VDD 0 sa_load
XL4  PRE PREB SAEN T0 T1 T2 VDD 0 sa_load
XL5  PRE PREB SAEN T0 T1 T2 VDD 0 sa_load
XL6  PRE PREB SAEN T0 T1 T2 VDD 0 sa_load
XL7  PRE PREB SAEN T0 T1 T2 VDD 0 sa_load
XL8  PRE PREB SAEN T0 T1 T2 VDD 0 sa_load
XL9  PRE PREB SAEN T0 T1 T2 VDD 0 sa_load
XL10 PRE PREB SAEN T0 T1 T2 VDD 0 sa_load
XL11 PRE PREB SAEN T0 T1 T2 VDD 0 sa_load
XL12 PRE PREB SAEN T0 T1 T2 VDD 0 sa_load
XL13 PRE PREB SAEN T0 T1 T2 VDD 0 sa_load
XL14 PRE PREB SAEN T0 T1 T2 VDD 0 sa_load
XL15 PRE PREB SAEN T0 T1 T2 VDD 0 sa_load

* ---- trip point: from ttrip (half a period after the read edge, where the macro's output
* latch closes) the servo sweeps RBL down to the static switching threshold of the data
* column's inverter, X = RBL (benches/trip_servo.sp)
.include benches/trip_servo.sp
XSERVO xcol.rbl xcol.xsa_x trip_servo ton={ttrip}

* ---- analysis
* read at edge 13 (calibrations up to code 4; the planted replica fault lands on code 4 at
* sf): margin within 0.02 mV of the read at edge 15 at tt, ff and sf, 28 against 32 s a run.
* step cap 400p: margin within 0.4 mV of a 200p cap at tt, ss and ff,
* about 1.3x faster; 500p stopped one mismatch run on a collapsed timestep (CI time, Levers)
.tran 400p {tstop} uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* trtol: ngspice lowers it to 1 for the whole deck when an XSPICE device is present, and the
* bench keeps that. 7 took a third less time, but with the replica's wider offset device it
* stopped at tt 1.08 V 70 C on a collapsed timestep 0.43 ns after CLK's fall, where PRER and
* SAENR rise together and lift the replica's X to 13 mV over VDD (run tsx); 1 runs through
* there and moves the margin by under 1 mV at ss and ff (runs tsx/sC, fC).
set xtrtol=1
* reltol 1e-3 against the project's 1e-4: margin 0.16 mV apart at tt, 1.56x faster (CI time).
option reltol=1e-3
save v(preb) v(clkx) v(rstx) v(ready) v(cal_fail) v(t0) v(t1) v(t2) v(rwl0) v(xcol.rbl) v(sao) v(repout) v(xrep.rbl) v(pre) v(prer) v(rwlr) v(xcol.xsa_x)
run
wrdata cal_margin.txt v(clkx) v(rstx) v(ready) v(cal_fail) v(t0) v(t1) v(t2) v(rwl0) v(xcol.rbl) v(sao) v(repout) v(xrep.rbl) v(pre) v(prer) v(rwlr) v(xcol.xsa_x) v(preb)
.endc
.end
