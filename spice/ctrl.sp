* ------------------------------------------------------------------------------------------
* ctrl.sp    victrip controller: latches, phases, output latches
* ------------------------------------------------------------------------------------------
* Hand-drawn gates sized for standby (CLK low, CE low): each device that is off there is a
* PMOS at L = 0.2 um (4.5x less leakage than 0.13 um at ff 1.32 V 70 C) or a short, narrow
* or stacked NMOS. Kit cells stay only where they set PRE's fall, the edge that calibration
* and the replica copy.
.include dlat.sp
.include outlatch.sp

* ==========================================================================================
* ctrl_phase    phase generator and the replica's copies of its drivers
* ==========================================================================================
* cal_margin instantiates it alone; keep its ports.
.subckt ctrl_phase CLK CE WE READY PRE_R EVAL_R GA GAB GD GDB PRE PREB SAEN ENR ENW WEN
+ LE LEB PRER PREBR SAENR RWLR VDD VSS

* ---- clock (standby: CLK 0, clkb 1, clkp 0)
XMCBP  clkb   CLK    VDD    VDD  sg13_lv_pmos  w=0.6u   l=0.13u   $ CLKB: latch gates
XMCBN  clkb   CLK    VSS    VSS  sg13_lv_nmos  w=0.3u   l=0.13u
XMCKP  clkp   clkb   VDD    VDD  sg13_lv_pmos  w=0.4u   l=0.2u    $ CLK again, complementary gates
XMCKN  clkp   clkb   VSS    VSS  sg13_lv_nmos  w=0.3u   l=0.13u

* ---- CLK_D: two inverters hold PRE's rise until the output latch has closed
XMD1P  clkdb  CLK    VDD    VDD  sg13_lv_pmos  w=0.3u   l=0.13u
XMD1N  clkdb  CLK    VSS    VSS  sg13_lv_nmos  w=0.2u   l=0.13u
XMD2P  clkd   clkdb  VDD    VDD  sg13_lv_pmos  w=0.3u   l=0.2u
XMD2N  clkd   clkdb  VSS    VSS  sg13_lv_nmos  w=0.2u   l=0.13u
XPN    pn     CLK    clkd   VDD  VSS  sg13g2_nor2_1           $ PN = 1 while CLK and CLK_D are low

* ---- CE and READY: no access reaches the array before calibration is done
XMCE1  ceinb  CE     VDD    VDD  sg13_lv_pmos  w=0.3u   l=0.13u
XMCE2  ceinb  READY  VDD    VDD  sg13_lv_pmos  w=0.3u   l=0.13u
XMCE3  ceinb  CE     nce    VSS  sg13_lv_nmos  w=0.3u   l=0.13u
XMCE4  nce    READY  VSS    VSS  sg13_lv_nmos  w=0.3u   l=0.13u
XMCE5  cein   ceinb  VDD    VDD  sg13_lv_pmos  w=0.3u   l=0.2u
XMCE6  cein   ceinb  VSS    VSS  sg13_lv_nmos  w=0.2u   l=0.13u
XLCE   cein   clkb   clkp   ce_l VDD  VSS  dlat               $ CE's own latch, open in the low phase

* ---- address and WE latch gates (open while CE); data latch gates (also WE)
XMGA1  GAB    clkb   VDD    VDD  sg13_lv_pmos  w=0.3u   l=0.13u
XMGA2  GAB    cein   VDD    VDD  sg13_lv_pmos  w=0.3u   l=0.13u
XMGA3  GAB    clkb   nga    VSS  sg13_lv_nmos  w=0.4u   l=0.13u
XMGA4  nga    cein   VSS    VSS  sg13_lv_nmos  w=0.4u   l=0.13u
XMGA5  GA     GAB    VDD    VDD  sg13_lv_pmos  w=0.6u   l=0.2u    $ 5 latch gates
XMGA6  GA     GAB    VSS    VSS  sg13_lv_nmos  w=0.3u   l=0.13u
XMGD1  GDB    GA     VDD    VDD  sg13_lv_pmos  w=0.6u   l=0.13u   $ 16 latches' PMOS gates
XMGD2  GDB    WE     VDD    VDD  sg13_lv_pmos  w=0.6u   l=0.13u
XMGD3  GDB    GA     ngd    VSS  sg13_lv_nmos  w=0.4u   l=0.13u
XMGD4  ngd    WE     VSS    VSS  sg13_lv_nmos  w=0.4u   l=0.13u
XMGD5  GD     GDB    VDD    VDD  sg13_lv_pmos  w=0.8u   l=0.2u    $ 16 latches' NMOS gates
XMGD6  GD     GDB    VSS    VSS  sg13_lv_nmos  w=0.4u   l=0.13u
XLWE   WE     GA     GAB    we_l VDD  VSS  dlat

