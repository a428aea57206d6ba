victrip model: read bit-line capacitance of the drawn column
* ------------------------------------------------------------------------------------------
* cbl.sp    C_RBL of the extracted column, in the read configuration
* ------------------------------------------------------------------------------------------
* PRE off, SAEN on, every wordline low, cells holding 0 (read drivers on, as under a read of
* a 1). RBL starts at 0.5 VDD and a 2 uA sink discharges it to 0: C_RBL = I / (dV/dt) over the
* band the read swings through (the model picks the band).

* ---- supplies and controls
VDD    VDD    0  {vdd}
VDDSA  VDDSA  0  {vdd}
VPREB  PREB   0  {vdd}
VSAEN  SAEN   0  {vdd}

* ---- device under test: code 2, write port closed
XCOL VDD VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ SAO 0 PREB SAEN 0 VDD 0 VDD VDDSA 0 column
CSAO   SAO    0  2f                                $ an output latch's input

* ---- the sink
ISINK  xcol.rbl 0 PWL(0 0 1n 0 1.05n 2u)

.ic v(xcol.rbl)={0.5*vdd}
.ic v(xcol.xc0_q)=0 v(xcol.xc1_q)=0 v(xcol.xc2_q)=0 v(xcol.xc3_q)=0 v(xcol.xc4_q)=0 v(xcol.xc5_q)=0
.ic v(xcol.xc6_q)=0 v(xcol.xc7_q)=0 v(xcol.xc8_q)=0 v(xcol.xc9_q)=0 v(xcol.xc10_q)=0 v(xcol.xc11_q)=0
.ic v(xcol.xc12_q)=0 v(xcol.xc13_q)=0 v(xcol.xc14_q)=0 v(xcol.xc15_q)=0

* ---- analysis
.tran 50p 40n
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata cbl.txt v(xcol.rbl)
.endc
.end
