# Crossings

## 1. Description

The five corners hold the supply and the temperature at each corner's own values. This page
runs each block's shortest bench once where the ranges cross instead: slow and cold at the
high supply, fast and hot at the low supply, and the skewed corners at the supply the corner
does not use. `make crossings` runs them, outside CI, on the drawn column's extraction. The
figures below are from `make crossings` on commit dce9707 (2026-12-25), runs
build/signoff/crossings-ss, -ff, -sf and -fs, nominal devices (no mismatch sample).

victrip has no kit resistors or capacitors: every device is a MOS transistor, and every
capacitance on its nets is the devices' own or extracted wiring. There is no passive against
transistor spread to cross, so no such case is run.

## 2. Conditions

| Run | Corner | Supply | Temperature | What it stresses |
|---|---|---|---|---|
| crossings-ss | ss | 1.32 V | 0 C | slow devices with the most headroom: highest trip point, slowest clamp loop |
| crossings-ff | ff | 1.08 V | 70 C | fast leaky devices with the least headroom: lowest trip point, most cell leakage |
| crossings-sf | sf | 1.32 V | 0 C | the write's ratio (weak NMOS pass gates) at the high supply |
| crossings-fs | fs | 1.32 V | 70 C | the read's ratio (strong NMOS legs against a weak PMOS) hot |

## 3. Results

Every block works at every crossing: the bit cell writes, the decoder decodes without a
glitch, calibration lands on code 2 in 8 cycles without CAL_FAIL, and the margin holds.
The misses are the rows already missed at the five corners (trim span, trim steps and the
start-up residual), which stand in signoff/pending with their figures at the corners.

| Figure | ss 1.32 V 0 C | ff 1.08 V 70 C | sf 1.32 V 0 C | fs 1.32 V 70 C | Limit |
|---|---|---|---|---|---|
| bit cell write, ns (write_ok) | 0.40 (1) | 0.43 (1) | 0.37 (1) | 0.31 (1) | works |
| bit cell read current, uA | 57.1 | 43.6 | 61.9 | 64.7 | - |
| decoder address to RWL, ns | 0.43 | 0.48 | 0.37 | 0.42 | - |
| decoder glitch on an unselected line, mV | 0.43 | 0.29 | 0.42 | 0.49 | - |
| calibration: code, cycles, CAL_FAIL | 2, 8, 0 | 2, 8, 0 | 2, 8, 0 | 2, 8, 0 | at most 24 cycles |
| calibrated margin, mV | 79.1 | 105.0 | 71.8 | 132.7 | 30-150 |
| injection at PRE's fall, mV | 45.6 | 53.0 | 46.5 | 69.2 | - |
| trim span, mV | 182.7 | 217.0 | 196.5 | 289.2 | at least 280 (tt) |
| trim steps, smallest and largest, mV | 9.1, 72.6 | 10.4, 85.6 | 9.3, 84.9 | 12.8, 123.9 | 25-60 (tt) |
| trim code 0 above the trip point, mV | -37.7 | -33.0 | -54.8 | -56.1 | at most 20 |
| clamp loop phase margin, deg | 93.3 | 94.4 | 93.1 | 94.0 | at least 45 |
| start-up residual, mV | 26.4 | 35.9 | 12.9 | 25.9 | 0-5 |

Note that the start-up residual at ff 1.08 V 70 C (35.9 mV) is above ff's own 16.2 mV: the
low supply shortens PRE (4.29 ns) and lowers the clamp loop's gain. It is the same miss as
at ss (45.2 mV), and stands in signoff/pending under precharge_startup.

## 4. Calibrated margin where supply and temperature cross, at tt, ss and ff

The margin row holds at every corner at the corner's own supply and temperature. cal_margin
was run once more at tt, ss and ff at each pair of 1.08 and 1.32 V with 0 and 70 C, nominal
devices, on the decks and circuit of commit 730e38e: PRE, PREB and SAEN loaded with the
other fifteen columns' amplifiers and their extracted wiring (benches/sa_loads.sp), PRE's
pull-down 2.2 um (`signoff sim signoff/victrip.toml cal_margin --corner tt,ss,ff --at
vdd=1.08,1.32 --at temp=0,70 --samples 0`, runs p22l_x). The next commit, 0f6c155, gives
the replica column the same wiring on its own lines; at the five corners it moved the margin
by under 0.01 mV and no code (run rw), and the crossings were not run again on it. The trip
point is the static switching threshold of the data column's inverter (X = RBL,
benches/trip_servo.sp). Every run reads its stored 1 and lands with CAL_FAIL low.

| Corner | Supply (V) | Temperature (C) | Code | Cycles | Level (mV) | Trip point (mV) | Margin (mV) |
|---|---|---|---|---|---|---|---|
| tt | 1.08 | 0 | 2 | 8 | 432.6 | 367.5 | 65.1 |
| tt | 1.08 | 70 | 2 | 8 | 407.8 | 338.9 | 68.8 |
| tt | 1.32 | 0 | 2 | 8 | 525.0 | 434.5 | 90.6 |
| tt | 1.32 | 70 | 2 | 8 | 508.5 | 408.2 | 100.2 |
| ss | 1.08 | 0 | 3 | 10 | 439.2 | 386.2 | 52.9 |
| ss | 1.08 | 70 | 3 | 10 | 415.4 | 355.9 | 59.5 |
| ss | 1.32 | 0 | 3 | 10 | 556.5 | 454.1 | 102.5 |
| ss | 1.32 | 70 | 2 | 8 | 502.2 | 425.9 | 76.4 |
| ff | 1.08 | 0 | 2 | 8 | 440.3 | 353.3 | 87.0 |
| ff | 1.08 | 70 | 2 | 8 | 421.9 | 327.1 | 94.7 |
| ff | 1.32 | 0 | 2 | 8 | 527.5 | 418.9 | 108.6 |
| ff | 1.32 | 70 | 2 | 8 | 514.4 | 395.4 | 118.9 |

The margin lies within 52.9-118.9 mV against the row's 30-150 mV. At ff 1.32 V 70 C the
whole macro agrees: column 0's 21 reads of a 1 in MATS+ give 118.4-121.8 mV against 118.9 mV
in the table (doc/failures.md, 58; outside CI). The figures of section 3
are from the older run named in section 1, before the trip point was taken as the static
threshold, before the replica's offset device was widened and before the benches carried
the other columns' wiring.
