* ------------------------------------------------------------------------------------------
* victrip_cal.sp    Calibration logic inside ngspice through d_cosim
* ------------------------------------------------------------------------------------------
* rtl/victrip_cal.sv as compiled by make rtl (build/victrip_cal.vvp). Needs .param vdd and
* the kit's standard cells; signoff supplies both, and replaces $ROOT with the project root.
*
* d_cosim maps the Verilog module's ports in declaration order, inputs then outputs, and a
* vector most significant bit first: [clk rst_n rep_out] [pre_r eval_r trim[2] trim[1]
* trim[0] ready cal_fail].
.subckt victrip_cal_a CLK RST_N REP_OUT PRE_R EVAL_R TRIM0 TRIM1 TRIM2 READY CAL_FAIL VDDD VSS

* ---- inputs through adc_bridges
* One threshold at vdd/2 for both levels, so a mid-rail REP_OUT reads as 0 or 1, never as X
* (design review, R5). 50 ps stands for an input buffer's delay (the default is 1 ns).
AIN [%vd(CLK VSS) %vd(RST_N VSS) %vd(REP_OUT VSS)] [clk_d rst_n_d rep_d] cal_in
.model cal_in adc_bridge (in_low={vdd/2} in_high={vdd/2} rise_delay=50p fall_delay=50p)

* ---- the logic in Icarus
* delay = 100 ps stands for a kit flip-flop's clock-to-Q (the default is 1 ns).
ACAL [clk_d rst_n_d rep_d] [pre_d eval_d t2_d t1_d t0_d ready_d fail_d] cal_logic
.model cal_logic d_cosim (simulation="ivlng" sim_args=["$ROOT/build/victrip_cal.vvp"] delay=100p)

* ---- outputs through dac_bridges: 80 ps edges (the default is 1 ns), X at mid-rail
AOUT [pre_d eval_d t2_d t1_d t0_d ready_d fail_d] [pre_a eval_a t2_a t1_a t0_a ready_a fail_a] cal_out
.model cal_out dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=80p t_fall=80p)

* ---- wire from each bridge to its buffer
* Keep 2 fF here: a bridge edge straight into a MOS gate stopped the transient with
* 'timestep too small' (kit notes).
CPRE   pre_a   VSS 2f
CEVAL  eval_a  VSS 2f
CT2    t2_a    VSS 2f
CT1    t1_a    VSS 2f
CT0    t0_a    VSS 2f
CREADY ready_a VSS 2f
CFAIL  fail_a  VSS 2f

* ---- kit output buffers (X A VDD VSS) on VDDD, so every output has a real edge and the
* logic's output current is drawn from its own supply
XBPRE   PRE_R    pre_a   VDDD VSS sg13g2_buf_1
XBEVAL  EVAL_R   eval_a  VDDD VSS sg13g2_buf_1
XBT2    TRIM2    t2_a    VDDD VSS sg13g2_buf_1
XBT1    TRIM1    t1_a    VDDD VSS sg13g2_buf_1
XBT0    TRIM0    t0_a    VDDD VSS sg13g2_buf_1
XBREADY READY    ready_a VDDD VSS sg13g2_buf_1
XBFAIL  CAL_FAIL fail_a  VDDD VSS sg13g2_buf_1
.ends victrip_cal_a