* ---- read and write flags (rd = CE_l and not WE_l, wr = CE_l and WE_l)
XMRD1  celb   ce_l   VDD    VDD  sg13_lv_pmos  w=0.3u   l=0.13u
XMRD2  celb   ce_l   VSS    VSS  sg13_lv_nmos  w=0.2u   l=0.13u
XMRD3  nrd    we_l   VDD    VDD  sg13_lv_pmos  w=0.6u   l=0.13u   $ NOR: series PMOS, off stacked at rest
XMRD4  rd     celb   nrd    VDD  sg13_lv_pmos  w=0.6u   l=0.13u
XMRD5  rd     we_l   VSS    VSS  sg13_lv_nmos  w=0.2u   l=0.13u
XMRD6  rd     celb   VSS    VSS  sg13_lv_nmos  w=0.2u   l=0.13u
XMWR1  wrb    ce_l   VDD    VDD  sg13_lv_pmos  w=0.3u   l=0.13u
XMWR2  wrb    we_l   VDD    VDD  sg13_lv_pmos  w=0.3u   l=0.13u
XMWR3  wrb    ce_l   nwr    VSS  sg13_lv_nmos  w=0.3u   l=0.13u
XMWR4  nwr    we_l   VSS    VSS  sg13_lv_nmos  w=0.3u   l=0.13u
XMWEP  WEN    wrb    VDD    VDD  sg13_lv_pmos  w=1.5u   l=0.2u    $ 16 write drivers, a whole phase to rise
XMWEN  WEN    wrb    VSS    VSS  sg13_lv_nmos  w=0.8u   l=0.13u

* ---- wordline enables: rise only from CLK rise
XMER1  enrb   CLK    VDD    VDD  sg13_lv_pmos  w=0.8u   l=0.13u
XMER2  enrb   rd     VDD    VDD  sg13_lv_pmos  w=0.8u   l=0.13u
XMER3  enrb   CLK    ner    VSS  sg13_lv_nmos  w=1.0u   l=0.13u
XMER4  ner    rd     VSS    VSS  sg13_lv_nmos  w=1.0u   l=0.13u
XMERP  ENR    enrb   VDD    VDD  sg13_lv_pmos  w=4.5u   l=0.2u    $ 16 wl_driver EN inputs plus wire; 3.0u let RWL trail PRE by 151 ps at ss 70 C
XMERN  ENR    enrb   VSS    VSS  sg13_lv_nmos  w=1.0u   l=0.13u
XMEW1  enwb   CLK    VDD    VDD  sg13_lv_pmos  w=0.8u   l=0.13u
XMEW2  enwb   wrb_n  VDD    VDD  sg13_lv_pmos  w=0.8u   l=0.13u
XMEW3  enwb   CLK    new    VSS  sg13_lv_nmos  w=1.0u   l=0.13u
XMEW4  new    wrb_n  VSS    VSS  sg13_lv_nmos  w=1.0u   l=0.13u
XMEWP  ENW    enwb   VDD    VDD  sg13_lv_pmos  w=3.0u   l=0.2u
XMEWN  ENW    enwb   VSS    VSS  sg13_lv_nmos  w=1.0u   l=0.13u
XMWI1  wrb_n  wrb    VDD    VDD  sg13_lv_pmos  w=0.3u   l=0.2u    $ wr for the ENW gate
XMWI2  wrb_n  wrb    VSS    VSS  sg13_lv_nmos  w=0.2u   l=0.13u

