* ------------------------------------------------------------------------------------------
* outlatch.sp    Output latch and Q buffer for one bit
* ------------------------------------------------------------------------------------------
* PMOS at L = 0.2 um and NMOS at 0.2/0.13 um, the least-leaking sizes at ff 1.32 V 70 C.
.subckt outlatch SAO LE LEB Q VDD VSS

* ---- input clocked inverter, SAO -> NB while LE = 1
XMP1  a   SAO  VDD  VDD  sg13_lv_pmos  w=0.3u   l=0.2u
XMP2  NB  LEB  a    VDD  sg13_lv_pmos  w=0.3u   l=0.2u
XMN2  NB  LE   b    VSS  sg13_lv_nmos  w=0.2u   l=0.13u
XMN1  b   SAO  VSS  VSS  sg13_lv_nmos  w=0.2u   l=0.13u

* ---- storage inverter NB -> S, clocked keeper S -> NB while LE = 0
XMP3  S   NB   VDD  VDD  sg13_lv_pmos  w=0.3u   l=0.2u
XMN3  S   NB   VSS  VSS  sg13_lv_nmos  w=0.2u   l=0.13u
XMP4  c   S    VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.2u    $ weak keeper
XMP5  NB  LE   c    VDD  sg13_lv_pmos  w=0.15u  l=0.2u
XMN5  NB  LEB  e    VSS  sg13_lv_nmos  w=0.2u   l=0.13u
XMN4  e   S    VSS  VSS  sg13_lv_nmos  w=0.2u   l=0.13u

* ---- Q buffer: 10 fF pin
XMP6  Q   NB   VDD  VDD  sg13_lv_pmos  w=0.8u   l=0.2u    $ 0.45 nA off at ff 70 C, 3 nA at 1.2/0.13
XMN6  Q   NB   VSS  VSS  sg13_lv_nmos  w=0.4u   l=0.13u
.ends outlatch
