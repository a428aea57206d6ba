victrip sa_startup: the precharge clamp reached from RBL = 0 and from RBL = VDD
* ------------------------------------------------------------------------------------------
* sa_startup.sp    Precharge start-up from both rails, codes 1..7
* ------------------------------------------------------------------------------------------
* PRE is the shortest precharge the macro makes, the first access after standby: CE rises
* 5 ns before the first CLK edge (4.46 ns of PRE at ss), with sixteen amplifiers on PRE.
.include spice/ctrl.sp

* ---- supplies
VDD    VDD    0  {vdd}
VBENCH vbench 0  {vdd}                              $ the bench's own logic supply

* ---- stimulus: CLK stopped low (standby), CE rises at 1 ns, the first edge at 6 ns
VCLKS  clks   0  PWL(0 0 5.95n 0 6.05n {vdd})
VCES   ces    0  PWL(0 0 0.95n 0 1.05n {vdd})
XBCLK  CLK    clks   vbench 0  sg13g2_buf_4         $ CLK through a kit buffer
XBCE   CE     ces    vbench 0  sg13g2_buf_1
XBWE   WE     0      vbench 0  sg13g2_buf_1         $ a read
XBRDY  READY  vbench vbench 0  sg13g2_buf_1         $ calibration done

* ---- ctrl's phase generator (replica enables low)
XPH    CLK CE WE READY 0 0 ga gab gd gdb PRE PREB SAEN ENR ENW WEN LE LEB
+      PRER PREBR SAENR RWLR VDD 0 ctrl_phase

* ---- columns (the drawn column's extraction): codes 1..7, the codes calibration can use
* XCl from 0 V (a bit line a read-0 has just discharged), XCh from VDD (a floated-up line).
* Cells hold 0 (QB = 1, the read driver on: the worst leakage), forced through the write
* port; every wordline off.
XCl1   0 VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+      saol1 PRE PREB SAEN VDD 0 0 VDD VDD 0 column
CSAOl1 saol1 0 2f                                   $ an output latch's input
XCl2   0 VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+      saol2 PRE PREB SAEN 0 VDD 0 VDD VDD 0 column
CSAOl2 saol2 0 2f                                   $ an output latch's input
XCl3   0 VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+      saol3 PRE PREB SAEN VDD VDD 0 VDD VDD 0 column
CSAOl3 saol3 0 2f                                   $ an output latch's input
XCl4   0 VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+      saol4 PRE PREB SAEN 0 0 VDD VDD VDD 0 column
CSAOl4 saol4 0 2f                                   $ an output latch's input
XCl5   0 VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+      saol5 PRE PREB SAEN VDD 0 VDD VDD VDD 0 column
CSAOl5 saol5 0 2f                                   $ an output latch's input
XCl6   0 VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+      saol6 PRE PREB SAEN 0 VDD VDD VDD VDD 0 column
CSAOl6 saol6 0 2f                                   $ an output latch's input
XCl7   0 VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+      saol7 PRE PREB SAEN VDD VDD VDD VDD VDD 0 column
CSAOl7 saol7 0 2f                                   $ an output latch's input
XCh1   0 VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+      saoh1 PRE PREB SAEN VDD 0 0 VDD VDD 0 column
CSAOh1 saoh1 0 2f                                   $ an output latch's input
XCh2   0 VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+      saoh2 PRE PREB SAEN 0 VDD 0 VDD VDD 0 column
CSAOh2 saoh2 0 2f                                   $ an output latch's input
XCh3   0 VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+      saoh3 PRE PREB SAEN VDD VDD 0 VDD VDD 0 column
CSAOh3 saoh3 0 2f                                   $ an output latch's input
XCh4   0 VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+      saoh4 PRE PREB SAEN 0 0 VDD VDD VDD 0 column
CSAOh4 saoh4 0 2f                                   $ an output latch's input
XCh5   0 VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+      saoh5 PRE PREB SAEN VDD 0 VDD VDD VDD 0 column
CSAOh5 saoh5 0 2f                                   $ an output latch's input
XCh6   0 VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+      saoh6 PRE PREB SAEN 0 VDD VDD VDD VDD 0 column
CSAOh6 saoh6 0 2f                                   $ an output latch's input
XCh7   0 VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+      saoh7 PRE PREB SAEN VDD VDD VDD VDD VDD 0 column
CSAOh7 saoh7 0 2f                                   $ an output latch's input

* ---- the other two columns: their amplifiers and their wiring on PRE, PREB and SAEN
* (benches/sa_loads.sp), at code 3
.include benches/sa_loads.sp
XX0    PRE PREB SAEN VDD VDD 0 VDD 0 sa_load
XX1    PRE PREB SAEN VDD VDD 0 VDD 0 sa_load

* ---- start states: each RBL held at 0 V or at VDD by an ideal switch until 1.5 ns, 0.6 ns
* before PRE rises. The run starts with uic (the operating point with the bit lines held by
* .ic failed at tt, timestep too small), so every other node settles in the first ns first.
VHOLD  hold   0  PWL(0 {vdd} 1.5n {vdd} 1.55n 0)
.model hold sw vt={vdd/2} vh=0 ron=100 roff=1e13
SL1    xcl1.rbl 0   hold 0 hold
SH1    xch1.rbl VDD hold 0 hold
SL2    xcl2.rbl 0   hold 0 hold
SH2    xch2.rbl VDD hold 0 hold
SL3    xcl3.rbl 0   hold 0 hold
SH3    xch3.rbl VDD hold 0 hold
SL4    xcl4.rbl 0   hold 0 hold
SH4    xch4.rbl VDD hold 0 hold
SL5    xcl5.rbl 0   hold 0 hold
SH5    xch5.rbl VDD hold 0 hold
SL6    xcl6.rbl 0   hold 0 hold
SH6    xch6.rbl VDD hold 0 hold
SL7    xcl7.rbl 0   hold 0 hold
SH7    xch7.rbl VDD hold 0 hold
.ic v(xcl1.rbl)=0 v(xch1.rbl)={vdd} v(xcl2.rbl)=0 v(xch2.rbl)={vdd}
.ic v(xcl3.rbl)=0 v(xch3.rbl)={vdd} v(xcl4.rbl)=0 v(xch4.rbl)={vdd}
.ic v(xcl5.rbl)=0 v(xch5.rbl)={vdd} v(xcl6.rbl)=0 v(xch6.rbl)={vdd}
.ic v(xcl7.rbl)=0 v(xch7.rbl)={vdd}

* ---- analysis
.tran 20p 7n uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(pre) v(xcl1.rbl) v(xch1.rbl) v(xcl2.rbl) v(xch2.rbl) v(xcl3.rbl) v(xch3.rbl) v(xcl4.rbl) v(xch4.rbl) v(xcl5.rbl) v(xch5.rbl) v(xcl6.rbl) v(xch6.rbl) v(xcl7.rbl) v(xch7.rbl)
run
wrdata sa_startup.txt v(clk) v(pre) v(xcl1.rbl) v(xch1.rbl) v(xcl2.rbl) v(xch2.rbl) v(xcl3.rbl) v(xch3.rbl) v(xcl4.rbl) v(xch4.rbl) v(xcl5.rbl) v(xch5.rbl) v(xcl6.rbl) v(xch6.rbl) v(xcl7.rbl) v(xch7.rbl)
.endc
.end
