victrip model: precharge level and PRE current against the code, drawn column and replica
* ------------------------------------------------------------------------------------------
* levels.sp    Levels of data and replica columns against the trim code
* ------------------------------------------------------------------------------------------
* Data columns are the drawn column's extraction (with its PRE and RBL wiring), replica
* columns spice/replica_column.sp, at codes 0..7. PRE through a kit inv_8 and PREB through a
* kit buf_8 (the drivers whose edges ctrl copies) on 16 amplifiers' load, the replicas' PRE
* through a kit inv_1 and buf_1 each, as ctrl_phase drives it. PRE falls 5 ns after the
* start, from a precharge held since the operating point; no wordline rises. The level of
* each RBL is taken once PRE is off, until half a period after the edge.

* ---- supplies and controls
VDD    VDD    0     {vdd}
VBENCH vbench 0     {vdd}
VSAEN  SAEN   0     {vdd}
VPX    pxs    0     PWL(0 0 5n 0 5.1n {vdd})
XBPX   px     pxs   vbench 0  sg13g2_buf_2
XPRE   PRE    px    VDD    0  sg13g2_inv_8
XPREB  PREB   px    VDD    0  sg13g2_buf_8

* ---- data columns: the drawn column's extraction at codes 0..7, every cell holding 0
VD0   vd0    0     {vdd}                           $ amplifier's own supply
XD0   VDD VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      sd0 PRE PREB SAEN 0   0   0   VDD vd0 0 column
CSD0  sd0    0     2f                              $ an output latch's input
VD1   vd1    0     {vdd}                           $ amplifier's own supply
XD1   VDD VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      sd1 PRE PREB SAEN VDD 0   0   VDD vd1 0 column
CSD1  sd1    0     2f                              $ an output latch's input
VD2   vd2    0     {vdd}                           $ amplifier's own supply
XD2   VDD VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      sd2 PRE PREB SAEN 0   VDD 0   VDD vd2 0 column
CSD2  sd2    0     2f                              $ an output latch's input
VD3   vd3    0     {vdd}                           $ amplifier's own supply
XD3   VDD VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      sd3 PRE PREB SAEN VDD VDD 0   VDD vd3 0 column
CSD3  sd3    0     2f                              $ an output latch's input
VD4   vd4    0     {vdd}                           $ amplifier's own supply
XD4   VDD VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      sd4 PRE PREB SAEN 0   0   VDD VDD vd4 0 column
CSD4  sd4    0     2f                              $ an output latch's input
VD5   vd5    0     {vdd}                           $ amplifier's own supply
XD5   VDD VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      sd5 PRE PREB SAEN VDD 0   VDD VDD vd5 0 column
CSD5  sd5    0     2f                              $ an output latch's input
VD6   vd6    0     {vdd}                           $ amplifier's own supply
XD6   VDD VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      sd6 PRE PREB SAEN 0   VDD VDD VDD vd6 0 column
CSD6  sd6    0     2f                              $ an output latch's input
VD7   vd7    0     {vdd}                           $ amplifier's own supply
XD7   VDD VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      sd7 PRE PREB SAEN VDD VDD VDD VDD vd7 0 column
CSD7  sd7    0     2f                              $ an output latch's input
CPRE   PRE    0     64f                             $ 8 more amplifiers' PRE gates and wire
CPREB  PREB   0     88f                             $ and their PREB gates and wire

* ---- replica columns at codes 0..7, each with its own PRE drivers as ctrl gives them
XPR0  prer0 px VDD 0 sg13g2_inv_1
XPBR0 prebr0 px VDD 0 sg13g2_buf_1
XR0   0 prer0 prebr0 SAEN 0   0   0   sr0 VDD VDD 0 replica_column
XPR1  prer1 px VDD 0 sg13g2_inv_1
XPBR1 prebr1 px VDD 0 sg13g2_buf_1
XR1   0 prer1 prebr1 SAEN VDD 0   0   sr1 VDD VDD 0 replica_column
XPR2  prer2 px VDD 0 sg13g2_inv_1
XPBR2 prebr2 px VDD 0 sg13g2_buf_1
XR2   0 prer2 prebr2 SAEN 0   VDD 0   sr2 VDD VDD 0 replica_column
XPR3  prer3 px VDD 0 sg13g2_inv_1
XPBR3 prebr3 px VDD 0 sg13g2_buf_1
XR3   0 prer3 prebr3 SAEN VDD VDD 0   sr3 VDD VDD 0 replica_column
XPR4  prer4 px VDD 0 sg13g2_inv_1
XPBR4 prebr4 px VDD 0 sg13g2_buf_1
XR4   0 prer4 prebr4 SAEN 0   0   VDD sr4 VDD VDD 0 replica_column
XPR5  prer5 px VDD 0 sg13g2_inv_1
XPBR5 prebr5 px VDD 0 sg13g2_buf_1
XR5   0 prer5 prebr5 SAEN VDD 0   VDD sr5 VDD VDD 0 replica_column
XPR6  prer6 px VDD 0 sg13g2_inv_1
XPBR6 prebr6 px VDD 0 sg13g2_buf_1
XR6   0 prer6 prebr6 SAEN 0   VDD VDD sr6 VDD VDD 0 replica_column
XPR7  prer7 px VDD 0 sg13g2_inv_1
XPBR7 prebr7 px VDD 0 sg13g2_buf_1
XR7   0 prer7 prebr7 SAEN VDD VDD VDD sr7 VDD VDD 0 replica_column

