victrip model: read current and read-port leakage of the bit cell
* ------------------------------------------------------------------------------------------
* bitcell.sp    I_read and I_leak of one 8T cell against V(RBL)
* ------------------------------------------------------------------------------------------
* Both cells hold 0 (QB = 1, read driver on). XREAD has its wordline up: the read current of
* a read of 0. XLEAK has it down: what each unselected cell leaks from RBL under a read of 1.

* ---- supplies
VDD    VDD    0     {vdd}
VRWL   RWL    0     {vdd}
VRBL   RBL    0     {0.3*vdd}
VMR    RBL    rblr  0                              $ read current
VML    RBL    rbll  0                              $ leakage

* ---- the cells, write port closed
XREAD  VDD VDD 0 RWL rblr VDD 0 bitcell8t
XLEAK  VDD VDD 0 0   rbll VDD 0 bitcell8t
.nodeset v(xread.q)=0 v(xread.qb)={vdd} v(xleak.q)=0 v(xleak.qb)={vdd}

* ---- analysis
.dc VRBL 0 {vdd} {vdd/240}
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
run
let i_read = i(vmr)
let i_leak = i(vml)
wrdata bitcell.txt i_read i_leak
.endc
.end
