* ------------------------------------------------------------------------------------------
* trip_servo.sp    The static trip point of a column's amplifier, in the read state
* ------------------------------------------------------------------------------------------
* The trip point is the static switching threshold of the column's inverter: the RBL level
* at which X equals RBL, with RBL swept slowly in the read state (PRE low, PREB and SAEN
* high). From ton, Bd holds RBL on node vs through 1 mS (a source: it carries the cells'
* leakage, at most a few nA, for microvolts of error), and vs moves at a rate set by X - vs:
* several mV/ns while X is still low, then ever slower, so that it comes to rest where X
* equals RBL. The sweep is a ramp whose rate falls to zero at the point it measures: on the
* extracted column at ss it settles at 386.21 mV for every a and b tried, where a
* source ramped at 0.2, 0.1 and 0.05 mV/ns reads 384.30, 385.23 and 385.72 mV (X lags the
* ramp by the rate times about 10 ns). Before ton vs follows RBL through 1 ns.
* a: the rate per volt of X - vs near the point. The inverter's gain there is about 200 at ss
*    and far less at ff; with a = 8e5/s the loop is fast enough for ff and damped enough for ss.
* b: the cubic term that sweeps the first 100-230 mV above the point at several mV/ns while X
*    is still low. On the extracted column (runs servo E_*, nominal devices): ss comes to rest
*    at 386.21 mV after coming 1.4 mV under it (SAO flips 3 mV under it), tt at 390.20 mV
*    within 180 ns, ff at 395.44 mV within 250 ns. b = 1e8 came 4.6 mV under at ss.
.subckt trip_servo RBL X params: ton=0 a=8e5 b=5e7
Vsen sen 0 PWL(0 0 {ton} 0 {ton+1n} 1)
Cs   vs  0 1p
Bs   0   vs  I = 1p*v(sen)*({a}*(v(X)-v(vs)) + {b}*pwr(v(X)-v(vs),3)) + 1m*(1-v(sen))*(v(RBL)-v(vs))
Bd   RBL 0   I = 1m*v(sen)*(v(RBL)-v(vs))
.ends trip_servo
