* ------------------------------------------------------------------------------------------
* write_driver.sp    Differential write driver for one column
* ------------------------------------------------------------------------------------------
* WEN = 0 holds both bit lines high, so a write never half-selects a cell and high bit lines
* cannot flip an unselected one. At rest each side leaks through one off 0.5u NMOS at most.
.subckt write_driver D WEN WBL WBLB VDD VSS

* ---- data inverter: D settles in the low phase, so narrow for leakage
XMPI  DB    D    VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.2u   $ L = 0.2u leaks 4.5x less than 0.13u at ff 70 C
XMNI  DB    D    VSS  VSS  sg13_lv_nmos  w=0.2u   l=0.13u  $ least-leaking NMOS width

* ---- WBL = NAND(WEN, DB): 16 write-access drains and ~30 fF of wire
XMP1  WBL   WEN  VDD  VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ restores WBL within ~0.5 ns at ss after a write
XMP2  WBL   DB   VDD  VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ drives a 1
XMN1  WBL   WEN  N1   VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ WEN next to the bit line: the data device has discharged N1 before WEN rises
XMN2  N1    DB   VSS  VSS  sg13_lv_nmos  w=0.5u   l=0.13u  $ a write in ~0.7 ns at ss; off at rest, so no wider

* ---- WBLB = NAND(WEN, D), as the WBL side
XMP3  WBLB  WEN  VDD  VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMP4  WBLB  D    VDD  VDD  sg13_lv_pmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN3  WBLB  WEN  N2   VSS  sg13_lv_nmos  w=0.5u   l=0.13u  ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMN4  N2    D    VSS  VSS  sg13_lv_nmos  w=0.5u   l=0.13u
.ends write_driver
