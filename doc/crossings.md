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
