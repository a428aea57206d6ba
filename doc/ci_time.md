# CI time

How long `.ci/run` takes, what costs most, and the simulator settings measured to bring it
down. Each lever was measured once at tt, single-threaded (`signoff sim signoff/victrip.toml
BENCH --corner tt -j 1`), on a copy of the tree at commit 79e271a with one setting changed;
user time from the shell's `time`, on this machine with the other cores busy.

## Levers

### mats at tt (one run, the whole macro over 107 cycles)

| Setting | User time | Result |
|---|---|---|
| reltol 1e-4, step cap 100 ps, first access at edge 13 | 41.4 min | 0 of 656 bits wrong, code 2 after 8 cycles |
| reltol 1e-3, step cap 100 ps | 25.1 min | 0 of 656 bits wrong, code 2 after 8 cycles |
| reltol 1e-3, step cap 200 ps (adopted) | 20.8 min | 0 of 656 bits wrong, code 2 after 8 cycles |

The first access moved from edge 21 (the worst-case 20-cycle calibration) to edge 13, two
cycles after the slowest calibration seen at the five corners (code 3, READY after edge 10):
8 of 115 cycles less. ctrl drops an access made before READY, so a slower calibration shows as
bits wrong, not as a pass. mats is a functional bench (bits read at 9 ns after each edge), so
the looser tolerance is taken there; read_access and read_energy, whose rows are times and
energies, keep reltol 1e-4.

### cal_margin at tt (21 runs: nominal and 20 mismatch samples)

| Setting | User time | Margin |
|---|---|---|
| step cap 100 ps, read at edge 21 | 18.8 min (53.6 s a run) | 22.1-48.4 mV |
| step cap 200 ps, read at edge 15 (adopted) | 11.7 min (33.5 s a run) | 21.7-48.7 mV |

19 of the 21 runs agree within 0.5 mV (the adopted settings 0.2-0.5 mV lower). Samples 9 and
16 calibrated to code 3 under the adopted settings and to code 2 under the others: they sit on
the boundary between the two codes, where the replica's decision turns on a fraction of a
millivolt. The read at edge 15 covers calibrations up to code 5 (codes 2 and 3 seen); a later
READY makes the post script fail, never pass. Both rows were measured on the schematic column
(6 fF of RBL wiring), before the drawn column's extraction replaced it.

## The whole run

@WHOLE@
