decoder: 4-to-16 decode and wordline drivers, in their loads -- decode time, WL time, glitch, leakage
* ------------------------------------------------------------------------------------------
* decoder.sp    Row decoder and wordline drivers in their loads
* ------------------------------------------------------------------------------------------
* The decoder on its own supply VDDD. Rows 0 and 15 carry 16 real cells on a distributed
* wordline; the other 28 wordlines carry the same load as one capacitor at the driver.
.include spice/decoder.sp
.csparam vdd={vdd}

* ---- supplies and held lines
VDDD   vddd   0  {vdd}
VDDA   vdda   0  {vdd}
VBL    vbl    0  {vdd}
VRBL   rbl    0  0.5

* ---- stimulus: 10 ns cycles, CLK low 0-5 ns of each, high 5-10 ns
* A changes 0.5 ns into the low phase, while ctrl's latches are open; ENR or ENW rises at
* CLK rise and falls at CLK fall.
*   cycle 0  A=0000  ENR: RWL0  (real row)
*   cycle 1  A=1111  ENW: WWL15 (real row)     all four bits change
*   cycle 2  A=0000  ENW: WWL0  (real row)     all four bits change
*   cycle 3  A=1111  ENR: RWL15 (real row)     all four bits change
*   cycle 4  A=1110  ENR: RWL14                A0 alone (low predecoder)
*   cycle 5  A=0110  ENW: WWL6                 A3 alone (high predecoder)
*   60-80 ns rest, enables low: the decoder's supply current over 75-80 ns
VA0    a0     0  PWL(0 0 10.5n 0 10.6n {vdd} 20.5n {vdd} 20.6n 0 30.5n 0 30.6n {vdd} 40.5n {vdd} 40.6n 0 50.5n 0 50.6n 0)
VA1    a1     0  PWL(0 0 10.5n 0 10.6n {vdd} 20.5n {vdd} 20.6n 0 30.5n 0 30.6n {vdd} 40.5n {vdd} 40.6n {vdd} 50.5n {vdd} 50.6n {vdd})
VA2    a2     0  PWL(0 0 10.5n 0 10.6n {vdd} 20.5n {vdd} 20.6n 0 30.5n 0 30.6n {vdd} 40.5n {vdd} 40.6n {vdd} 50.5n {vdd} 50.6n {vdd})
VA3    a3     0  PWL(0 0 10.5n 0 10.6n {vdd} 20.5n {vdd} 20.6n 0 30.5n 0 30.6n {vdd} 40.5n {vdd} 40.6n {vdd} 50.5n {vdd} 50.6n 0)
VENR   enr    0  PWL(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0 35n 0 35.1n {vdd} 40n {vdd} 40.1n 0 45n 0 45.1n {vdd} 50n {vdd} 50.1n 0)
VENW   enw    0  PWL(0 0 15n 0 15.1n {vdd} 20n {vdd} 20.1n 0 25n 0 25.1n {vdd} 30n {vdd} 30.1n 0 55n 0 55.1n {vdd} 60n {vdd} 60.1n 0)

* ---- device under test
XDEC a0 a1 a2 a3 enr enw rwl0 rwl1 rwl2 rwl3 rwl4 rwl5 rwl6 rwl7 rwl8 rwl9 rwl10 rwl11 rwl12 rwl13 rwl14 rwl15
+ wwl0 wwl1 wwl2 wwl3 wwl4 wwl5 wwl6 wwl7 wwl8 wwl9 wwl10 wwl11 wwl12 wwl13 wwl14 wwl15 vddd 0 decoder