* ---- precharge: PX is the first cut's. PRE's fall ends the precharge. It must take PRE
* under 10 % of VDD before PREB rises: PRE and PREB run side by side through each column
* (3.58 fF apart), so PREB's rise lifts PRE, and the level then sits on D's later charge.
XPX    px     pn     ce_l   VDD  VSS  sg13g2_nand2_2         $ PX = 0 while precharging
XMPRP  PRE    px     VDD    VDD  sg13_lv_pmos  w=4u     l=0.2u    ng=4   $ rise: 16 amplifiers in about 0.2 ns at ss
XMPRN  PRE    px     VSS    VSS  sg13_lv_nmos  w=2.2u   l=0.13u   ng=2   $ 0.37 of the kit inv_8's: half VDD to 10 % in 127 ps at ff, about 25 ps before PREB starts to rise; 1.76u was held up 293 ps (ff margin 147.6 mV); 2.64u let RWL trail PRE 157 ps at ss 70 C
* PREB = (px and not PRE) or pxd. Its fall trails PRE's rise by two minimum inverters and
* PREB's own driver: while PRE and PREB are both high the amplifiers'
* start-up sinks pull RBL and D to VSS. Its rise waits for PRE's own fall (prel, a
* low-threshold inverter on the PRE line), so the sinks never conduct at the end of a
* precharge, whatever the two lines' loads.
XMXD1P pxdb   px     VDD    VDD  sg13_lv_pmos  w=0.15u  l=0.13u   $ delay: 0.45u made the window too short a part of PRE at ss
XMXD1N pxdb   px     VSS    VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMXD2P pxd    pxdb   VDD    VDD  sg13_lv_pmos  w=0.15u  l=0.13u
XMXD2N pxd    pxdb   VSS    VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMPLP  prel   PRE    VDD    VDD  sg13_lv_pmos  w=0.15u  l=0.13u   $ PRE low: threshold under half VDD; 0.3u let PREB rise 25 ps sooner, onto PRE's tail at ff
XMPLN  prel   PRE    VSS    VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XMPB1D npb    pxd    VDD    VDD  sg13_lv_pmos  w=2u     l=0.2u    $ AOI: pxd's PMOS at VDD
XMPB1  preb1  px     npb    VDD  sg13_lv_pmos  w=1u     l=0.2u
XMPB1L preb1  prel   npb    VDD  sg13_lv_pmos  w=1u     l=0.2u
XMPB2  preb1  px     npb2   VSS  sg13_lv_nmos  w=2.22u  l=0.13u   ng=3   $ the kit buf_8's first pull-down
XMPB2L npb2   prel   VSS    VSS  sg13_lv_nmos  w=2.22u  l=0.13u   ng=3
XMPB2D preb1  pxd    VSS    VSS  sg13_lv_nmos  w=0.3u   l=0.13u   $ holds preb1 low through the delay
XMPB3  PREB   preb1  VDD    VDD  sg13_lv_pmos  w=11.2u  l=0.13u   ng=10  $ PREB's rise as fast as before with the sinks on it
XMPB4  PREB   preb1  VSS    VSS  sg13_lv_nmos  w=1.5u   l=0.13u   ng=2   $ off at rest: fall starts a precharge

* ---- sense enable: high through the access cycle, low when idle
XMSE1  saenb  ce_l   VDD    VDD  sg13_lv_pmos  w=0.6u   l=0.13u
XMSE2  saenb  ce_l   VSS    VSS  sg13_lv_nmos  w=0.3u   l=0.13u
XMSE3  SAEN   saenb  VDD    VDD  sg13_lv_pmos  w=1.0u   l=0.2u    $ 16 foot gates
XMSE4  SAEN   saenb  VSS    VSS  sg13_lv_nmos  w=0.6u   l=0.13u

* ---- output latch enable: opens once the amplifier has resolved, closes at CLK fall
* LE = not enrb and not late: enrb falls at CLK rise of a read, late follows it through four
* long-channel inverters (0.15/1.0 um both devices: a few fF a node, far less energy than kit
* delay gates) and two minimum ones that square the edge. With the second amplifier SAO
* resolves a read of 0 about 2.1 ns after CLK at ss 70 C, and LE opens about 0.6 ns after
* it (1.2 um inverters opened it 1.7 ns after), so Q never shows SAO's precharged 1 on a read
* of 0 and the access is shorter. LE falls with enrb at CLK fall.
XMT1P  t1     enrb   VDD    VDD  sg13_lv_pmos  w=0.15u  l=1.0u
XMT1N  t1     enrb   VSS    VSS  sg13_lv_nmos  w=0.15u  l=1.0u
XMT2P  t2     t1     VDD    VDD  sg13_lv_pmos  w=0.15u  l=1.0u
XMT2N  t2     t1     VSS    VSS  sg13_lv_nmos  w=0.15u  l=1.0u
XMT3P  t3     t2     VDD    VDD  sg13_lv_pmos  w=0.15u  l=1.0u
XMT3N  t3     t2     VSS    VSS  sg13_lv_nmos  w=0.15u  l=1.0u
XMT4P  t4     t3     VDD    VDD  sg13_lv_pmos  w=0.15u  l=1.0u
XMT4N  t4     t3     VSS    VSS  sg13_lv_nmos  w=0.15u  l=1.0u
XMT5P  t5     t4     VDD    VDD  sg13_lv_pmos  w=0.3u   l=0.13u
XMT5N  t5     t4     VSS    VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMT6P  late   t5     VDD    VDD  sg13_lv_pmos  w=0.3u   l=0.13u
XMT6N  late   t5     VSS    VSS  sg13_lv_nmos  w=0.15u  l=0.13u   $ opens LE
XMLE1  nle    enrb   VDD    VDD  sg13_lv_pmos  w=1.2u   l=0.13u   $ NOR: series PMOS, off stacked at rest
XMLE2  LE     late   nle    VDD  sg13_lv_pmos  w=1.2u   l=0.13u
XMLE3  LE     enrb   VSS    VSS  sg13_lv_nmos  w=0.6u   l=0.13u   $ closes the latches at CLK fall
XMLE4  LE     late   VSS    VSS  sg13_lv_nmos  w=0.3u   l=0.13u
XMLBP  LEB    LE     VDD    VDD  sg13_lv_pmos  w=1.2u   l=0.13u   $ 16 latches' PMOS gates
XMLBN  LEB    LE     VSS    VSS  sg13_lv_nmos  w=0.4u   l=0.13u

