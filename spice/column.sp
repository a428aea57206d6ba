* ------------------------------------------------------------------------------------------
* column.sp    One array column: 16 cells and a sense amplifier
* ------------------------------------------------------------------------------------------
* The LVS schematic of layout/column.tcl: benches simulate the drawn column's extraction.
.subckt column WBL WBLB RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 SAO PRE PREB SAEN TRIM0 TRIM1 TRIM2 VDD VDDSA VSS

* ---- sixteen cells on one RBL
XC0   WBL   WBLB  WWL0  RWL0  RBL   VDD   VSS   bitcell8t
XC1   WBL   WBLB  WWL1  RWL1  RBL   VDD   VSS   bitcell8t
XC2   WBL   WBLB  WWL2  RWL2  RBL   VDD   VSS   bitcell8t
XC3   WBL   WBLB  WWL3  RWL3  RBL   VDD   VSS   bitcell8t
XC4   WBL   WBLB  WWL4  RWL4  RBL   VDD   VSS   bitcell8t
XC5   WBL   WBLB  WWL5  RWL5  RBL   VDD   VSS   bitcell8t
XC6   WBL   WBLB  WWL6  RWL6  RBL   VDD   VSS   bitcell8t
XC7   WBL   WBLB  WWL7  RWL7  RBL   VDD   VSS   bitcell8t
XC8   WBL   WBLB  WWL8  RWL8  RBL   VDD   VSS   bitcell8t
XC9   WBL   WBLB  WWL9  RWL9  RBL   VDD   VSS   bitcell8t
XC10  WBL   WBLB  WWL10 RWL10 RBL   VDD   VSS   bitcell8t
XC11  WBL   WBLB  WWL11 RWL11 RBL   VDD   VSS   bitcell8t
XC12  WBL   WBLB  WWL12 RWL12 RBL   VDD   VSS   bitcell8t
XC13  WBL   WBLB  WWL13 RWL13 RBL   VDD   VSS   bitcell8t
XC14  WBL   WBLB  WWL14 RWL14 RBL   VDD   VSS   bitcell8t
XC15  WBL   WBLB  WWL15 RWL15 RBL   VDD   VSS   bitcell8t

* ---- sense amplifier on its own supply branch, so benches read its current apart
XSA RBL SAO PRE PREB SAEN TRIM0 TRIM1 TRIM2 VDDSA VSS sense_amp
.ends column