* ---- rows without cells: 16 x (2 fF of wire + one cell's gate, from the bitcell bench)
CR1   rwl1   0  38.4f   $ 16 x (2 fF + 0.40 fF)
CW1   wwl1   0  40.3f   $ 16 x (2 fF + 0.52 fF)
CR2   rwl2   0  38.4f   $ 16 x (2 fF + 0.40 fF)
CW2   wwl2   0  40.3f   $ 16 x (2 fF + 0.52 fF)
CR3   rwl3   0  38.4f   $ 16 x (2 fF + 0.40 fF)
CW3   wwl3   0  40.3f   $ 16 x (2 fF + 0.52 fF)
CR4   rwl4   0  38.4f   $ 16 x (2 fF + 0.40 fF)
CW4   wwl4   0  40.3f   $ 16 x (2 fF + 0.52 fF)
CR5   rwl5   0  38.4f   $ 16 x (2 fF + 0.40 fF)
CW5   wwl5   0  40.3f   $ 16 x (2 fF + 0.52 fF)
CR6   rwl6   0  38.4f   $ 16 x (2 fF + 0.40 fF)
CW6   wwl6   0  40.3f   $ 16 x (2 fF + 0.52 fF)
CR7   rwl7   0  38.4f   $ 16 x (2 fF + 0.40 fF)
CW7   wwl7   0  40.3f   $ 16 x (2 fF + 0.52 fF)
CR8   rwl8   0  38.4f   $ 16 x (2 fF + 0.40 fF)
CW8   wwl8   0  40.3f   $ 16 x (2 fF + 0.52 fF)
CR9   rwl9   0  38.4f   $ 16 x (2 fF + 0.40 fF)
CW9   wwl9   0  40.3f   $ 16 x (2 fF + 0.52 fF)
CR10  rwl10  0  38.4f   $ 16 x (2 fF + 0.40 fF)
CW10  wwl10  0  40.3f   $ 16 x (2 fF + 0.52 fF)
CR11  rwl11  0  38.4f   $ 16 x (2 fF + 0.40 fF)
CW11  wwl11  0  40.3f   $ 16 x (2 fF + 0.52 fF)
CR12  rwl12  0  38.4f   $ 16 x (2 fF + 0.40 fF)
CW12  wwl12  0  40.3f   $ 16 x (2 fF + 0.52 fF)
CR13  rwl13  0  38.4f   $ 16 x (2 fF + 0.40 fF)
CW13  wwl13  0  40.3f   $ 16 x (2 fF + 0.52 fF)
CR14  rwl14  0  38.4f   $ 16 x (2 fF + 0.40 fF)
CW14  wwl14  0  40.3f   $ 16 x (2 fF + 0.52 fF)

* ---- row 0: a cell on each 5 ohm, 2 fF section, the 16th at the far end
* bit lines held high, RBL at 0.5 V
RR0_1 rwl0 rwl0_1 5
CRR0_1 rwl0_1 0 2f
RW0_1 wwl0 wwl0_1 5
CWW0_1 wwl0_1 0 2f
XC0_1 vbl vbl wwl0_1 rwl0_1 rbl vdda 0 bitcell8t
RR0_2 rwl0_1 rwl0_2 5
CRR0_2 rwl0_2 0 2f
RW0_2 wwl0_1 wwl0_2 5
CWW0_2 wwl0_2 0 2f
XC0_2 vbl vbl wwl0_2 rwl0_2 rbl vdda 0 bitcell8t
RR0_3 rwl0_2 rwl0_3 5
CRR0_3 rwl0_3 0 2f
RW0_3 wwl0_2 wwl0_3 5
CWW0_3 wwl0_3 0 2f
XC0_3 vbl vbl wwl0_3 rwl0_3 rbl vdda 0 bitcell8t
RR0_4 rwl0_3 rwl0_4 5
CRR0_4 rwl0_4 0 2f
RW0_4 wwl0_3 wwl0_4 5
CWW0_4 wwl0_4 0 2f
XC0_4 vbl vbl wwl0_4 rwl0_4 rbl vdda 0 bitcell8t
RR0_5 rwl0_4 rwl0_5 5
CRR0_5 rwl0_5 0 2f
RW0_5 wwl0_4 wwl0_5 5
CWW0_5 wwl0_5 0 2f
XC0_5 vbl vbl wwl0_5 rwl0_5 rbl vdda 0 bitcell8t
RR0_6 rwl0_5 rwl0_6 5
CRR0_6 rwl0_6 0 2f
RW0_6 wwl0_5 wwl0_6 5
CWW0_6 wwl0_6 0 2f
XC0_6 vbl vbl wwl0_6 rwl0_6 rbl vdda 0 bitcell8t
RR0_7 rwl0_6 rwl0_7 5
CRR0_7 rwl0_7 0 2f
RW0_7 wwl0_6 wwl0_7 5
CWW0_7 wwl0_7 0 2f
XC0_7 vbl vbl wwl0_7 rwl0_7 rbl vdda 0 bitcell8t
RR0_8 rwl0_7 rwl0_8 5
CRR0_8 rwl0_8 0 2f
RW0_8 wwl0_7 wwl0_8 5
CWW0_8 wwl0_8 0 2f
XC0_8 vbl vbl wwl0_8 rwl0_8 rbl vdda 0 bitcell8t
RR0_9 rwl0_8 rwl0_9 5
CRR0_9 rwl0_9 0 2f
RW0_9 wwl0_8 wwl0_9 5
CWW0_9 wwl0_9 0 2f
XC0_9 vbl vbl wwl0_9 rwl0_9 rbl vdda 0 bitcell8t
RR0_10 rwl0_9 rwl0_10 5
CRR0_10 rwl0_10 0 2f
RW0_10 wwl0_9 wwl0_10 5
CWW0_10 wwl0_10 0 2f
XC0_10 vbl vbl wwl0_10 rwl0_10 rbl vdda 0 bitcell8t
RR0_11 rwl0_10 rwl0_11 5
CRR0_11 rwl0_11 0 2f
RW0_11 wwl0_10 wwl0_11 5
CWW0_11 wwl0_11 0 2f
XC0_11 vbl vbl wwl0_11 rwl0_11 rbl vdda 0 bitcell8t
RR0_12 rwl0_11 rwl0_12 5
CRR0_12 rwl0_12 0 2f
RW0_12 wwl0_11 wwl0_12 5
CWW0_12 wwl0_12 0 2f
XC0_12 vbl vbl wwl0_12 rwl0_12 rbl vdda 0 bitcell8t
RR0_13 rwl0_12 rwl0_13 5
CRR0_13 rwl0_13 0 2f
RW0_13 wwl0_12 wwl0_13 5
CWW0_13 wwl0_13 0 2f
XC0_13 vbl vbl wwl0_13 rwl0_13 rbl vdda 0 bitcell8t
RR0_14 rwl0_13 rwl0_14 5
CRR0_14 rwl0_14 0 2f
RW0_14 wwl0_13 wwl0_14 5
CWW0_14 wwl0_14 0 2f
XC0_14 vbl vbl wwl0_14 rwl0_14 rbl vdda 0 bitcell8t
RR0_15 rwl0_14 rwl0_15 5
CRR0_15 rwl0_15 0 2f
RW0_15 wwl0_14 wwl0_15 5
CWW0_15 wwl0_15 0 2f
XC0_15 vbl vbl wwl0_15 rwl0_15 rbl vdda 0 bitcell8t
RR0_16 rwl0_15 rwl0_16 5
CRR0_16 rwl0_16 0 2f
RW0_16 wwl0_15 wwl0_16 5
CWW0_16 wwl0_16 0 2f
XC0_16 vbl vbl wwl0_16 rwl0_16 rbl vdda 0 bitcell8t
.ic v(xc0_1.q)=0 v(xc0_1.qb)={vdd} v(xc0_2.q)=0 v(xc0_2.qb)={vdd} v(xc0_3.q)=0 v(xc0_3.qb)={vdd} v(xc0_4.q)=0 v(xc0_4.qb)={vdd} v(xc0_5.q)=0 v(xc0_5.qb)={vdd} v(xc0_6.q)=0 v(xc0_6.qb)={vdd} v(xc0_7.q)=0 v(xc0_7.qb)={vdd} v(xc0_8.q)=0 v(xc0_8.qb)={vdd} v(xc0_9.q)=0 v(xc0_9.qb)={vdd} v(xc0_10.q)=0 v(xc0_10.qb)={vdd} v(xc0_11.q)=0 v(xc0_11.qb)={vdd} v(xc0_12.q)=0 v(xc0_12.qb)={vdd} v(xc0_13.q)=0 v(xc0_13.qb)={vdd} v(xc0_14.q)=0 v(xc0_14.qb)={vdd} v(xc0_15.q)=0 v(xc0_15.qb)={vdd} v(xc0_16.q)=0 v(xc0_16.qb)={vdd}

* ---- row 15, as row 0
RR15_1 rwl15 rwl15_1 5
CRR15_1 rwl15_1 0 2f
RW15_1 wwl15 wwl15_1 5
CWW15_1 wwl15_1 0 2f
XC15_1 vbl vbl wwl15_1 rwl15_1 rbl vdda 0 bitcell8t
RR15_2 rwl15_1 rwl15_2 5
CRR15_2 rwl15_2 0 2f
RW15_2 wwl15_1 wwl15_2 5
CWW15_2 wwl15_2 0 2f
XC15_2 vbl vbl wwl15_2 rwl15_2 rbl vdda 0 bitcell8t
RR15_3 rwl15_2 rwl15_3 5
CRR15_3 rwl15_3 0 2f
RW15_3 wwl15_2 wwl15_3 5
CWW15_3 wwl15_3 0 2f
XC15_3 vbl vbl wwl15_3 rwl15_3 rbl vdda 0 bitcell8t
RR15_4 rwl15_3 rwl15_4 5
CRR15_4 rwl15_4 0 2f
RW15_4 wwl15_3 wwl15_4 5
CWW15_4 wwl15_4 0 2f
XC15_4 vbl vbl wwl15_4 rwl15_4 rbl vdda 0 bitcell8t
RR15_5 rwl15_4 rwl15_5 5
CRR15_5 rwl15_5 0 2f
RW15_5 wwl15_4 wwl15_5 5
CWW15_5 wwl15_5 0 2f
XC15_5 vbl vbl wwl15_5 rwl15_5 rbl vdda 0 bitcell8t
RR15_6 rwl15_5 rwl15_6 5
CRR15_6 rwl15_6 0 2f
RW15_6 wwl15_5 wwl15_6 5
CWW15_6 wwl15_6 0 2f
XC15_6 vbl vbl wwl15_6 rwl15_6 rbl vdda 0 bitcell8t
RR15_7 rwl15_6 rwl15_7 5
CRR15_7 rwl15_7 0 2f
RW15_7 wwl15_6 wwl15_7 5
CWW15_7 wwl15_7 0 2f
XC15_7 vbl vbl wwl15_7 rwl15_7 rbl vdda 0 bitcell8t
RR15_8 rwl15_7 rwl15_8 5
CRR15_8 rwl15_8 0 2f
RW15_8 wwl15_7 wwl15_8 5
CWW15_8 wwl15_8 0 2f
XC15_8 vbl vbl wwl15_8 rwl15_8 rbl vdda 0 bitcell8t
RR15_9 rwl15_8 rwl15_9 5
CRR15_9 rwl15_9 0 2f
RW15_9 wwl15_8 wwl15_9 5
CWW15_9 wwl15_9 0 2f
XC15_9 vbl vbl wwl15_9 rwl15_9 rbl vdda 0 bitcell8t
RR15_10 rwl15_9 rwl15_10 5
CRR15_10 rwl15_10 0 2f
RW15_10 wwl15_9 wwl15_10 5
CWW15_10 wwl15_10 0 2f
XC15_10 vbl vbl wwl15_10 rwl15_10 rbl vdda 0 bitcell8t
RR15_11 rwl15_10 rwl15_11 5
CRR15_11 rwl15_11 0 2f
RW15_11 wwl15_10 wwl15_11 5
CWW15_11 wwl15_11 0 2f
XC15_11 vbl vbl wwl15_11 rwl15_11 rbl vdda 0 bitcell8t
RR15_12 rwl15_11 rwl15_12 5
CRR15_12 rwl15_12 0 2f
RW15_12 wwl15_11 wwl15_12 5
CWW15_12 wwl15_12 0 2f
XC15_12 vbl vbl wwl15_12 rwl15_12 rbl vdda 0 bitcell8t
RR15_13 rwl15_12 rwl15_13 5
CRR15_13 rwl15_13 0 2f
RW15_13 wwl15_12 wwl15_13 5
CWW15_13 wwl15_13 0 2f
XC15_13 vbl vbl wwl15_13 rwl15_13 rbl vdda 0 bitcell8t
RR15_14 rwl15_13 rwl15_14 5
CRR15_14 rwl15_14 0 2f
RW15_14 wwl15_13 wwl15_14 5
CWW15_14 wwl15_14 0 2f
XC15_14 vbl vbl wwl15_14 rwl15_14 rbl vdda 0 bitcell8t
RR15_15 rwl15_14 rwl15_15 5
CRR15_15 rwl15_15 0 2f
RW15_15 wwl15_14 wwl15_15 5
CWW15_15 wwl15_15 0 2f
XC15_15 vbl vbl wwl15_15 rwl15_15 rbl vdda 0 bitcell8t
RR15_16 rwl15_15 rwl15_16 5
CRR15_16 rwl15_16 0 2f
RW15_16 wwl15_15 wwl15_16 5
CWW15_16 wwl15_16 0 2f
XC15_16 vbl vbl wwl15_16 rwl15_16 rbl vdda 0 bitcell8t
.ic v(xc15_1.q)=0 v(xc15_1.qb)={vdd} v(xc15_2.q)=0 v(xc15_2.qb)={vdd} v(xc15_3.q)=0 v(xc15_3.qb)={vdd} v(xc15_4.q)=0 v(xc15_4.qb)={vdd} v(xc15_5.q)=0 v(xc15_5.qb)={vdd} v(xc15_6.q)=0 v(xc15_6.qb)={vdd} v(xc15_7.q)=0 v(xc15_7.qb)={vdd} v(xc15_8.q)=0 v(xc15_8.qb)={vdd} v(xc15_9.q)=0 v(xc15_9.qb)={vdd} v(xc15_10.q)=0 v(xc15_10.qb)={vdd} v(xc15_11.q)=0 v(xc15_11.qb)={vdd} v(xc15_12.q)=0 v(xc15_12.qb)={vdd} v(xc15_13.q)=0 v(xc15_13.qb)={vdd} v(xc15_14.q)=0 v(xc15_14.qb)={vdd} v(xc15_15.q)=0 v(xc15_15.qb)={vdd} v(xc15_16.q)=0 v(xc15_16.qb)={vdd}

* ---- analysis
.control
set num_threads=1
save v(a0) v(a1) v(a2) v(a3) v(enr) v(enw) v(xdec.d0) v(xdec.d1) v(xdec.d2) v(xdec.d3) v(xdec.d4) v(xdec.d5) v(xdec.d6) v(xdec.d7) v(xdec.d8) v(xdec.d9) v(xdec.d10) v(xdec.d11) v(xdec.d12) v(xdec.d13) v(xdec.d14) v(xdec.d15) v(rwl0) v(wwl0) v(rwl1) v(wwl1) v(rwl2) v(wwl2) v(rwl3) v(wwl3) v(rwl4) v(wwl4) v(rwl5) v(wwl5) v(rwl6) v(wwl6) v(rwl7) v(wwl7) v(rwl8) v(wwl8) v(rwl9) v(wwl9) v(rwl10) v(wwl10) v(rwl11) v(wwl11) v(rwl12) v(wwl12) v(rwl13) v(wwl13) v(rwl14) v(wwl14) v(rwl15) v(wwl15) v(rwl0_16) v(wwl0_16) v(rwl15_16) v(wwl15_16) i(vddd)
tran 10p 80n
set wr_singlescale
set wr_vecnames
wrdata decoder.txt v(a0) v(a1) v(a2) v(a3) v(enr) v(enw) v(xdec.d0) v(xdec.d1) v(xdec.d2) v(xdec.d3) v(xdec.d4) v(xdec.d5) v(xdec.d6) v(xdec.d7) v(xdec.d8) v(xdec.d9) v(xdec.d10) v(xdec.d11) v(xdec.d12) v(xdec.d13) v(xdec.d14) v(xdec.d15) v(rwl0) v(wwl0) v(rwl1) v(wwl1) v(rwl2) v(wwl2) v(rwl3) v(wwl3) v(rwl4) v(wwl4) v(rwl5) v(wwl5) v(rwl6) v(wwl6) v(rwl7) v(wwl7) v(rwl8) v(wwl8) v(rwl9) v(wwl9) v(rwl10) v(wwl10) v(rwl11) v(wwl11) v(rwl12) v(wwl12) v(rwl13) v(wwl13) v(rwl14) v(wwl14) v(rwl15) v(wwl15) v(rwl0_16) v(wwl0_16) v(rwl15_16) v(wwl15_16) i(vddd)
echo vdd_v = $&vdd
.endc
.end
