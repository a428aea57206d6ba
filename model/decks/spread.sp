victrip model: spread of the read margin over mismatch draws
* ------------------------------------------------------------------------------------------
* spread.sp    Level and trip point of 20 amplifiers, mismatch
* ------------------------------------------------------------------------------------------
* Run with the corner's mismatch models and a fixed seed: each instance draws its own
* mismatch, and keeps it from the transient (the level once PRE is off) to the dc sweep (the
* trip point), so each amplifier's margin is its own level less its own trip point. Drivers,
* loads and timing as sa_code.sp.

* ---- supplies and controls
VDD    VDD    0     {vdd}
VBENCH vbench 0     {vdd}
VSAEN  SAEN   0     {vdd}
VT0    T0     0     {b0*vdd}
VT1    T1     0     {b1*vdd}
VT2    T2     0     {b2*vdd}
VPX    pxs    0     dc {vdd} PWL(0 0 5n 0 5.1n {vdd})    $ dc: PRE off for the trip sweep
XBPX   px     pxs   vbench 0  sg13g2_buf_2
XPRE   PRE    px    VDD    0  sg13g2_inv_8
XPREB  PREB   px    VDD    0  sg13g2_buf_8
VTRIP  vt     0     {0.3*vdd}

* ---- 20 data amplifiers at the calibrated code, each its own mismatch draw
XS0   rs0   ss0   PRE PREB SAEN T0 T1 T2 VDD 0 sense_amp
CS0   rs0   0     {cbl}
CSS0  ss0   0     2f
RKS0  rs0   vt    1e15
XS1   rs1   ss1   PRE PREB SAEN T0 T1 T2 VDD 0 sense_amp
CS1   rs1   0     {cbl}
CSS1  ss1   0     2f
RKS1  rs1   vt    1e15
XS2   rs2   ss2   PRE PREB SAEN T0 T1 T2 VDD 0 sense_amp
CS2   rs2   0     {cbl}
CSS2  ss2   0     2f
RKS2  rs2   vt    1e15
XS3   rs3   ss3   PRE PREB SAEN T0 T1 T2 VDD 0 sense_amp
CS3   rs3   0     {cbl}
CSS3  ss3   0     2f
RKS3  rs3   vt    1e15
XS4   rs4   ss4   PRE PREB SAEN T0 T1 T2 VDD 0 sense_amp
CS4   rs4   0     {cbl}
CSS4  ss4   0     2f
RKS4  rs4   vt    1e15
XS5   rs5   ss5   PRE PREB SAEN T0 T1 T2 VDD 0 sense_amp
CS5   rs5   0     {cbl}
CSS5  ss5   0     2f
RKS5  rs5   vt    1e15
XS6   rs6   ss6   PRE PREB SAEN T0 T1 T2 VDD 0 sense_amp
CS6   rs6   0     {cbl}
CSS6  ss6   0     2f
RKS6  rs6   vt    1e15
XS7   rs7   ss7   PRE PREB SAEN T0 T1 T2 VDD 0 sense_amp
CS7   rs7   0     {cbl}
CSS7  ss7   0     2f
RKS7  rs7   vt    1e15
XS8   rs8   ss8   PRE PREB SAEN T0 T1 T2 VDD 0 sense_amp
CS8   rs8   0     {cbl}
CSS8  ss8   0     2f
RKS8  rs8   vt    1e15
XS9   rs9   ss9   PRE PREB SAEN T0 T1 T2 VDD 0 sense_amp
CS9   rs9   0     {cbl}
CSS9  ss9   0     2f
RKS9  rs9   vt    1e15
XS10  rs10  ss10  PRE PREB SAEN T0 T1 T2 VDD 0 sense_amp
CS10  rs10  0     {cbl}
CSS10 ss10  0     2f
RKS10 rs10  vt    1e15
XS11  rs11  ss11  PRE PREB SAEN T0 T1 T2 VDD 0 sense_amp
CS11  rs11  0     {cbl}
CSS11 ss11  0     2f
RKS11 rs11  vt    1e15
XS12  rs12  ss12  PRE PREB SAEN T0 T1 T2 VDD 0 sense_amp
CS12  rs12  0     {cbl}
CSS12 ss12  0     2f
RKS12 rs12  vt    1e15
XS13  rs13  ss13  PRE PREB SAEN T0 T1 T2 VDD 0 sense_amp
CS13  rs13  0     {cbl}
CSS13 ss13  0     2f
RKS13 rs13  vt    1e15
XS14  rs14  ss14  PRE PREB SAEN T0 T1 T2 VDD 0 sense_amp
CS14  rs14  0     {cbl}
CSS14 ss14  0     2f
RKS14 rs14  vt    1e15
XS15  rs15  ss15  PRE PREB SAEN T0 T1 T2 VDD 0 sense_amp
CS15  rs15  0     {cbl}
CSS15 ss15  0     2f
RKS15 rs15  vt    1e15
XS16  rs16  ss16  PRE PREB SAEN T0 T1 T2 VDD 0 sense_amp
CS16  rs16  0     {cbl}
CSS16 ss16  0     2f
RKS16 rs16  vt    1e15
XS17  rs17  ss17  PRE PREB SAEN T0 T1 T2 VDD 0 sense_amp
CS17  rs17  0     {cbl}
CSS17 ss17  0     2f
RKS17 rs17  vt    1e15
XS18  rs18  ss18  PRE PREB SAEN T0 T1 T2 VDD 0 sense_amp
CS18  rs18  0     {cbl}
CSS18 ss18  0     2f
RKS18 rs18  vt    1e15
XS19  rs19  ss19  PRE PREB SAEN T0 T1 T2 VDD 0 sense_amp
CS19  rs19  0     {cbl}
CSS19 ss19  0     2f
RKS19 rs19  vt    1e15

* ---- analysis
.csparam vhi={0.7*vdd}
.csparam vlo={0.1*vdd}
.csparam vstep={-vdd/400}
.tran 50p 10n
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
wrdata spread_tran.txt v(pre) v(rs0) v(rs1) v(rs2) v(rs3) v(rs4) v(rs5) v(rs6) v(rs7) v(rs8) v(rs9) v(rs10) v(rs11) v(rs12) v(rs13) v(rs14) v(rs15) v(rs16) v(rs17) v(rs18) v(rs19)
alter rks0 = 1
alter rks1 = 1
alter rks2 = 1
alter rks3 = 1
alter rks4 = 1
alter rks5 = 1
alter rks6 = 1
alter rks7 = 1
alter rks8 = 1
alter rks9 = 1
alter rks10 = 1
alter rks11 = 1
alter rks12 = 1
alter rks13 = 1
alter rks14 = 1
alter rks15 = 1
alter rks16 = 1
alter rks17 = 1
alter rks18 = 1
alter rks19 = 1
dc VTRIP $&vhi $&vlo $&vstep
wrdata spread_dc.txt v(ss0) v(ss1) v(ss2) v(ss3) v(ss4) v(ss5) v(ss6) v(ss7) v(ss8) v(ss9) v(ss10) v(ss11) v(ss12) v(ss13) v(ss14) v(ss15) v(ss16) v(ss17) v(ss18) v(ss19)
.endc
.end
