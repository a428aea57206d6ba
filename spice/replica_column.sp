* ------------------------------------------------------------------------------------------
* replica_column.sp    Calibration replica of a data column
* ------------------------------------------------------------------------------------------
* The same cells on the same read bit line; their states are forced through the write port
* (WWL tied high, write bit lines tied to the rails): the fifteen unselected cells hold QB = 1
* (read driver on: the worst leakage, through their off access devices), the selected cell
* QB = 0 (a read-1). Its amplifier is sense_amp_rep: the data one with a wider short
* transfer-gate half (MN3B), whose larger injection at PRE's fall puts the replica's level
* under the data columns' (design review, R10).
.subckt replica_column RWLR PRER PREBR SAENR TRIM0 TRIM1 TRIM2 REPOUT VDD VDDSA VSS
XR0 VDD VSS VDD RWLR RBL VDD VSS bitcell8t        $ selected: Q = 1, QB = 0, no read current
XR1 VSS VDD VDD VSS RBL VDD VSS bitcell8t        $ Q = 0, QB = 1, access off
XR2 VSS VDD VDD VSS RBL VDD VSS bitcell8t        $ Q = 0, QB = 1, access off
XR3 VSS VDD VDD VSS RBL VDD VSS bitcell8t        $ Q = 0, QB = 1, access off
XR4 VSS VDD VDD VSS RBL VDD VSS bitcell8t        $ Q = 0, QB = 1, access off
XR5 VSS VDD VDD VSS RBL VDD VSS bitcell8t        $ Q = 0, QB = 1, access off
XR6 VSS VDD VDD VSS RBL VDD VSS bitcell8t        $ Q = 0, QB = 1, access off
XR7 VSS VDD VDD VSS RBL VDD VSS bitcell8t        $ Q = 0, QB = 1, access off
XR8 VSS VDD VDD VSS RBL VDD VSS bitcell8t        $ Q = 0, QB = 1, access off
XR9 VSS VDD VDD VSS RBL VDD VSS bitcell8t        $ Q = 0, QB = 1, access off
XR10 VSS VDD VDD VSS RBL VDD VSS bitcell8t        $ Q = 0, QB = 1, access off
XR11 VSS VDD VDD VSS RBL VDD VSS bitcell8t        $ Q = 0, QB = 1, access off
XR12 VSS VDD VDD VSS RBL VDD VSS bitcell8t        $ Q = 0, QB = 1, access off
XR13 VSS VDD VDD VSS RBL VDD VSS bitcell8t        $ Q = 0, QB = 1, access off
XR14 VSS VDD VDD VSS RBL VDD VSS bitcell8t        $ Q = 0, QB = 1, access off
XR15 VSS VDD VDD VSS RBL VDD VSS bitcell8t        $ Q = 0, QB = 1, access off
XSA RBL REPOUT PRER PREBR SAENR TRIM0 TRIM1 TRIM2 VDDSA VSS sense_amp_rep
CRBL RBL VSS 31.6f                                 $ the drawn column's RBL wiring, extracted
.ends replica_column
