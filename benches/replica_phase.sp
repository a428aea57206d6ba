victrip replica_phase: the replica's precharge through two calibration trials at a held code
* ------------------------------------------------------------------------------------------
* replica_phase.sp    Replica precharge quiet in its evaluation cycles
* ------------------------------------------------------------------------------------------
* ctrl's replica drivers and the replica column, as in the macro during calibration (READY
* low, so the data columns' phases stay still). PRE_R and EVAL_R come from kit buffers on
* VDDD, timed as the calibration logic's flops: 150 ps from CLK's edge, 80 ps edges.
.include spice/ctrl.sp
.include spice/replica_column.sp

* ---- supplies
VDD    VDD    0  {vdd}
VDDD   VDDD   0  {vdd}                              $ the calibration logic's supply
VBENCH vbench 0  {vdd}                              $ the bench's own logic supply

* ---- stimulus: 100 MHz CLK, 100 ps edges, rising at 5 + 10 k ns
* edge 15 ns: pre cycle    edge 25 ns: eval cycle    (trial 1)
* edge 35 ns: pre cycle    edge 45 ns: eval cycle    (trial 2)
* edge 55 ns: idle; the run ends in its low phase
VCLKS  clks   0  PWL(0 0 4.95n 0 5.05n {vdd} 9.95n {vdd} 10.05n 0 14.95n 0 15.05n {vdd}
+                 19.95n {vdd} 20.05n 0 24.95n 0 25.05n {vdd} 29.95n {vdd} 30.05n 0
+                 34.95n 0 35.05n {vdd} 39.95n {vdd} 40.05n 0 44.95n 0 45.05n {vdd}
+                 49.95n {vdd} 50.05n 0 54.95n 0 55.05n {vdd} 59.95n {vdd} 60.05n 0)
VPRES  pres   0  PWL(0 0 15.15n 0 15.23n {vdd} 25.15n {vdd} 25.23n 0 35.15n 0 35.23n {vdd}
+                 45.15n {vdd} 45.23n 0)
VEVALS evals  0  PWL(0 0 25.15n 0 25.23n {vdd} 35.15n {vdd} 35.23n 0 45.15n 0 45.23n {vdd}
+                 55.15n {vdd} 55.23n 0)
XBCLK  CLK    clks   vbench 0  sg13g2_buf_4         $ CLK through a kit buffer
XBCE   CE     0      vbench 0  sg13g2_buf_1         $ no access
XBWE   WE     0      vbench 0  sg13g2_buf_1
XBRDY  READY  0      VDDD   0  sg13g2_buf_1         $ calibration running
XBPRE  PRE_R  pres   VDDD   0  sg13g2_buf_1
XBEVAL EVAL_R evals  VDDD   0  sg13g2_buf_1
XBT0   T0     VDDD   VDDD   0  sg13g2_buf_1         $ code 1: the replica's first passing code
XBT1   T1     0      VDDD   0  sg13g2_buf_1
XBT2   T2     0      VDDD   0  sg13g2_buf_1

* ---- device under test: ctrl's phase generator and the replica
XPH    CLK CE WE READY PRE_R EVAL_R ga gab gd gdb PRE PREB SAEN ENR ENW WEN LE LEB
+      PRER PREBR SAENR RWLR VDD 0 ctrl_phase
XREP   RWLR PRER PREBR SAENR T0 T1 T2 REPOUT VDD VDD 0 replica_column

* ---- loads
CREP   REPOUT 0 2f                                  $ the logic's input and wire

* ---- analysis
.tran 20p 60n uic
.control
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(clk) v(pre_r) v(eval_r) v(prer) v(prebr) v(rwlr) v(saenr) v(xrep.rbl) v(repout)
run
wrdata replica_phase.txt v(clk) v(pre_r) v(eval_r) v(prer) v(prebr) v(rwlr) v(saenr) v(xrep.rbl) v(repout)
.endc
.end
