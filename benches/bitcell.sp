bitcell: one 8T cell in a column's load -- write 1->0 and 0->1, read current, leakage, loads
* ------------------------------------------------------------------------------------------
* bitcell.sp    One 8T cell in a column's load
* ------------------------------------------------------------------------------------------
* X0, the cell under test, has its own VSS branch (VSSC): its whole leakage, from VDD, from
* the held-high write bit lines and from RBL, is that branch's current. The write driver's
* branch VSSW gives its own leakage at rest.
.include spice/write_driver.sp
.csparam vdd={vdd}

* ---- supplies
VDD    vdd    0  {vdd}
VSSC   vssc   0  0
VSSW   vssw   0  0        $ the write driver's own leakage ends here (its bit lines sit high)

* ---- stimulus: 10 ns cycles, CLK high from 5 ns in each
*   5-10 ns     write 0: WEN and WWL0 rise together at the CLK edge, the latest WEN can come
*   15-20 ns    read: RWL0 high, RBL held at 0.45 V (just above a low trip point), DC-like
*   20-30 ns    rest, stored 0, RBL held at 0.5 V: leakage over 27-30 ns
*   35-40 ns    write 1
*   40-100 ns   rest, stored 1: leakage over 95-100 ns
*   100-108 ns  loads: the spare cell's ports swept in turn
* The rest after the write of 1 is long: QB's fall couples the floating read node RM below
* ground, and it creeps back through nA leakage.
VD     d      0  PWL(0 0 30n 0 30.1n {vdd})
VWEN   wen    0  PWL(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 35n 0 35.1n {vdd} 40n {vdd} 40.1n 0)
VWWL   wwl0   0  PWL(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 35n 0 35.1n {vdd} 40n {vdd} 40.1n 0)
VRWL   rwl0   0  PWL(0 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0)
VRBL   rbl    0  PWL(0 0.45 20.2n 0.45 20.4n 0.5)

* ---- write driver and bit-line wire
XWD    d      wen    wbl    wblb   vdd    vssw   write_driver
CWBL   wbl    0  30f      $ wire, ~2 fF per cell pitch
CWBLB  wblb   0  30f
CRBL   rbl    0  22f      $ wire; with 16 drains about 25 fF

* ---- X0 under test; X1..X15 load its bit lines, storing 0 (QB = 1, read driver on), the
* state in which an unselected cell leaks most into RBL
X0   wbl    wblb   wwl0   rwl0   rbl    vdd    vssc   bitcell8t
X1   wbl    wblb   0      0      rbl    vdd    0      bitcell8t
X2   wbl    wblb   0      0      rbl    vdd    0      bitcell8t
X3   wbl    wblb   0      0      rbl    vdd    0      bitcell8t
X4   wbl    wblb   0      0      rbl    vdd    0      bitcell8t
X5   wbl    wblb   0      0      rbl    vdd    0      bitcell8t
X6   wbl    wblb   0      0      rbl    vdd    0      bitcell8t
X7   wbl    wblb   0      0      rbl    vdd    0      bitcell8t
X8   wbl    wblb   0      0      rbl    vdd    0      bitcell8t
X9   wbl    wblb   0      0      rbl    vdd    0      bitcell8t
X10  wbl    wblb   0      0      rbl    vdd    0      bitcell8t
X11  wbl    wblb   0      0      rbl    vdd    0      bitcell8t
X12  wbl    wblb   0      0      rbl    vdd    0      bitcell8t
X13  wbl    wblb   0      0      rbl    vdd    0      bitcell8t
X14  wbl    wblb   0      0      rbl    vdd    0      bitcell8t
X15  wbl    wblb   0      0      rbl    vdd    0      bitcell8t

* ---- loads: a spare cell, each port swung 0 -> vdd in 1 ns while the others rest
VCW    cwbl   0  PWL(0 0 100n 0 101n {vdd})
VCB    cwblb  0  {vdd}
VCR    crbl   0  PWL(0 0 102n 0 103n {vdd})
VCWW   cwwl   0  PWL(0 0 104n 0 105n {vdd})
VCRW   crwl   0  PWL(0 0 106n 0 107n {vdd})
XC   cwbl   cwblb  cwwl   crwl   crbl   vdd    0      bitcell8t

* ---- initial states
.ic v(x0.q)={vdd} v(x0.qb)=0
.ic v(x1.q)=0 v(x1.qb)={vdd} v(x2.q)=0 v(x2.qb)={vdd} v(x3.q)=0 v(x3.qb)={vdd}
.ic v(x4.q)=0 v(x4.qb)={vdd} v(x5.q)=0 v(x5.qb)={vdd} v(x6.q)=0 v(x6.qb)={vdd}
.ic v(x7.q)=0 v(x7.qb)={vdd} v(x8.q)=0 v(x8.qb)={vdd} v(x9.q)=0 v(x9.qb)={vdd}
.ic v(x10.q)=0 v(x10.qb)={vdd} v(x11.q)=0 v(x11.qb)={vdd} v(x12.q)=0 v(x12.qb)={vdd}
.ic v(x13.q)=0 v(x13.qb)={vdd} v(x14.q)=0 v(x14.qb)={vdd} v(x15.q)=0 v(x15.qb)={vdd}
.ic v(xc.q)=0 v(xc.qb)={vdd}

* ---- analysis
.control
set num_threads=1
save v(wwl0) v(rwl0) v(x0.q) v(x0.qb) v(wbl) v(wblb) i(vrbl) i(vssc) i(vssw) i(vcw) i(vcr) i(vcww) i(vcrw)
tran 5p 108n
set wr_singlescale
set wr_vecnames
wrdata bitcell.txt v(wwl0) v(rwl0) v(x0.q) v(x0.qb) v(wbl) v(wblb) i(vrbl) i(vssc) i(vssw) i(vcw) i(vcr) i(vcww) i(vcrw)
echo vdd_v = $&vdd
.endc
.end
