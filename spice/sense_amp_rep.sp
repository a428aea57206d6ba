* ------------------------------------------------------------------------------------------
* sense_amp_rep.sp    Replica's amplifier: sense_amp plus its offset device
* ------------------------------------------------------------------------------------------
* The one difference from a data column's amplifier is XMOF. It is off (gate on PRE, channel
* ends on RBL), so only its overlap charge moves RBL: PRE's fall pulls the replica's RBL
* under a data column's at the same code, alike at every corner (design review, R10).
.subckt sense_amp_rep RBL SAO PRE PREB SAEN TRIM0 TRIM1 TRIM2 VDD VSS

XSA    RBL  SAO  PRE  PREB SAEN TRIM0 TRIM1 TRIM2 VDD VSS sense_amp
XMOF   RBL  PRE  RBL  VDD  sg13_lv_pmos  w=0.8u  l=0.13u     $ -14.4 to -17.1 mV over the corners; 1.0u gave -19.5 at tt
.ends sense_amp_rep
