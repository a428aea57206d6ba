* ------------------------------------------------------------------------------------------
* sa_loads.sp    One more column's load on PRE, PREB and SAEN: its amplifier and its wiring
* ------------------------------------------------------------------------------------------
* A bench that holds ctrl's phase generator and fewer than sixteen drawn columns places one
* of these for each column left out, so that ctrl drives PRE, PREB and SAEN into sixteen
* amplifiers and their wiring, as in the macro. The wiring is the drawn column's, summed net
* to net from the extraction that signoff made of it in an ff run on commit 23e01de: PRE and
* PREB run side by side through the column, 3.58 fF apart, so PREB's rise at PRE's fall
* lifts PRE. Grounded lumps leave that out.
.subckt sa_load PRE PREB SAEN TRIM0 TRIM1 TRIM2 VDD VSS
XSA   rbl sao PRE PREB SAEN TRIM0 TRIM1 TRIM2 VDD VSS sense_amp
* ---- RBL: the column's C_RBL (55.6-57.8 fF over the corners, the model's cbl bench) less
* an estimated 7 fF of the amplifier's own gates and junctions, which the instance brings;
* no cell reads or leaks, so the line holds its level as a column reading a 1 nearly does
CRBL  rbl   VSS   50f
CSAO  sao   VSS   2f                    $ an output latch's input
* ---- the column's wiring on the three lines (extraction, fF)
CPP   PRE   PREB  3.58f                 $ the two lines side by side
CPS   PRE   VSS   1.72f                 $ 1.47 to VSS, 0.25 to the amplifier's inner nodes
CPD   PRE   VDD   0.41f
CPR   PRE   rbl   0.14f
CPO   PRE   sao   0.04f
CBD   PREB  VDD   5.13f
CBS   PREB  VSS   1.41f                 $ 1.12 to VSS, 0.29 to the amplifier's inner nodes
CBR   PREB  rbl   0.10f
CSS   SAEN  VSS   0.32f
CSR   SAEN  rbl   0.04f
.ends sa_load
