victrip drift: calibrate at 1.1 vdd, step the supply to 0.9 vdd, read a 0 and a 1
* ------------------------------------------------------------------------------------------
* drift.sp    Margin after a supply step since calibration
* ------------------------------------------------------------------------------------------
* cal_margin's circuit on a supply that falls from 1.1 vdd to 0.9 vdd after calibration,
* VDDD and the input buffers with it.
.include spice/ctrl.sp
.include spice/replica_column.sp
.include spice/decoder.sp
.include spice/victrip_cal.sp
* stimulus: edge 21 reads word 1 (a stored 0), edge 22 word 0 (a stored 1); CLK then stays
* high for the trip servo
.include build/stim/drift.sp

* ---- supply: 1.1 vdd until 165 ns (READY by then), 0.9 vdd from 185 ns
.param vcal={1.1*vdd} vrun={0.9*vdd}
VDD  VDD  0 PWL(0 {vcal} 165n {vcal} 185n {vrun})
VDDD VDDD 0 PWL(0 {vcal} 165n {vcal} 185n {vrun})

* ---- inputs through kit buffers on the same supply
XBCLK clkx CLK   VDD 0 sg13g2_buf_4
XBRST rstx RST_N VDD 0 sg13g2_buf_1
XBCE  cex  CE    VDD 0 sg13g2_buf_1
XBA0  a0x  A0    VDD 0 sg13g2_buf_1
XBWE  wex  WE    VDD 0 sg13g2_buf_1

* ---- ctrl's phase generator, the address latch, the calibration logic
XPH clkx cex wex READY PRE_R EVAL_R ga gab gd gdb PRE PREB SAEN ENR ENW WEN LE LEB
+ PRER PREBR SAENR RWLR VDD 0 ctrl_phase
XLA0 a0x ga gab aq0 VDD 0 dlat
XCAL clkx rstx REPOUT PRE_R EVAL_R T0 T1 T2 READY CAL_FAIL VDDD 0 victrip_cal_a
XREP RWLR PRER PREBR SAENR T0 T1 T2 REPOUT VDD VDD 0 replica_column

* ---- wordlines 0 and 1 through the decoder on ctrl's ENR
XDEC aq0 0 0 0 ENR ENW RWL0 RWL1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 VDD 0 decoder
CRWL0 RWL0 0 12f                                   $ 15 more columns' read-access gates and the wire
CRWL1 RWL1 0 12f

* ---- the data column: word 0 holds 1, words 1-15 hold 0
XCOL VDD VDD RWL0 RWL1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ SAO PRE PREB SAEN T0 T1 T2 VDD VDD 0 column
CSAO SAO 0 2f                                      $ an output latch's input
* the other 15 columns: their amplifiers and their wiring on PRE, PREB and SAEN, as in
* cal_margin (benches/sa_loads.sp)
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

* ---- trip point: the servo from ttrip, half a period after the second read's edge, to the
* static switching threshold of the data column's inverter (benches/trip_servo.sp)
.include benches/trip_servo.sp
XSERVO xcol.rbl xcol.xsa_x trip_servo ton={ttrip}
* ---- analysis
.tran 100p {tstop} uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
* trtol 1, as ngspice sets it with an XSPICE device present: cal_margin's deck stopped at 7
* with the replica's wider offset device (benches/cal_margin.sp)
set xtrtol=1
* reltol 1e-3 against the project's 1e-4: margin 0.16 mV apart at tt, 1.56x faster
option reltol=1e-3
save v(clkx) v(rstx) v(ready) v(cal_fail) v(t0) v(t1) v(t2) v(rwl0) v(rwl1) v(xcol.rbl) v(sao) v(pre) v(vdd) v(xcol.xsa_x)
run
wrdata drift.txt v(clkx) v(rstx) v(ready) v(cal_fail) v(t0) v(t1) v(t2) v(rwl0) v(rwl1) v(xcol.rbl) v(sao) v(pre) v(vdd) v(xcol.xsa_x)
.endc
.end
