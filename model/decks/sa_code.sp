victrip model: trip point, resolve time and noise of the amplifier schematic
* ------------------------------------------------------------------------------------------
* sa_code.sp    Sense amplifier's trip point, resolve time and noise, nominal
* ------------------------------------------------------------------------------------------
* The amplifiers' schematics on a lumped RBL of the extracted column's C_RBL (cbl). PRE
* through a kit inv_8 and PREB through a kit buf_8, falling 5 ns after the start.
*   tran   B: a schematic bit cell holding 0 reads from RWL's rise at codes 1..4, for the
*          amplifier's resolve time once RBL has crossed the trip point
*   dc     T and TR, the data and replica amplifiers, each linked to VTRIP in turn and swept
*          down: the quasi-static trip point, where SAO falls. One at a time, so that a sweep
*          meets a single fold where SAO's feedback latches (doc/failures.md, 57)
*   noise  the data inverter 5 mV above its trip point (at the trip point itself the feedback
*          device leaves no operating point), input-referred

* ---- supplies and controls
VDD    VDD    0     {vdd}
VBENCH vbench 0     {vdd}
VSAEN  SAEN   0     {vdd}
VPX    pxs    0     dc {vdd} PWL(0 0 5n 0 5.1n {vdd})    $ dc: PRE off for the trip sweep
XBPX   px     pxs   vbench 0  sg13g2_buf_2
XPRE   PRE    px    VDD    0  sg13g2_inv_8
XPREB  PREB   px    VDD    0  sg13g2_buf_8
VTRIP  vt     0     {0.3*vdd} ac 1

* ---- the trip point: a data and a replica amplifier, each linked to VTRIP in turn (1e15
* ohm in the transient, 1 ohm in its own sweep)
XT     rt     st    PRE PREB SAEN 0   VDD 0   VDD  0  sense_amp
CT     rt     0     {cbl}
CST    st     0     2f
RKT    rt     vt    1e15
XTR    rtr    str   PRE PREB SAEN 0   VDD 0   VDD  0  sense_amp_rep
CTR    rtr    0     {cbl}
CSTR   str    0     2f
RKTR   rtr    vt    1e15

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
wrdata sa_code_tran.txt v(pre) v(rwlb) v(rb1) v(sb1) v(rb2) v(sb2) v(rb3) v(sb3) v(rb4) v(sb4)
alter rktr = 1
dc VTRIP $&vhi $&vlo $&vstep
wrdata sa_code_dc_rep.txt v(str)
alter rktr = 1e15
alter rkt = 1
dc VTRIP $&vhi $&vlo $&vstep
wrdata sa_code_dc.txt v(st)
let vhalf = vdd / 2
meas dc vtrip_dc when v(st)=vhalf fall=1
let vbias = vtrip_dc + 0.005
alter vtrip = $&vbias
noise v(xt.x) VTRIP dec 20 1e7 1e10
* the noise analysis leaves its integrated plot current
echo inoise_total = $&inoise_total
.endc
.end