* ---- the replica's copies of the phase drivers
* The replica's precharge falls on the edge that ends its pre cycle through the same NOR and
* NAND as PRE. The NAND's gate prer_h is PRE_R latched in the high phase: it changes only
* after pn has fallen at CLK's rise and holds through the low phase, so pn's rise at CLK's
* fall meets a settled gate. A low-phase latch here would release its 1 after pn has risen,
* and PRER would pulse in every evaluation cycle. prer_l, latched in the low phase like CE,
* holds SAENR and the wordline gate from the precharge into the evaluation; the wordline
* rises on the edge through a wl_driver and stays up while EVAL_R is high.
XLPH   PRE_R  clkp   clkb   prer_h VDD VSS dlat          $ open while CLK is high
XLPR   PRE_R  clkb   clkp   prer_l VDD VSS dlat          $ open while CLK is low
XPXR   pxr    pn     prer_h VDD  VSS  sg13g2_nand2_2
XPRER  PRER   pxr    VDD    VSS  sg13g2_inv_1              $ one amplifier: 1/16 of PRE's load
XMRY1P pxrdb  pxr    VDD    VDD  sg13_lv_pmos  w=0.15u  l=0.13u   $ PREBR = (pxr and not PRER) or pxrd, as PREB
XMRY1N pxrdb  pxr    VSS    VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMRY2P pxrd   pxrdb  VDD    VDD  sg13_lv_pmos  w=0.15u  l=0.13u
XMRY2N pxrd   pxrdb  VSS    VSS  sg13_lv_nmos  w=0.15u  l=0.13u
XMRLP  prelr  PRER   VDD    VDD  sg13_lv_pmos  w=0.3u   l=0.13u   $ PRER low, at prel's first size: prel was narrowed for PRE, which PREB's rise lifts through sixteen columns' wiring
XMRLN  prelr  PRER   VSS    VSS  sg13_lv_nmos  w=0.6u   l=0.13u
XPBR1  prebr1 pxr    prelr  pxrd VDD  VSS  sg13g2_a21oi_1
XPREBR PREBR  prebr1 VDD    VSS  sg13g2_inv_1
XMRS1  nrs    prer_l VDD    VDD  sg13_lv_pmos  w=0.6u   l=0.13u   $ NOR: series PMOS
XMRS2  rsb    EVAL_R nrs    VDD  sg13_lv_pmos  w=0.6u   l=0.13u
XMRS3  rsb    prer_l VSS    VSS  sg13_lv_nmos  w=0.2u   l=0.13u
XMRS4  rsb    EVAL_R VSS    VSS  sg13_lv_nmos  w=0.2u   l=0.13u
XMRS5  SAENR  rsb    VDD    VDD  sg13_lv_pmos  w=0.3u   l=0.2u    $ from the precharge through the evaluation
XMRS6  SAENR  rsb    VSS    VSS  sg13_lv_nmos  w=0.2u   l=0.13u
XMRS7  rwin   rsb    VDD    VDD  sg13_lv_pmos  w=0.3u   l=0.2u
XMRS8  rwin   rsb    VSS    VSS  sg13_lv_nmos  w=0.2u   l=0.13u
XMRE1  nre    CLK    VDD    VDD  sg13_lv_pmos  w=0.8u   l=0.13u   $ NOR: series PMOS
XMRE2  rweb   EVAL_R nre    VDD  sg13_lv_pmos  w=0.8u   l=0.13u
XMRE3  rweb   CLK    VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u
XMRE4  rweb   EVAL_R VSS    VSS  sg13_lv_nmos  w=0.5u   l=0.13u
XMRE5  rwen   rweb   VDD    VDD  sg13_lv_pmos  w=0.75u  l=0.2u    $ one wl_driver: 1/4 of ENR's driver
XMRE6  rwen   rweb   VSS    VSS  sg13_lv_nmos  w=0.25u  l=0.13u
XRWL   rwin   rwen   RWLR   VDD  VSS  wl_driver                $ the data columns' wordline driver
.ends ctrl_phase

