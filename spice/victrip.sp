* ------------------------------------------------------------------------------------------
* victrip.sp    256-bit 8T SRAM macro with replica calibration
* ------------------------------------------------------------------------------------------
* 16 words x 16 bits. The replica column calibrates the shared precharge trim code at every
* reset. VDD feeds the macro, VDDD only the calibration logic.
.include ctrl.sp
.include decoder.sp
.include write_driver.sp
.include array.sp
.include replica_column.sp
.include victrip_cal.sp

.subckt victrip CLK RST_N CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY CAL_FAIL CODE0 CODE1 CODE2 VDD VDDD VSS

* ---- supply branches: a 0 V source a block, so a bench reads each share (design review, R11)
VPA  VDD  vdd_a  0    $ the array's cells
VPS  VDD  vdd_s  0    $ the 17 sense amplifiers, data and replica
VPD  VDD  vdd_d  0    $ decoder, wordline drivers and write drivers
VPC  VDD  vdd_c  0    $ ctrl

* ---- controller
XCTL CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 sao0 sao1 sao2 sao3 sao4 sao5 sao6 sao7 sao8 sao9 sao10 sao11 sao12 sao13 sao14 sao15 READY pre_r eval_r
+ pre preb saen enr enw wen aq0 aq1 aq2 aq3 dq0 dq1 dq2 dq3 dq4 dq5 dq6 dq7 dq8 dq9 dq10 dq11 dq12 dq13 dq14 dq15 Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ prer prebr saenr rwlr sleep vdd_c VSS ctrl

* ---- row decoder and wordline drivers
XDEC aq0 aq1 aq2 aq3 enr enw rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vdd_d VSS decoder

* ---- write drivers
XWD0 dq0 wen wbl0 wblb0 vdd_w VSS write_driver
XWD1 dq1 wen wbl1 wblb1 vdd_w VSS write_driver
XWD2 dq2 wen wbl2 wblb2 vdd_w VSS write_driver
XWD3 dq3 wen wbl3 wblb3 vdd_w VSS write_driver
XWD4 dq4 wen wbl4 wblb4 vdd_w VSS write_driver
XWD5 dq5 wen wbl5 wblb5 vdd_w VSS write_driver
XWD6 dq6 wen wbl6 wblb6 vdd_w VSS write_driver
XWD7 dq7 wen wbl7 wblb7 vdd_w VSS write_driver
XWD8 dq8 wen wbl8 wblb8 vdd_w VSS write_driver
XWD9 dq9 wen wbl9 wblb9 vdd_w VSS write_driver
XWD10 dq10 wen wbl10 wblb10 vdd_w VSS write_driver
XWD11 dq11 wen wbl11 wblb11 vdd_w VSS write_driver
XWD12 dq12 wen wbl12 wblb12 vdd_w VSS write_driver
XWD13 dq13 wen wbl13 wblb13 vdd_w VSS write_driver
XWD14 dq14 wen wbl14 wblb14 vdd_w VSS write_driver
XWD15 dq15 wen wbl15 wblb15 vdd_w VSS write_driver

* ---- write drivers' header
* Off in idle and standby: the write bit lines float, and the cells' write-access devices
* stop leaking from them (about 60 nA at ff 70 C held high).
XHW vdd_w sleep vdd_d vdd_d sg13_lv_pmos w=2u l=0.2u

* ---- array
XARR wbl0 wblb0 wbl1 wblb1 wbl2 wblb2 wbl3 wblb3 wbl4 wblb4 wbl5 wblb5 wbl6 wblb6 wbl7 wblb7 wbl8 wblb8 wbl9 wblb9 wbl10 wblb10 wbl11 wblb11 wbl12 wblb12 wbl13 wblb13 wbl14 wblb14 wbl15 wblb15
+ rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15
+ sao0 sao1 sao2 sao3 sao4 sao5 sao6 sao7 sao8 sao9 sao10 sao11 sao12 sao13 sao14 sao15 pre preb saen CODE0 CODE1 CODE2 vdd_a vdd_s VSS array

* ---- replica column and calibration logic (VDDD)
XREP rwlr prer prebr saenr CODE0 CODE1 CODE2 rep_out vdd_a vdd_s VSS replica_column
XCAL CLK RST_N rep_out pre_r eval_r CODE0 CODE1 CODE2 READY CAL_FAIL VDDD VSS victrip_cal_a
.ends victrip
