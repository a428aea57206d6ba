* ------------------------------------------------------------------------------------------
* sense_amp_rep.sp    Replica's amplifier: sense_amp plus its offset device
* ------------------------------------------------------------------------------------------
* The one difference from a data column's amplifier is XMOF. Its gate is on PRE and both
* channel ends on RBL, so its gate charge moves RBL: PRE's fall pulls the replica's RBL under a
* data column's at the same code (design review, R10). Its width places the replica's first
* pass between codes 1 and 2 at ss and sf and between 0 and 1 at tt, ff and fs, so that the
* calibrated margin holds 30-150 mV against the static trip point (design review, F21).
.subckt sense_amp_rep RBL SAO PRE PREB SAEN TRIM0 TRIM1 TRIM2 VDD VSS

XSA    RBL  SAO  PRE  PREB SAEN TRIM0 TRIM1 TRIM2 VDD VSS sense_amp
XMOF   RBL  PRE  RBL  VDD  sg13_lv_pmos  w=2.8u  l=0.13u     $ code 1 fails at ss and sf, passes at tt, ff, fs; the code moves at 1.6-2.0u at ss, 4.0-4.4 at ff, 4.4-4.8 at fs
.ends sense_amp_rep