.ic v(xd0.xc0_q)=0 v(xd0.xc1_q)=0 v(xd0.xc2_q)=0 v(xd0.xc3_q)=0 v(xd0.xc4_q)=0 v(xd0.xc5_q)=0 v(xd0.xc6_q)=0 v(xd0.xc7_q)=0 v(xd0.xc8_q)=0 v(xd0.xc9_q)=0 v(xd0.xc10_q)=0 v(xd0.xc11_q)=0 v(xd0.xc12_q)=0 v(xd0.xc13_q)=0 v(xd0.xc14_q)=0 v(xd0.xc15_q)=0
.ic v(xd1.xc0_q)=0 v(xd1.xc1_q)=0 v(xd1.xc2_q)=0 v(xd1.xc3_q)=0 v(xd1.xc4_q)=0 v(xd1.xc5_q)=0 v(xd1.xc6_q)=0 v(xd1.xc7_q)=0 v(xd1.xc8_q)=0 v(xd1.xc9_q)=0 v(xd1.xc10_q)=0 v(xd1.xc11_q)=0 v(xd1.xc12_q)=0 v(xd1.xc13_q)=0 v(xd1.xc14_q)=0 v(xd1.xc15_q)=0
.ic v(xd2.xc0_q)=0 v(xd2.xc1_q)=0 v(xd2.xc2_q)=0 v(xd2.xc3_q)=0 v(xd2.xc4_q)=0 v(xd2.xc5_q)=0 v(xd2.xc6_q)=0 v(xd2.xc7_q)=0 v(xd2.xc8_q)=0 v(xd2.xc9_q)=0 v(xd2.xc10_q)=0 v(xd2.xc11_q)=0 v(xd2.xc12_q)=0 v(xd2.xc13_q)=0 v(xd2.xc14_q)=0 v(xd2.xc15_q)=0
.ic v(xd3.xc0_q)=0 v(xd3.xc1_q)=0 v(xd3.xc2_q)=0 v(xd3.xc3_q)=0 v(xd3.xc4_q)=0 v(xd3.xc5_q)=0 v(xd3.xc6_q)=0 v(xd3.xc7_q)=0 v(xd3.xc8_q)=0 v(xd3.xc9_q)=0 v(xd3.xc10_q)=0 v(xd3.xc11_q)=0 v(xd3.xc12_q)=0 v(xd3.xc13_q)=0 v(xd3.xc14_q)=0 v(xd3.xc15_q)=0
.ic v(xd4.xc0_q)=0 v(xd4.xc1_q)=0 v(xd4.xc2_q)=0 v(xd4.xc3_q)=0 v(xd4.xc4_q)=0 v(xd4.xc5_q)=0 v(xd4.xc6_q)=0 v(xd4.xc7_q)=0 v(xd4.xc8_q)=0 v(xd4.xc9_q)=0 v(xd4.xc10_q)=0 v(xd4.xc11_q)=0 v(xd4.xc12_q)=0 v(xd4.xc13_q)=0 v(xd4.xc14_q)=0 v(xd4.xc15_q)=0
.ic v(xd5.xc0_q)=0 v(xd5.xc1_q)=0 v(xd5.xc2_q)=0 v(xd5.xc3_q)=0 v(xd5.xc4_q)=0 v(xd5.xc5_q)=0 v(xd5.xc6_q)=0 v(xd5.xc7_q)=0 v(xd5.xc8_q)=0 v(xd5.xc9_q)=0 v(xd5.xc10_q)=0 v(xd5.xc11_q)=0 v(xd5.xc12_q)=0 v(xd5.xc13_q)=0 v(xd5.xc14_q)=0 v(xd5.xc15_q)=0
.ic v(xd6.xc0_q)=0 v(xd6.xc1_q)=0 v(xd6.xc2_q)=0 v(xd6.xc3_q)=0 v(xd6.xc4_q)=0 v(xd6.xc5_q)=0 v(xd6.xc6_q)=0 v(xd6.xc7_q)=0 v(xd6.xc8_q)=0 v(xd6.xc9_q)=0 v(xd6.xc10_q)=0 v(xd6.xc11_q)=0 v(xd6.xc12_q)=0 v(xd6.xc13_q)=0 v(xd6.xc14_q)=0 v(xd6.xc15_q)=0
.ic v(xd7.xc0_q)=0 v(xd7.xc1_q)=0 v(xd7.xc2_q)=0 v(xd7.xc3_q)=0 v(xd7.xc4_q)=0 v(xd7.xc5_q)=0 v(xd7.xc6_q)=0 v(xd7.xc7_q)=0 v(xd7.xc8_q)=0 v(xd7.xc9_q)=0 v(xd7.xc10_q)=0 v(xd7.xc11_q)=0 v(xd7.xc12_q)=0 v(xd7.xc13_q)=0 v(xd7.xc14_q)=0 v(xd7.xc15_q)=0

* ---- analysis
.tran 50p 10n
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata levels.txt v(pre) v(xd0.rbl) v(xd1.rbl) v(xd2.rbl) v(xd3.rbl) v(xd4.rbl) v(xd5.rbl) v(xd6.rbl) v(xd7.rbl) i(vd0) i(vd1) i(vd2) i(vd3) i(vd4) i(vd5) i(vd6) i(vd7) v(xr0.rbl) v(xr1.rbl) v(xr2.rbl) v(xr3.rbl) v(xr4.rbl) v(xr5.rbl) v(xr6.rbl) v(xr7.rbl)
.endc
.end
