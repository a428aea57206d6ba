* ------------------------------------------------------------------------------------------
* replica_column.sp    Calibration replica of a data column
* ------------------------------------------------------------------------------------------
* Its amplifier is sense_amp_rep, the data one with an offset device that puts the replica's
* level under the data columns' (design review, R10).
.include sense_amp_rep.sp
.subckt replica_column RWLR PRER PREBR SAENR TRIM0 TRIM1 TRIM2 REPOUT VDD VDDSA VSS

* ---- states forced through the write port: WWL high, write bit lines on the rails
XR0   VDD   VSS   VDD   RWLR  RBL   VDD   VSS   bitcell8t   $ selected: Q = 1, QB = 0, no read current
* fifteen unselected: Q = 0, QB = 1, the worst leakage through their off access devices
XR1   VSS   VDD   VDD   VSS   RBL   VDD   VSS   bitcell8t
XR2   VSS   VDD   VDD   VSS   RBL   VDD   VSS   bitcell8t
XR3   VSS   VDD   VDD   VSS   RBL   VDD   VSS   bitcell8t
XR4   VSS   VDD   VDD   VSS   RBL   VDD   VSS   bitcell8t
XR5   VSS   VDD   VDD   VSS   RBL   VDD   VSS   bitcell8t
XR6   VSS   VDD   VDD   VSS   RBL   VDD   VSS   bitcell8t
XR7   VSS   VDD   VDD   VSS   RBL   VDD   VSS   bitcell8t
XR8   VSS   VDD   VDD   VSS   RBL   VDD   VSS   bitcell8t
XR9   VSS   VDD   VDD   VSS   RBL   VDD   VSS   bitcell8t
XR10  VSS   VDD   VDD   VSS   RBL   VDD   VSS   bitcell8t
XR11  VSS   VDD   VDD   VSS   RBL   VDD   VSS   bitcell8t
XR12  VSS   VDD   VDD   VSS   RBL   VDD   VSS   bitcell8t
XR13  VSS   VDD   VDD   VSS   RBL   VDD   VSS   bitcell8t
XR14  VSS   VDD   VDD   VSS   RBL   VDD   VSS   bitcell8t
XR15  VSS   VDD   VDD   VSS   RBL   VDD   VSS   bitcell8t

* ---- PRER, PREBR and SAENR wiring: the replica is not drawn, so these are a drawn data
* column's (Magic's extraction, fF, as in benches/sa_loads.sp): PRER and PREBR side by side
CWPP PRER  PREBR 3.58f
CWPS PRER  VSS   1.72f                            $ 1.47 to VSS, 0.25 to the amplifier's inner nodes
CWPD PRER  VDD   0.41f
CWPR PRER  RBL   0.14f
CWBD PREBR VDD   5.13f
CWBS PREBR VSS   1.41f                            $ 1.12 to VSS, 0.29 to the amplifier's inner nodes
CWBR PREBR RBL   0.10f
CWSS SAENR VSS   0.32f
CWSR SAENR RBL   0.04f

* ---- amplifier and RBL wiring
XSA RBL REPOUT PRER PREBR SAENR TRIM0 TRIM1 TRIM2 VDDSA VSS sense_amp_rep
CRBL RBL VSS 23.4f                                 $ the drawn column's RBL wiring, extracted
.ends replica_column
