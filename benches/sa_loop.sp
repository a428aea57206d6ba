victrip sa_loop: small-signal stability of the precharge clamp loop
* ------------------------------------------------------------------------------------------
* sa_loop.sp    Precharge clamp loop gain and phase margin
* ------------------------------------------------------------------------------------------
* The clamp is a one-node loop, RBL -> inverter -> X -> transfer gate -> RBL. It is opened at
* T by Middlebrook's double injection (a voltage run and a current run) and closed at DC by a
* 0 V source, so the operating point is the clamp's own. build/sa_cut.spice (make stim) cuts
* it from the built sense_amp netlist, so every device is the schematic's.
.include spice/ctrl.sp
.include build/sa_cut.spice

* ---- supplies
VDD    VDD    0  {vdd}
VBENCH vbench 0  {vdd}                              $ the bench's own logic supply

* ---- ctrl's phase generator in the precharge phase, sixteen amplifiers on its outputs
XBCLK  CLK    0      vbench 0  sg13g2_buf_4         $ CLK low
XBCE   CE     vbench vbench 0  sg13g2_buf_1         $ CE high
XBWE   WE     0      vbench 0  sg13g2_buf_1         $ a read
XBRDY  READY  vbench vbench 0  sg13g2_buf_1         $ calibration done
XPH    CLK CE WE READY 0 0 ga gab gd gdb PRE PREB SAEN ENR ENW WEN LE LEB
+      PRER PREBR SAENR RWLR VDD 0 ctrl_phase

* ---- code 0, the least leg conductance: the cut column and its real twin
* cells hold 0 (QB = 1: the worst leakage). spice/column.sp carries no wiring, so the cut's
* RBL gets the drawn one's as a capacitor; the twin is the extraction itself, and the two
* clamp levels must agree within 1 mV, or no figure is printed.
XC0    r0 t0 0 VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+      sc0 PRE PREB SAEN 0 0 0 VDD VDD 0 column_cut
CW0    r0 0 31.6f                                   $ the drawn RBL's wiring (extraction)
VI0    r0 t0 DC 0 AC 0                              $ voltage injection
II0    0  r0 DC 0 AC 0                              $ current injection
XQ0    0 VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+      sq0 PRE PREB SAEN 0 0 0 VDD VDD 0 column

* ---- code 7, the most leg conductance
XC7    r7 t7 0 VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+      sc7 PRE PREB SAEN VDD VDD VDD VDD VDD 0 column_cut
CW7    r7 0 31.6f                                   $ the drawn RBL's wiring (extraction)
VI7    r7 t7 DC 0 AC 0
II7    0  r7 DC 0 AC 0
XQ7    0 VDD 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+      VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD VDD
+      sq7 PRE PREB SAEN VDD VDD VDD VDD VDD 0 column

* ---- the other twelve columns: their amplifiers and their wiring on PRE, PREB and SAEN
* (benches/sa_loads.sp), at code 3
.include benches/sa_loads.sp
XL0    PRE PREB SAEN VDD VDD 0 VDD 0 sa_load
XL1    PRE PREB SAEN VDD VDD 0 VDD 0 sa_load
XL2    PRE PREB SAEN VDD VDD 0 VDD 0 sa_load
XL3    PRE PREB SAEN VDD VDD 0 VDD 0 sa_load
XL4    PRE PREB SAEN VDD VDD 0 VDD 0 sa_load
XL5    PRE PREB SAEN VDD VDD 0 VDD 0 sa_load
XL6    PRE PREB SAEN VDD VDD 0 VDD 0 sa_load
XL7    PRE PREB SAEN VDD VDD 0 VDD 0 sa_load
XL8    PRE PREB SAEN VDD VDD 0 VDD 0 sa_load
XL9    PRE PREB SAEN VDD VDD 0 VDD 0 sa_load
XL10   PRE PREB SAEN VDD VDD 0 VDD 0 sa_load
XL11   PRE PREB SAEN VDD VDD 0 VDD 0 sa_load

* ---- analysis
.control
op
let lv0 = 1e3 * v(r0)
let lv7 = 1e3 * v(r7)
let d0 = abs(v(r0) - v(xq0.rbl))
let d7 = abs(v(r7) - v(xq7.rbl))
echo level_code0_mv = $&lv0
echo level_code7_mv = $&lv7
let dmax = 1e3 * d0
if d7 > d0
  let dmax = 1e3 * d7
end
echo copy_mismatch_mv = $&dmax
* voltage injection
alter vi0 ac = 1
alter vi7 ac = 1
ac dec 40 1e5 1e11
alter vi0 ac = 0
alter vi7 ac = 0
alter ii0 ac = 1
alter ii7 ac = 1
* current injection
ac dec 40 1e5 1e11
let pmw = 1000
let fmin = 1e12
foreach k 0 7
  let tv = -ac1.v(t$k) / ac1.v(r$k)
  let ti = ac2.i(vi$k) / (1 - ac2.i(vi$k))
  let tl = (tv * ti - 1) / (tv + ti + 2)
  let mg = mag(tl)
  let ph = 180 / pi * cph(tl)
  let f = real(ac1.frequency)
  let g0 = mg[0]
  echo dc_loop_gain_code$k = $&g0
  let n = length(mg)
  let i = 0
  let fu = 0
  let pm = 0
  while i < n - 1
    if (mg[i] >= 1) & (mg[i+1] < 1) & (fu = 0)
      let fu = f[i]
      let pm = 180 + ph[i]
    end
    let i = i + 1
  end
  let gmax = vecmax(mg)
  if (fu = 0) & (gmax < 1)
    echo code $k: loop gain below 1 at every frequency, no crossing: taken as 180 deg
    let pm = 180
  end
  if (fu = 0) & (gmax >= 1)
    echo code $k: no unity-gain crossing found
    let pm = -1000
  end
  let fu = fu / 1e6
  echo ugf_mhz_code$k = $&fu
  echo phase_margin_deg_code$k = $&pm
  if pm < pmw
    let pmw = pm
  end
  if (fu > 0) & (fu * 1e6 < fmin)
    let fmin = fu * 1e6
  end
end
let fmin = fmin / 1e6
echo ugf_min_mhz = $&fmin
if (op1.dmax < 1) & (pmw > -999)
  echo phase_margin_deg = $&pmw
end
.endc
.end
