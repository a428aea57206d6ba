victrip trim: precharge level per trim code on the column's own RBL, driven by ctrl's phases
* ------------------------------------------------------------------------------------------
* trim.sp    Precharge level, steps and PRE current per trim code
* ------------------------------------------------------------------------------------------
.include spice/ctrl.sp

* ---- supplies
VDD    VDD    0  {vdd}
VBENCH vbench 0  {vdd}                              $ the bench's own logic supply

* ---- stimulus: 100 MHz CLK, 100 ps edges, held high after edge 5 (45 ns)
* edge 3 (25 ns) is a write cycle: PRE falls, no wordline, the level is read
* edge 4 (35 ns) reads the stored 0 of word 0: resolve time
* edge 5 (45 ns) is a write cycle and CLK stays high: PRE off, SAEN on, the trip ramps and servo
VCLKS  clks   0  PWL(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd} 19.95n {vdd}
+                 20.05n 0 24.95n 0 25.05n {vdd} 29.95n {vdd} 30.05n 0 34.95n 0 35.05n {vdd}
+                 39.95n {vdd} 40.05n 0 44.95n 0 45.05n {vdd})
VWES   wes    0  PWL(0 {vdd} 31n {vdd} 31.1n 0 41n 0 41.1n {vdd})
XBCLK  CLK    clks   vbench 0  sg13g2_buf_4         $ CLK through a kit buffer
XBWE   WE     wes    vbench 0  sg13g2_buf_1
XBCE   CE     vbench vbench 0  sg13g2_buf_1         $ CE held high
XBRDY  READY  vbench vbench 0  sg13g2_buf_1         $ calibration done

* ---- ctrl's phase generator (replica enables low)
XPH    CLK CE WE READY 0 0 ga gab gd gdb PRE PREB SAEN ENR ENW WEN LE LEB
+      PRER PREBR SAENR RWLR VDD 0 ctrl_phase
XWL    VDD ENR RWL0 VDD 0 wl_driver                 $ word 0's wordline across the columns
CRWL   RWL0 0 6f                                    $ 7 more columns' read-access gates and wire

* ---- columns: codes 0..7 and a second code 3 for the trip servo
* each the drawn column's extraction, with its own RBL wiring
* cells 1..15 store 1 (write port held open on WBL = VDD, WBLB = 0); cell 0 stores 0 (.ic)
VSA0   vsa0  0  {vdd}                              $ amplifier's own supply branch
XC0    VDD 0 RWL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+      sao0 PRE PREB SAEN 0 0 0 VDD vsa0 0 column
CSAO0 sao0 0 2f                                    $ an output latch's input
VSA1   vsa1  0  {vdd}                              $ amplifier's own supply branch
XC1    VDD 0 RWL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+      sao1 PRE PREB SAEN VDD 0 0 VDD vsa1 0 column
CSAO1 sao1 0 2f                                    $ an output latch's input
VSA2   vsa2  0  {vdd}                              $ amplifier's own supply branch
XC2    VDD 0 RWL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+      sao2 PRE PREB SAEN 0 VDD 0 VDD vsa2 0 column
CSAO2 sao2 0 2f                                    $ an output latch's input
VSA3   vsa3  0  {vdd}                              $ amplifier's own supply branch
XC3    VDD 0 RWL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+      sao3 PRE PREB SAEN VDD VDD 0 VDD vsa3 0 column
CSAO3 sao3 0 2f                                    $ an output latch's input
VSA4   vsa4  0  {vdd}                              $ amplifier's own supply branch
XC4    VDD 0 RWL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+      sao4 PRE PREB SAEN 0 0 VDD VDD vsa4 0 column
CSAO4 sao4 0 2f                                    $ an output latch's input
VSA5   vsa5  0  {vdd}                              $ amplifier's own supply branch
XC5    VDD 0 RWL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+      sao5 PRE PREB SAEN VDD 0 VDD VDD vsa5 0 column
CSAO5 sao5 0 2f                                    $ an output latch's input
VSA6   vsa6  0  {vdd}                              $ amplifier's own supply branch
XC6    VDD 0 RWL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+      sao6 PRE PREB SAEN 0 VDD VDD VDD vsa6 0 column
CSAO6 sao6 0 2f                                    $ an output latch's input
VSA7   vsa7  0  {vdd}                              $ amplifier's own supply branch
XC7    VDD 0 RWL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+      sao7 PRE PREB SAEN VDD VDD VDD VDD vsa7 0 column
CSAO7 sao7 0 2f                                    $ an output latch's input
VSA8   vsa8  0  {vdd}                              $ amplifier's own supply branch
XC8    VDD 0 RWL0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      0 VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+      sao8 PRE PREB SAEN VDD VDD 0 VDD vsa8 0 column
CSAO8 sao8 0 2f                                    $ an output latch's input

