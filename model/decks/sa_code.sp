victrip model: precharge level, trip point, PRE current and resolve time against the code
* ------------------------------------------------------------------------------------------
* sa_code.sp    Sense amplifier against the trim code, nominal
* ------------------------------------------------------------------------------------------
* Data amplifiers (sense_amp) and replica amplifiers (sense_amp_rep) at codes 0..7, each on a
* lumped RBL of the extracted column's C_RBL (cbl). PRE through a kit inv_8 and PREB through a
* kit buf_8 (the drivers whose edges ctrl copies), falling 5 ns after the start; 20 amplifiers
* on them against the macro's 16.
*   tran   L and R: the level once PRE is off, and each data amplifier's supply current during
*          PRE; B: a bit cell holding 0 reads from RWL's rise, for the amplifier's resolve
*          time once RBL has crossed the trip point
*   dc     each L and R amplifier linked to VTRIP (1e15 ohm in tran, 1 ohm here), swept down:
*          the quasi-static trip point
*   noise  the code-2 data inverter 5 mV above its trip point (at the trip point itself the
*          feedback device leaves no operating point), input-referred

* ---- supplies and controls
VDD    VDD    0     {vdd}
VBENCH vbench 0     {vdd}
VSAEN  SAEN   0     {vdd}
VPX    pxs    0     dc {vdd} PWL(0 0 5n 0 5.1n {vdd})    $ dc: PRE off for the trip sweep
XBPX   px     pxs   vbench 0  sg13g2_buf_2
XPRE   PRE    px    VDD    0  sg13g2_inv_8
XPREB  PREB   px    VDD    0  sg13g2_buf_8
VTRIP  vt     0     {0.3*vdd} ac 1

* ---- data amplifiers: level and PRE current, codes 0..7
VL0   vl0    0     {vdd}
XL0   rl0  sl0  PRE PREB SAEN 0   0   0   vl0  0  sense_amp
CL0   rl0    0     {cbl}
CSL0  sl0    0     2f
RKL0  rl0    vt    1e15
VL1   vl1    0     {vdd}
XL1   rl1  sl1  PRE PREB SAEN VDD 0   0   vl1  0  sense_amp
CL1   rl1    0     {cbl}
CSL1  sl1    0     2f
RKL1  rl1    vt    1e15
VL2   vl2    0     {vdd}
XL2   rl2  sl2  PRE PREB SAEN 0   VDD 0   vl2  0  sense_amp
CL2   rl2    0     {cbl}
CSL2  sl2    0     2f
RKL2  rl2    vt    1e15
VL3   vl3    0     {vdd}
XL3   rl3  sl3  PRE PREB SAEN VDD VDD 0   vl3  0  sense_amp
CL3   rl3    0     {cbl}
CSL3  sl3    0     2f
RKL3  rl3    vt    1e15
VL4   vl4    0     {vdd}
XL4   rl4  sl4  PRE PREB SAEN 0   0   VDD vl4  0  sense_amp
CL4   rl4    0     {cbl}
CSL4  sl4    0     2f
RKL4  rl4    vt    1e15
VL5   vl5    0     {vdd}
XL5   rl5  sl5  PRE PREB SAEN VDD 0   VDD vl5  0  sense_amp
CL5   rl5    0     {cbl}
CSL5  sl5    0     2f
RKL5  rl5    vt    1e15
VL6   vl6    0     {vdd}
XL6   rl6  sl6  PRE PREB SAEN 0   VDD VDD vl6  0  sense_amp
CL6   rl6    0     {cbl}
CSL6  sl6    0     2f
RKL6  rl6    vt    1e15
VL7   vl7    0     {vdd}
XL7   rl7  sl7  PRE PREB SAEN VDD VDD VDD vl7  0  sense_amp
CL7   rl7    0     {cbl}
CSL7  sl7    0     2f
RKL7  rl7    vt    1e15

* ---- replica amplifiers: level, codes 0..7
XR0   rr0  sr0  PRE PREB SAEN 0   0   0   VDD  0  sense_amp_rep
CR0   rr0    0     {cbl}
CSR0  sr0    0     2f
RKR0  rr0    vt    1e15
XR1   rr1  sr1  PRE PREB SAEN VDD 0   0   VDD  0  sense_amp_rep
CR1   rr1    0     {cbl}
CSR1  sr1    0     2f
RKR1  rr1    vt    1e15
XR2   rr2  sr2  PRE PREB SAEN 0   VDD 0   VDD  0  sense_amp_rep
CR2   rr2    0     {cbl}
CSR2  sr2    0     2f
RKR2  rr2    vt    1e15
XR3   rr3  sr3  PRE PREB SAEN VDD VDD 0   VDD  0  sense_amp_rep
CR3   rr3    0     {cbl}
CSR3  sr3    0     2f
RKR3  rr3    vt    1e15
XR4   rr4  sr4  PRE PREB SAEN 0   0   VDD VDD  0  sense_amp_rep
CR4   rr4    0     {cbl}
CSR4  sr4    0     2f
RKR4  rr4    vt    1e15
XR5   rr5  sr5  PRE PREB SAEN VDD 0   VDD VDD  0  sense_amp_rep
CR5   rr5    0     {cbl}
CSR5  sr5    0     2f
RKR5  rr5    vt    1e15
XR6   rr6  sr6  PRE PREB SAEN 0   VDD VDD VDD  0  sense_amp_rep
CR6   rr6    0     {cbl}
CSR6  sr6    0     2f
RKR6  rr6    vt    1e15
XR7   rr7  sr7  PRE PREB SAEN VDD VDD VDD VDD  0  sense_amp_rep
CR7   rr7    0     {cbl}
CSR7  sr7    0     2f
RKR7  rr7    vt    1e15

