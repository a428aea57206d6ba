victrip column_read: the drawn column reads a stored 0 and a stored 1
* ------------------------------------------------------------------------------------------
* column_read.sp    Read of the drawn column alone
* ------------------------------------------------------------------------------------------
* trim code fixed at 2, where calibration lands at tt (2 or 3 at the slow corners)
.param code=2
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)} b2={floor(code/4)}
.csparam vdd={vdd}

* ---- supplies
VDD   VDD   0 {vdd}
VDDSA VDDSA 0 {vdd}
VB    VB    0 {vdd}

* ---- stimulus: every cell written to 1, then cell 0 to 0; reads of cell 0, then cell 1 at
* 100 MHz (PRE high 5 ns, RWL 175 ps after PRE falls), the other fourteen holding 1
VWBL  wblx  0 PWL(0 {vdd} 3n {vdd} 3.05n 0 6n 0 6.05n {vdd})
VWBLB wblbx 0 PWL(0 0 3n 0 3.05n {vdd})
VWW0  ww0x  0 PWL(0 0 0.5n 0 0.55n {vdd} 2.5n {vdd} 2.55n 0 3.5n 0 3.55n {vdd} 5.5n {vdd} 5.55n 0)
VWWR  wwrx  0 PWL(0 0 0.5n 0 0.55n {vdd} 2.5n {vdd} 2.55n 0)
VPRE  prex  0 PWL(0 0 0.3n 0 0.38n {vdd} 11n {vdd} 11.08n 0 15.6n 0 15.68n {vdd} 20.6n {vdd} 20.68n 0)
VSAEN saenx 0 PWL(0 0 0.2n 0 0.28n {vdd})
VRW0  rw0x  0 PWL(0 0 11.175n 0 11.225n {vdd} 15.5n {vdd} 15.55n 0)
VRW1  rw1x  0 PWL(0 0 20.775n 0 20.825n {vdd} 25n {vdd} 25.05n 0)

* ---- kit buffers on the bench supply
XBWBL  WBL   wblx  VB 0 sg13g2_buf_4
XBWBLB WBLB  wblbx VB 0 sg13g2_buf_4
XBWW0  WWL0  ww0x  VB 0 sg13g2_buf_4
XBWWR  WWLR  wwrx  VB 0 sg13g2_buf_4
XBPRE  PRE   prex  VB 0 sg13g2_buf_4
XBPREB PREB  prex  VB 0 sg13g2_inv_4
XBSAEN SAEN  saenx VB 0 sg13g2_buf_4
XBRW0  RWL0  rw0x  VB 0 sg13g2_buf_4
XBRW1  RWL1  rw1x  VB 0 sg13g2_buf_4
VT0 TRIM0 0 {b0*vdd}
VT1 TRIM1 0 {b1*vdd}
VT2 TRIM2 0 {b2*vdd}

* ---- device under test: the listed cell, so signoff runs its extraction; unused read
* wordlines held low
XCOL WBL WBLB RWL0 RWL1 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ WWL0 WWLR WWLR WWLR WWLR WWLR WWLR WWLR WWLR WWLR WWLR WWLR WWLR WWLR WWLR WWLR
+ SAO PRE PREB SAEN TRIM0 TRIM1 TRIM2 VDD VDDSA 0 column

* ---- load: the output latch's input
XLD    saob  SAO   VDD 0 sg13g2_inv_1

* ---- analysis: resolve_ns from RWL0 to SAO, both through half VDD, in the read of the 0
.options method=gear reltol=1e-4
.csparam code={code}
.control
tran 10p 25.5n
* VDD is also a node here: take half the supply from its first point
let vhalf = vdd[0] / 2
meas tran t_rwl WHEN v(RWL0)=$&vhalf RISE=1
meas tran t_sao WHEN v(SAO)=$&vhalf FALL=1 TD=11n
meas tran sao_0 FIND v(SAO) AT=15.4n
meas tran sao_1 FIND v(SAO) AT=24.9n
meas tran rbl_1 FIND v(xcol.rbl) AT=24.9n
let resolve_ns = (t_sao - t_rwl) * 1e9
let wrong = (sao_0 gt vhalf) + (sao_1 lt vhalf)
let rbl_1_mv = rbl_1 * 1e3
echo code = $&code
echo resolve_ns = $&resolve_ns
echo bits_wrong = $&wrong
echo rbl_read1_mv = $&rbl_1_mv
.endc
.end