* ---- the other seven columns: their amplifiers and their wiring on PRE, PREB and SAEN
* (benches/sa_loads.sp), at code 3
.include benches/sa_loads.sp
XL0    PRE PREB SAEN VDD VDD 0 VDD 0 sa_load
XL1    PRE PREB SAEN VDD VDD 0 VDD 0 sa_load
XL2    PRE PREB SAEN VDD VDD 0 VDD 0 sa_load
XL3    PRE PREB SAEN VDD VDD 0 VDD 0 sa_load
XL4    PRE PREB SAEN VDD VDD 0 VDD 0 sa_load
XL5    PRE PREB SAEN VDD VDD 0 VDD 0 sa_load
XL6    PRE PREB SAEN VDD VDD 0 VDD 0 sa_load

* ---- trip point: codes 0..7 ramped from 48 ns at about 2 mV/ns (130 nA into the drawn
* column's 57 fF at code 3), where SAO falls; the second code 3 swept by the servo to its
* static switching threshold, X = RBL (benches/trip_servo.sp)
IR0    xc0.rbl 0 PWL(0 0 48n 0 48.1n 130n)
IR1    xc1.rbl 0 PWL(0 0 48n 0 48.1n 130n)
IR2    xc2.rbl 0 PWL(0 0 48n 0 48.1n 130n)
IR3    xc3.rbl 0 PWL(0 0 48n 0 48.1n 130n)
IR4    xc4.rbl 0 PWL(0 0 48n 0 48.1n 130n)
IR5    xc5.rbl 0 PWL(0 0 48n 0 48.1n 130n)
IR6    xc6.rbl 0 PWL(0 0 48n 0 48.1n 130n)
IR7    xc7.rbl 0 PWL(0 0 48n 0 48.1n 130n)
.include benches/trip_servo.sp
XSERVO xc8.rbl xc8.xsa_x trip_servo ton=48n
* ---- word 0 stores 0 in every column
.ic v(xc0.xc0_q)=0 v(xc0.xc0_qb)={vdd} v(xc1.xc0_q)=0 v(xc1.xc0_qb)={vdd} v(xc2.xc0_q)=0 v(xc2.xc0_qb)={vdd}
.ic v(xc3.xc0_q)=0 v(xc3.xc0_qb)={vdd} v(xc4.xc0_q)=0 v(xc4.xc0_qb)={vdd} v(xc5.xc0_q)=0 v(xc5.xc0_qb)={vdd}
.ic v(xc6.xc0_q)=0 v(xc6.xc0_qb)={vdd} v(xc7.xc0_q)=0 v(xc7.xc0_qb)={vdd} v(xc8.xc0_q)=0 v(xc8.xc0_qb)={vdd}

* ---- analysis
* reltol 1e-3 and a 200p cap: levels within 0.3 mV of 1e-4 and 100p at tt, 2x faster (CI time)
.tran 200p 400n
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
option reltol=1e-3
save v(clk) v(pre) v(preb) v(saen) v(rwl0) v(xc0.rbl) v(sao0) i(vsa0) v(xc1.rbl) v(sao1) i(vsa1) v(xc2.rbl) v(sao2) i(vsa2) v(xc3.rbl) v(sao3) i(vsa3) v(xc4.rbl) v(sao4) i(vsa4) v(xc5.rbl) v(sao5) i(vsa5) v(xc6.rbl) v(sao6) i(vsa6) v(xc7.rbl) v(sao7) i(vsa7) v(xc8.rbl) v(sao8) i(vsa8) v(xc8.xsa_x)
run
wrdata trim.txt v(clk) v(pre) v(preb) v(saen) v(rwl0) v(xc0.rbl) v(sao0) i(vsa0) v(xc1.rbl) v(sao1) i(vsa1) v(xc2.rbl) v(sao2) i(vsa2) v(xc3.rbl) v(sao3) i(vsa3) v(xc4.rbl) v(sao4) i(vsa4) v(xc5.rbl) v(sao5) i(vsa5) v(xc6.rbl) v(sao6) i(vsa6) v(xc7.rbl) v(sao7) i(vsa7) v(xc8.rbl) v(sao8) i(vsa8) v(xc8.xsa_x)
.endc
.end
