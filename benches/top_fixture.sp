* ------------------------------------------------------------------------------------------
* top_fixture.sp    The macro as the top-level benches drive it
* ------------------------------------------------------------------------------------------
* Kit buffers between the stimulus (build/stim) and the macro's pins (nodes pin_*), so every
* input has a real source impedance and edge.

* ---- the macro
XTOP pin_clk pin_rst_n pin_ce pin_we pin_a0 pin_a1 pin_a2 pin_a3
+ pin_d0 pin_d1 pin_d2 pin_d3 pin_d4 pin_d5 pin_d6 pin_d7 pin_d8 pin_d9 pin_d10 pin_d11 pin_d12 pin_d13 pin_d14 pin_d15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15 READY CAL_FAIL CODE0 CODE1 CODE2
+ VDD VDDD 0 victrip

* ---- supplies
VDD    VDD    0  {vdd}                $ the macro
VDDD   VDDD   0  {vdd}                $ calibration logic, excluded from standby
VBENCH vbench 0  {vdd}                $ input buffers, no part of the macro's figures
VCLKD  vclkd  0  {vdd}                $ CLK driver: read_energy's clock share

* ---- CLK: about 29 fF of the macro's gate inputs plus the pin wire
XBCLK  pin_clk  CLK  vclkd  0  sg13g2_buf_4

* ---- reset, controls, address and data
XBRST_N  pin_rst_n   RST_N  vbench 0  sg13g2_buf_1
XBCE     pin_ce      CE     vbench 0  sg13g2_buf_1
XBWE     pin_we      WE     vbench 0  sg13g2_buf_1
XBA0     pin_a0      A0     vbench 0  sg13g2_buf_1
XBA1     pin_a1      A1     vbench 0  sg13g2_buf_1
XBA2     pin_a2      A2     vbench 0  sg13g2_buf_1
XBA3     pin_a3      A3     vbench 0  sg13g2_buf_1
XBD0     pin_d0      D0     vbench 0  sg13g2_buf_1
XBD1     pin_d1      D1     vbench 0  sg13g2_buf_1
XBD2     pin_d2      D2     vbench 0  sg13g2_buf_1
XBD3     pin_d3      D3     vbench 0  sg13g2_buf_1
XBD4     pin_d4      D4     vbench 0  sg13g2_buf_1
XBD5     pin_d5      D5     vbench 0  sg13g2_buf_1
XBD6     pin_d6      D6     vbench 0  sg13g2_buf_1
XBD7     pin_d7      D7     vbench 0  sg13g2_buf_1
XBD8     pin_d8      D8     vbench 0  sg13g2_buf_1
XBD9     pin_d9      D9     vbench 0  sg13g2_buf_1
XBD10    pin_d10     D10    vbench 0  sg13g2_buf_1
XBD11    pin_d11     D11    vbench 0  sg13g2_buf_1
XBD12    pin_d12     D12    vbench 0  sg13g2_buf_1
XBD13    pin_d13     D13    vbench 0  sg13g2_buf_1
XBD14    pin_d14     D14    vbench 0  sg13g2_buf_1
XBD15    pin_d15     D15    vbench 0  sg13g2_buf_1

* ---- 10 fF on every Q pin
CQ0   Q0   0  10f
CQ1   Q1   0  10f
CQ2   Q2   0  10f
CQ3   Q3   0  10f
CQ4   Q4   0  10f
CQ5   Q5   0  10f
CQ6   Q6   0  10f
CQ7   Q7   0  10f
CQ8   Q8   0  10f
CQ9   Q9   0  10f
CQ10  Q10  0  10f
CQ11  Q11  0  10f
CQ12  Q12  0  10f
CQ13  Q13  0  10f
CQ14  Q14  0  10f
CQ15  Q15  0  10f
