cal_cosim: the calibration logic in ngspice through d_cosim (Icarus), with a replica stand-in
* ------------------------------------------------------------------------------------------
* cal_cosim.sp    Calibration logic through d_cosim, replica stand-in
* ------------------------------------------------------------------------------------------
.include spice/victrip_cal.sp

* ---- supply and stimulus: CLK 100 MHz from low, rising (vdd/2) at 5, 15, 25 ns ...
* RST_N is released at 32 ns and 192 ns, after low stretches over the edges at 5, 15, 25 ns
* and at 175, 185 ns. Each release is 3 ns before a rising edge, so the first edge after it
* (35 ns, 195 ns) is edge 1 of the synchroniser.
VDDD VDDD 0 {vdd}
VCLK CLK 0 PULSE(0 {vdd} 4.95n 100p 100p 4.9n 10n)
VRST RST_N 0 PWL(0 0 31.95n 0 32.05n {vdd} 171.95n {vdd} 172.05n 0 191.95n 0 192.05n {vdd})

* ---- device under test
XCAL CLK RST_N REP_OUT PRE_R EVAL_R TRIM0 TRIM1 TRIM2 READY CAL_FAIL VDDD 0 victrip_cal_a

* ---- replica stand-in: passes from TRIM = 3 in the first calibration, never after 170 ns
* 10 kOhm and 50 fF (0.5 ns, a sense amplifier's response): REP_OUT settles well inside the
* eval cycle and falls only after the edge that samples it.
BREP REP_RAW 0 V = {vdd} * ((v(EVAL_R) > {vdd/2}) && (time < 170n) &&
+ ((v(TRIM2) > {vdd/2}) || ((v(TRIM1) > {vdd/2}) && (v(TRIM0) > {vdd/2}))) ? 1 : 0)
RREP REP_RAW REP_OUT 10k
CREP REP_OUT 0 50f

* ---- loads: 10 fF of wire and ctrl's gates on each output
CLPRE  PRE_R    0 10f
CLEVAL EVAL_R   0 10f
CLT0   TRIM0    0 10f
CLT1   TRIM1    0 10f
CLT2   TRIM2    0 10f
CLRDY  READY    0 10f
CLFAIL CAL_FAIL 0 10f

* ---- analysis
.csparam vdd={vdd}
.control
set num_threads=1
save v(CLK) v(RST_N) v(REP_OUT) v(PRE_R) v(EVAL_R) v(TRIM0) v(TRIM1) v(TRIM2) v(READY) v(CAL_FAIL) i(VDDD)
tran 20p 420n
set wr_singlescale
set wr_vecnames
wrdata cal_cosim.txt v(CLK) v(RST_N) v(REP_OUT) v(PRE_R) v(EVAL_R) v(TRIM0) v(TRIM1) v(TRIM2) v(READY) v(CAL_FAIL) i(VDDD)
echo cal_cosim: 420 ns simulated at vdd $&vdd V
.endc
.end