* ---- data amplifiers read a stored 0 through a bit cell, codes 1..4
* RWL through a wordline driver from 5.2 ns (RWL's rise in the macro), 12 fF of other gates
VENS   ens    0     PWL(0 0 5.1n 0 5.15n {vdd})
XBEN   ENB    ens   vbench 0  sg13g2_buf_1
XWLB   VDD    ENB   RWLB   VDD  0  wl_driver
CRWLB  RWLB   0     12f
XB1   rb1  sb1  PRE PREB SAEN VDD 0   0   VDD  0  sense_amp
XCB1  VDD VDD 0 RWLB rb1 VDD 0 bitcell8t
CB1   rb1    0     {cbl}
CSB1  sb1    0     2f
XB2   rb2  sb2  PRE PREB SAEN 0   VDD 0   VDD  0  sense_amp
XCB2  VDD VDD 0 RWLB rb2 VDD 0 bitcell8t
CB2   rb2    0     {cbl}
CSB2  sb2    0     2f
XB3   rb3  sb3  PRE PREB SAEN VDD VDD 0   VDD  0  sense_amp
XCB3  VDD VDD 0 RWLB rb3 VDD 0 bitcell8t
CB3   rb3    0     {cbl}
CSB3  sb3    0     2f
XB4   rb4  sb4  PRE PREB SAEN 0   0   VDD VDD  0  sense_amp
XCB4  VDD VDD 0 RWLB rb4 VDD 0 bitcell8t
CB4   rb4    0     {cbl}
CSB4  sb4    0     2f
.ic v(xcb1.q)=0 v(xcb1.qb)={vdd} v(xcb2.q)=0 v(xcb2.qb)={vdd} v(xcb3.q)=0 v(xcb3.qb)={vdd} v(xcb4.q)=0 v(xcb4.qb)={vdd}

* ---- analysis
.csparam vdd={vdd}
.csparam vhi={0.7*vdd}
.csparam vlo={0.1*vdd}
.csparam vstep={-vdd/1000}
.tran 50p 25n
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata sa_code_tran.txt v(pre) v(preb) v(rl0) v(rl1) v(rl2) v(rl3) v(rl4) v(rl5) v(rl6) v(rl7) i(vl0) i(vl1) i(vl2) i(vl3) i(vl4) i(vl5) i(vl6) i(vl7) v(rr0) v(rr1) v(rr2) v(rr3) v(rr4) v(rr5) v(rr6) v(rr7) v(rb1) v(sb1) v(rb2) v(sb2) v(rb3) v(sb3) v(rb4) v(sb4) v(rwlb)
alter rkl0 = 1
alter rkl1 = 1
alter rkl2 = 1
alter rkl3 = 1
alter rkl4 = 1
alter rkl5 = 1
alter rkl6 = 1
alter rkl7 = 1
alter rkr0 = 1
alter rkr1 = 1
alter rkr2 = 1
alter rkr3 = 1
alter rkr4 = 1
alter rkr5 = 1
alter rkr6 = 1
alter rkr7 = 1
dc VTRIP $&vhi $&vlo $&vstep
wrdata sa_code_dc.txt v(sl0) v(sl1) v(sl2) v(sl3) v(sl4) v(sl5) v(sl6) v(sl7) v(sr0) v(sr1) v(sr2) v(sr3) v(sr4) v(sr5) v(sr6) v(sr7)
let vhalf = vdd / 2
meas dc vtrip_dc when v(sl2)=vhalf fall=1
let vbias = vtrip_dc + 0.005
alter rkl0 = 1e15
alter rkl1 = 1e15
alter rkl3 = 1e15
alter rkl4 = 1e15
alter rkl5 = 1e15
alter rkl6 = 1e15
alter rkl7 = 1e15
alter rkr0 = 1e15
alter rkr1 = 1e15
alter rkr2 = 1e15
alter rkr3 = 1e15
alter rkr4 = 1e15
alter rkr5 = 1e15
alter rkr6 = 1e15
alter rkr7 = 1e15
alter vtrip = $&vbias
noise v(xl2.x) VTRIP dec 20 1e7 1e10
setplot noise2
echo inoise_total = $&inoise_total
.endc
.end