* ==========================================================================================
* ctrl    phases, input latches, output latches, sleep
* ==========================================================================================
.subckt ctrl CLK CE WE A0 A1 A2 A3 D0 D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15
+ SAO0 SAO1 SAO2 SAO3 SAO4 SAO5 SAO6 SAO7 SAO8 SAO9 SAO10 SAO11 SAO12 SAO13 SAO14 SAO15 READY PRE_R EVAL_R
+ PRE PREB SAEN ENR ENW WEN AQ0 AQ1 AQ2 AQ3
+ DQ0 DQ1 DQ2 DQ3 DQ4 DQ5 DQ6 DQ7 DQ8 DQ9 DQ10 DQ11 DQ12 DQ13 DQ14 DQ15
+ Q0 Q1 Q2 Q3 Q4 Q5 Q6 Q7 Q8 Q9 Q10 Q11 Q12 Q13 Q14 Q15
+ PRER PREBR SAENR RWLR SLEEP VDD VSS
XPH    CLK CE WE READY PRE_R EVAL_R ga gab gd gdb PRE PREB SAEN ENR ENW WEN le leb
+      PRER PREBR SAENR RWLR VDD VSS ctrl_phase

* ---- sleep: the write drivers' header is off while SAEN is low (idle, standby)
XMSLP  SLEEP  SAEN   VDD    VDD  sg13_lv_pmos  w=0.3u   l=0.2u
XMSLN  SLEEP  SAEN   VSS    VSS  sg13_lv_nmos  w=0.2u   l=0.13u

* ---- address latches
XLA0   A0    ga  gab  AQ0   VDD VSS dlat
XLA1   A1    ga  gab  AQ1   VDD VSS dlat
XLA2   A2    ga  gab  AQ2   VDD VSS dlat
XLA3   A3    ga  gab  AQ3   VDD VSS dlat

* ---- data latches
XLD0   D0    gd  gdb  DQ0   VDD VSS dlat
XLD1   D1    gd  gdb  DQ1   VDD VSS dlat
XLD2   D2    gd  gdb  DQ2   VDD VSS dlat
XLD3   D3    gd  gdb  DQ3   VDD VSS dlat
XLD4   D4    gd  gdb  DQ4   VDD VSS dlat
XLD5   D5    gd  gdb  DQ5   VDD VSS dlat
XLD6   D6    gd  gdb  DQ6   VDD VSS dlat
XLD7   D7    gd  gdb  DQ7   VDD VSS dlat
XLD8   D8    gd  gdb  DQ8   VDD VSS dlat
XLD9   D9    gd  gdb  DQ9   VDD VSS dlat
XLD10  D10   gd  gdb  DQ10  VDD VSS dlat
XLD11  D11   gd  gdb  DQ11  VDD VSS dlat
XLD12  D12   gd  gdb  DQ12  VDD VSS dlat
XLD13  D13   gd  gdb  DQ13  VDD VSS dlat
XLD14  D14   gd  gdb  DQ14  VDD VSS dlat
XLD15  D15   gd  gdb  DQ15  VDD VSS dlat

* ---- output latches and Q buffers
XQ0    SAO0   le  leb  Q0    VDD VSS outlatch
XQ1    SAO1   le  leb  Q1    VDD VSS outlatch
XQ2    SAO2   le  leb  Q2    VDD VSS outlatch
XQ3    SAO3   le  leb  Q3    VDD VSS outlatch
XQ4    SAO4   le  leb  Q4    VDD VSS outlatch
XQ5    SAO5   le  leb  Q5    VDD VSS outlatch
XQ6    SAO6   le  leb  Q6    VDD VSS outlatch
XQ7    SAO7   le  leb  Q7    VDD VSS outlatch
XQ8    SAO8   le  leb  Q8    VDD VSS outlatch
XQ9    SAO9   le  leb  Q9    VDD VSS outlatch
XQ10   SAO10  le  leb  Q10   VDD VSS outlatch
XQ11   SAO11  le  leb  Q11   VDD VSS outlatch
XQ12   SAO12  le  leb  Q12   VDD VSS outlatch
XQ13   SAO13  le  leb  Q13   VDD VSS outlatch
XQ14   SAO14  le  leb  Q14   VDD VSS outlatch
XQ15   SAO15  le  leb  Q15   VDD VSS outlatch
.ends ctrl
