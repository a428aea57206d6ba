* ------------------------------------------------------------------------------------------
* array.sp    Sixteen 8T columns with wordline and RBL wire loads
* ------------------------------------------------------------------------------------------
.subckt array WBL0 WBLB0 WBL1 WBLB1 WBL2 WBLB2 WBL3 WBLB3 WBL4 WBLB4 WBL5 WBLB5 WBL6 WBLB6 WBL7 WBLB7 WBL8 WBLB8 WBL9 WBLB9 WBL10 WBLB10 WBL11 WBLB11 WBL12 WBLB12 WBL13 WBLB13 WBL14 WBLB14 WBL15 WBLB15
+ RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15
+ WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15
+ SAO0 SAO1 SAO2 SAO3 SAO4 SAO5 SAO6 SAO7 SAO8 SAO9 SAO10 SAO11 SAO12 SAO13 SAO14 SAO15 PRE PREB SAEN TRIM0 TRIM1 TRIM2 VDD VDDSA VSS

* ---- sixteen columns on shared wordlines
XCOL0 WBL0 WBLB0 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 SAO0 PRE PREB SAEN TRIM0 TRIM1 TRIM2 VDD VDDSA VSS column
XCOL1 WBL1 WBLB1 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 SAO1 PRE PREB SAEN TRIM0 TRIM1 TRIM2 VDD VDDSA VSS column
XCOL2 WBL2 WBLB2 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 SAO2 PRE PREB SAEN TRIM0 TRIM1 TRIM2 VDD VDDSA VSS column
XCOL3 WBL3 WBLB3 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 SAO3 PRE PREB SAEN TRIM0 TRIM1 TRIM2 VDD VDDSA VSS column
XCOL4 WBL4 WBLB4 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 SAO4 PRE PREB SAEN TRIM0 TRIM1 TRIM2 VDD VDDSA VSS column
XCOL5 WBL5 WBLB5 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 SAO5 PRE PREB SAEN TRIM0 TRIM1 TRIM2 VDD VDDSA VSS column
XCOL6 WBL6 WBLB6 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 SAO6 PRE PREB SAEN TRIM0 TRIM1 TRIM2 VDD VDDSA VSS column
XCOL7 WBL7 WBLB7 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 SAO7 PRE PREB SAEN TRIM0 TRIM1 TRIM2 VDD VDDSA VSS column
XCOL8 WBL8 WBLB8 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 SAO8 PRE PREB SAEN TRIM0 TRIM1 TRIM2 VDD VDDSA VSS column
XCOL9 WBL9 WBLB9 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 SAO9 PRE PREB SAEN TRIM0 TRIM1 TRIM2 VDD VDDSA VSS column
XCOL10 WBL10 WBLB10 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 SAO10 PRE PREB SAEN TRIM0 TRIM1 TRIM2 VDD VDDSA VSS column
XCOL11 WBL11 WBLB11 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 SAO11 PRE PREB SAEN TRIM0 TRIM1 TRIM2 VDD VDDSA VSS column
XCOL12 WBL12 WBLB12 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 SAO12 PRE PREB SAEN TRIM0 TRIM1 TRIM2 VDD VDDSA VSS column
XCOL13 WBL13 WBLB13 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 SAO13 PRE PREB SAEN TRIM0 TRIM1 TRIM2 VDD VDDSA VSS column
XCOL14 WBL14 WBLB14 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 SAO14 PRE PREB SAEN TRIM0 TRIM1 TRIM2 VDD VDDSA VSS column
XCOL15 WBL15 WBLB15 RWL0 RWL1 RWL2 RWL3 RWL4 RWL5 RWL6 RWL7 RWL8 RWL9 RWL10 RWL11 RWL12 RWL13 RWL14 RWL15 WWL0 WWL1 WWL2 WWL3 WWL4 WWL5 WWL6 WWL7 WWL8 WWL9 WWL10 WWL11 WWL12 WWL13 WWL14 WWL15 SAO15 PRE PREB SAEN TRIM0 TRIM1 TRIM2 VDD VDDSA VSS column

* ---- wordline wire outside the columns
* Each drawn column's extraction holds its own segment of every wordline (RWL0: 1.4 fF, 1.1 of
* it to ground), 22 fF over the 16 columns; these 5 fF are the line's run beyond them.
CRW0   RWL0   VSS  5f
CWW0   WWL0   VSS  5f
CRW1   RWL1   VSS  5f
CWW1   WWL1   VSS  5f
CRW2   RWL2   VSS  5f
CWW2   WWL2   VSS  5f
CRW3   RWL3   VSS  5f
CWW3   WWL3   VSS  5f
CRW4   RWL4   VSS  5f
CWW4   WWL4   VSS  5f
CRW5   RWL5   VSS  5f
CWW5   WWL5   VSS  5f
CRW6   RWL6   VSS  5f
CWW6   WWL6   VSS  5f
CRW7   RWL7   VSS  5f
CWW7   WWL7   VSS  5f
CRW8   RWL8   VSS  5f
CWW8   WWL8   VSS  5f
CRW9   RWL9   VSS  5f
CWW9   WWL9   VSS  5f
CRW10  RWL10  VSS  5f
CWW10  WWL10  VSS  5f
CRW11  RWL11  VSS  5f
CWW11  WWL11  VSS  5f
CRW12  RWL12  VSS  5f
CWW12  WWL12  VSS  5f
CRW13  RWL13  VSS  5f
CWW13  WWL13  VSS  5f
CRW14  RWL14  VSS  5f
CWW14  WWL14  VSS  5f
CRW15  RWL15  VSS  5f
CWW15  WWL15  VSS  5f

* ---- RBL to RBL across the VSS shield track between any two columns (nodes XCOLn.RBL)
* Two drawn columns side by side couple 0.088 fF (make rbl_coupling), held here as 0.12 fF,
* the first drawing's 0.108 fF rounded up.
* Unshielded, 40 um of side-by-side metal would couple about 1.6 fF, enough to pull a
* floating RBL holding a 1 past its trip point while both neighbours fall (second review,
* case 1).
CRBL0_1    xcol0.rbl   xcol1.rbl   0.12f
CRBL1_2    xcol1.rbl   xcol2.rbl   0.12f
CRBL2_3    xcol2.rbl   xcol3.rbl   0.12f
CRBL3_4    xcol3.rbl   xcol4.rbl   0.12f
CRBL4_5    xcol4.rbl   xcol5.rbl   0.12f
CRBL5_6    xcol5.rbl   xcol6.rbl   0.12f
CRBL6_7    xcol6.rbl   xcol7.rbl   0.12f
CRBL7_8    xcol7.rbl   xcol8.rbl   0.12f
CRBL8_9    xcol8.rbl   xcol9.rbl   0.12f
CRBL9_10   xcol9.rbl   xcol10.rbl  0.12f
CRBL10_11  xcol10.rbl  xcol11.rbl  0.12f
CRBL11_12  xcol11.rbl  xcol12.rbl  0.12f
CRBL12_13  xcol12.rbl  xcol13.rbl  0.12f
CRBL13_14  xcol13.rbl  xcol14.rbl  0.12f
CRBL14_15  xcol14.rbl  xcol15.rbl  0.12f
.ends array
