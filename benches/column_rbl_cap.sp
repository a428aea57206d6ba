victrip column_rbl_cap: the drawn column's RBL capacitance, small signal, read phase
* ------------------------------------------------------------------------------------------
* column_rbl_cap.sp    RBL capacitance of the extracted column
* ------------------------------------------------------------------------------------------
* RBL held at vrbl, near the trip point, by a source with an AC part; C = Im(I) / (2 pi f).
* PRE low, PREB high, every wordline low. saen=1 is the read itself, where the inverter's
* gain multiplies its gate-drain part; saen=0 leaves its foot open.
.param code=0 vrbl=0.5 saen=0
.param b0={code - 2*floor(code/2)} b1={floor(code/2) - 2*floor(code/4)} b2={floor(code/4)}
.csparam code={code}
.csparam vrbl={vrbl}

* ---- supplies and controls
VDD   VDD   0 {vdd}
VDDSA VDDSA 0 {vdd}
VPRE  PRE   0 0
VPREB PREB  0 {vdd}
VSAEN SAEN  0 {saen*vdd}
VT0   TRIM0 0 {b0*vdd}
VT1   TRIM1 0 {b1*vdd}
VT2   TRIM2 0 {b2*vdd}
VWBL  WBL   0 {vdd}
VWBLB WBLB  0 0

* ---- device under test; the source reaches RBL by its inner name
XCOL WBL WBLB 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ SAO PRE PREB SAEN TRIM0 TRIM1 TRIM2 VDD VDDSA 0 column
VRBL xcol.rbl 0 DC {vrbl} AC 1

.control
ac lin 1 10meg 10meg
let c_rbl = -imag(i(vrbl)) / (2 * pi * 10e6) * 1e15
echo code = $&code
echo vrbl_v = $&vrbl
echo c_rbl_ff = $&c_rbl
.endc
.end
