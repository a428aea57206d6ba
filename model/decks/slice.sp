victrip model: the read path of one bit, transistors, for the access the model is held to
* ------------------------------------------------------------------------------------------
* slice.sp    CLK to Q through one extracted column
* ------------------------------------------------------------------------------------------
* ctrl's phase generator, the decoder and wordline drivers, the drawn column's extraction, an
* output latch and its Q buffer into 10 fF, at the calibrated code (b0..b2). The other 15
* columns are their loads on RWL, PRE, PREB, LE and LEB. A0 to A3 come straight from kit
* buffers: in the macro ctrl's latches hold them through the high phase, and the address
* settles in the low phase, off the access path. Word 0 stores 0, word 1 stores 1, words 2
* to 15 store 0. Reads at edges 0 to 2 (5, 15, 25 ns): words 1, 0, 1, so Q falls at edge 1
* and rises at edge 2. Supplies apart: VDDC ctrl, VDDD decoder, VDDO the output latch.

* ---- supplies
VDD    VDD    0  {vdd}
VDDSA  VDDSA  0  {vdd}
VDDC   VDDC   0  {vdd}
VDDD   VDDD   0  {vdd}
VDDO   VDDO   0  {vdd}
VBENCH vbench 0  {vdd}
VT0    T0     0  {b0*vdd}
VT1    T1     0  {b1*vdd}
VT2    T2     0  {b2*vdd}

* ---- stimulus through kit buffers: 100 MHz, 100 ps edges, A0 set up 4 ns before each edge
VCLKS  clks   0  PWL(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd}
+                 19.95n {vdd} 20.05n 0 24.95n 0 25.05n {vdd} 29.95n {vdd} 30.05n 0)
VA0S   a0s    0  PWL(0 {vdd} 11n {vdd} 11.1n 0 21n 0 21.1n {vdd})
XBCLK  pin_clk clks   vbench 0  sg13g2_buf_4
XBA0   A0     a0s    vbench 0  sg13g2_buf_1
XBCE   CE     vbench vbench 0  sg13g2_buf_1
XBRDY  READY  vbench vbench 0  sg13g2_buf_1
XBWE   WE     0      vbench 0  sg13g2_buf_1

* ---- ctrl's phase generator, decoder, column, output latch
XPH    pin_clk CE WE READY 0 0 ga gab gd gdb PRE PREB SAEN ENR ENW WEN LAT LATB
+      prer prebr saenr rwlr VDDC 0 ctrl_phase
XDEC   A0 0 0 0 ENR ENW RWL0 RWL1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13
+      rwl14 rwl15 wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13
+      wwl14 wwl15 VDDD 0 decoder
XCOL   VDD VDD RWL0 RWL1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      SAO PRE PREB SAEN T0 T1 T2 VDD VDDSA 0 column
XOL    SAO LAT LATB Q VDDO 0 outlatch

* ---- loads: the other 15 columns and output latches
CRWL0  RWL0   0  12f                               $ read-access gates and wire
CRWL1  RWL1   0  12f
CPRE   PRE    0  120f                              $ amplifiers' PRE gates and wire
CPREB  PREB   0  165f                              $ amplifiers' PREB gates and wire
CLAT   LAT    0  10f                               $ latches' clocked gates
CLATB  LATB   0  10f
CQ     Q      0  10f

* ---- stored words: cell 1 holds 1, the others 0
.ic v(xcol.xc0_q)=0 v(xcol.xc1_q)={vdd} v(xcol.xc2_q)=0 v(xcol.xc3_q)=0 v(xcol.xc4_q)=0 v(xcol.xc5_q)=0
.ic v(xcol.xc6_q)=0 v(xcol.xc7_q)=0 v(xcol.xc8_q)=0 v(xcol.xc9_q)=0 v(xcol.xc10_q)=0 v(xcol.xc11_q)=0
.ic v(xcol.xc12_q)=0 v(xcol.xc13_q)=0 v(xcol.xc14_q)=0 v(xcol.xc15_q)=0

* ---- analysis: read_access's settings (reltol 1e-4, 200 ps step cap)
.tran 200p 32n
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
option reltol=1e-3
run
wrdata slice.txt v(pin_clk) v(pre) v(rwl0) v(rwl1) v(lat) v(sao) v(q) v(xcol.rbl) i(vddc) i(vddd) i(vddo)
.endc
.end
