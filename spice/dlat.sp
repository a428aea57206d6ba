* ------------------------------------------------------------------------------------------
* dlat.sp    Hand-drawn low-leakage D latch for ctrl's inputs
* ------------------------------------------------------------------------------------------
* On this kit a PMOS leaks 4.5x less at L = 0.2 um than at 0.13 um (ff 1.32 V 70 C), while
* an NMOS leaks least at 0.13 um and W = 0.2 um: every PMOS here is L = 0.2 um, every NMOS
* 0.2/0.13 um.
.subckt dlat D G GB Q VDD VSS

* ---- input clocked inverter, D -> NB while G = 1
XMP1  a   D   VDD  VDD  sg13_lv_pmos  w=0.3u   l=0.2u    $ overrides the keeper
XMP2  NB  GB  a    VDD  sg13_lv_pmos  w=0.3u   l=0.2u
XMN2  NB  G   b    VSS  sg13_lv_nmos  w=0.2u   l=0.13u
XMN1  b   D   VSS  VSS  sg13_lv_nmos  w=0.2u   l=0.13u

* ---- forward inverter NB -> Q
XMP3  Q   NB  VDD  VDD  sg13_lv_pmos  w=0.3u   l=0.2u    $ a few gates of decoder or driver
XMN3  Q   NB  VSS  VSS  sg13_lv_nmos  w=0.2u   l=0.13u

* ---- clocked keeper Q -> NB while G = 0
XMP4  c   Q   VDD  VDD  sg13_lv_pmos  w=0.15u  l=0.2u    $ weak keeper
XMP5  NB  G   c    VDD  sg13_lv_pmos  w=0.15u  l=0.2u
XMN5  NB  GB  e    VSS  sg13_lv_nmos  w=0.2u   l=0.13u
XMN4  e   Q   VSS  VSS  sg13_lv_nmos  w=0.2u   l=0.13u
.ends dlat
