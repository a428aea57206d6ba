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
millivolt. The read at edge 15 covered calibrations up to code 5 (codes 2 and 3 seen; it is at
edge 13 now, below); a later
READY makes the post script fail, never pass. Both rows were measured on the schematic column
(6 fF of RBL wiring), before the drawn column's extraction replaced it.

### read_access and read_energy at tt (the extracted column)

Measured on commit 7d1c0ae with the drawn column's extraction: the baseline (reltol 1e-4,
step cap 100 ps) in build/signoff/leverF, the lever (reltol 1e-3, step cap 200 ps) on a copy
of the tree with only those two lines changed, both with `-j 2` beside other runs.

| Bench, figure | reltol 1e-4, 100 ps | reltol 1e-3, 200 ps |
|---|---|---|
| read_access t_access_ns, 0 C | 2.758 | 2.71 |
| read_access t_access_ns, 70 C | 3.279 | 3.17 |
| read_access pre_to_rwl_ps, 0 C / 70 C | 104.3 / 113.5 | 108 / 118 |
| read_energy e_read_pj | 2.359 | 2.350 |
| read_energy i_pre_ua | 10.53 | 10.48 |
| read_energy q_false_mv | 1.18 | 0.89 |

read_energy agrees within 0.4 % and takes the lever. read_access's access time moves by 3.4 %
at 70 C, so it keeps reltol 1e-4: it is the access row's bench, and a run there took 7.7
minutes (wall, beside other runs), against 17 minutes a run on the schematic of the first
cut. Its step cap alone is measured below.

### cal_margin's step cap on the extracted column

One nominal run at tt, ss and ff each (`signoff sim ... cal_margin --corner C --samples 0 -j 1`,
user time from `time`), on commit 0cc71eb with only the step cap changed:

| Corner | 200 ps: margin, user time | 500 ps: margin, user time |
|---|---|---|
| tt | 91.894 mV, 41.8 s | 91.703 mV, 32.0 s |
| ss | 72.048 mV, 39.1 s | 72.174 mV, 31.6 s |
| ff | 122.05 mV, 43.9 s | 121.39 mV, 35.2 s |

The margins agree within 0.7 mV and the code and cycles are the same. In the CI run on a clean
clone of commit c0fef46, though, the 500 ps cap stopped one of the 105 runs (fs, mismatch
sample 9) with 'timestep too small' at 97.7 ns. With a 400 ps cap all 105 runs finish (one
`signoff sim ... cal_margin --samples 20` a corner on commit c0fef46 with the cap changed):
margin tt 91.77, ss 72.14, ff 121.66, sf 58.61, fs 126.68 mV, 53.5-131.1 mV over the 100
samples, 10.4 user minutes for fs's 21 runs (29.7 s a run) against 11.2 at 300 ps. The
400 ps cap is adopted.

### Q's false 1 measured in mats

q_false (the output latch opening on SAO's precharged 1, review F3) was a figure of
`read_energy`, which ran at all five corners for it alone (its own row is at tt). `mats` reads
a 0 after a 0 on every bit many times over at every corner and saves every Q, so the row now
takes its figure from there: on the run of commit 74e992b, mats' q_false_mv is 0.90 mV at tt,
0.70 at ss and 1.19 at ff against read_energy's 0.89, 0.69 and 1.18, and read_energy runs at
tt only.

### trim at tt

One run at tt on commit 60775bb, user time from `time`:

| Setting | User time | span, m0, step_min, step_max, injection at code 7 |
|---|---|---|
| reltol 1e-4, step cap 100 ps | 126.6 s | 200.08, -35.73, 9.69, 79.24, 84.00 mV |
| reltol 1e-3, step cap 200 ps (adopted) | 61.7 s | 200.09, -35.90, 9.71, 79.14, 83.74 mV |

### standby and read_access on commit 60775bb

One run each, user time from `time`, with one setting changed:

| Bench, corner | Baseline: figure, user time | Lever: figure, user time |
|---|---|---|
| standby, ff (reltol 1e-3 against 1e-4) | i_standby 338.59 nA, 9.4 min | 338.57 nA, 4.9 min |
| standby, ss (reltol 1e-3) | wake_bits_wrong 0, 9.5 min | stopped at 179.5 ns, 'timestep too small' (CI run of commit c0fef46) |
| standby, ss (reltol 5e-4, adopted) | | wake_bits_wrong 0, i_standby 1.63 nA, 5.9 min |
| standby, ff (reltol 5e-4, adopted) | | 338.56 nA, wake_bits_wrong 0, 5.4 min |
| standby, ss (reltol 2e-4) | | wake_bits_wrong 0, 7.1 min |
| read_access, ss 70 C (step cap 200 ps against 100 ps, reltol 1e-4 kept) | t_access 4.5883 ns, pre_to_rwl 133.89 ps, 6.4 min | 4.5945 ns, 133.88 ps, 5.8 min |

The read_access cap is adopted. standby takes reltol 5e-4, since 1e-3 stopped at ss; its
shares agree within 0.03 nA.

### mats on the extracted column, commit 8a65415

One run each, user time from `time`, with the settings changed against the adopted ones of
the first table (gear, reltol 1e-3, step cap 200 ps):

| Setting | Corner | User time | Result |
|---|---|---|---|
| gear, reltol 1e-3, cap 200 ps | tt | 23.5 min | 0 bits wrong, hop 0 |
| cap 500 ps | tt | 21.8 min | 0 bits wrong, hop 0 |
| vntol 0.1 mV, abstol 0.1 nA | tt | 22.5 min | 0 bits wrong, hop 0 |
| trapezoidal | tt | 20.3 min | 0 bits wrong, hop 0 |
| trapezoidal, cap 500 ps | tt | 15.8 min | hop 9 bits wrong, q_false 1200 mV |
| trapezoidal, cap 500 ps, reltol 2e-3 | tt | 13.6 min | 16 bits wrong, q_false 1238 mV |
| trapezoidal, cap 500 ps, reltol 2e-3 | ss | 14.0 min | 0 bits wrong |
| gear, cap 500 ps, reltol 2e-3 | tt | 17.0 min | hop 25 bits wrong, q_false 1218 mV |
| gear, cap 500 ps, reltol 2e-3 | ss | 16.4 min | 0 bits wrong |
| gear, cap 500 ps, vntol 0.1 mV, abstol 0.1 nA (adopted) | tt | 19.7 min | 0 bits wrong, hop 0, q_false 0.80 mV |
| the same | ff | 19.9 min | 0 bits wrong, hop 0, q_false 1.11 mV |

The looser settings read 1s in place of 0s on the hop's reads right after a write (word 5
after writes to words 5 and A, word F after a write to word 0), at tt only. The waveforms
show the simulator's error, not a read close to failing (doc/failures.md, 46): at reltol
2e-3 the closed output latch flips in one time step, after the read of 0 has gone right
through the array, the amplifier and the latch. The adopted settings read every bit right at tt
and ff; the other three corners under them are in the whole run below.

## The whole run

The CI run (.ci/run) on a clean clone of commit 544c249 on 2026-12-25, with every lever above
adopted, took 30.6 minutes on this machine's 8 cores and 209.6 core-minutes of user time
(system 0.8), as the run itself printed; the run of commit 2c8cd89, whose figures are the same, took 216.8
(31.4 minutes). That is 5-8 % over the 200 core-minute budget, and
stands in signoff/pending (ci_time); on a 2-core machine it would take about 105 minutes,
under CI's 120-minute stop. The run before it, on commit c0fef46 with a 500 ps cap in
cal_margin and reltol 1e-3 in standby, took 193.3 core-minutes but lost one cal_margin run
and one standby run to collapsed timesteps. The first CI run with the drawn column, of
commit 74e992b before these levers (tests/run.sh alone, not a clean clone), took 272.5
core-minutes.

The measured cost a bench, from the runs' own folders in that first run (wall time a run,
with 8 runs side by side): mats 5 x 25 minutes, cal_margin 105 x 42 s, read_access 3 x 8
minutes, read_energy 5 x 4 minutes, standby 2 x 8 minutes (both stopped early), trim 5 x 2.5
minutes, drift 5 x 1.1 minutes, sa_startup 5 x 0.6 minutes.

### cal_margin's read edge

The read moved from edge 15 to edge 13, which still covers a calibration up to code 4: every
one of the 105 runs of the CI run of commit 2c8cd89 landed on code 2, and the planted replica
fault lands on code 4 at sf (READY after edge 12). One nominal run at tt, ff and sf each
(`signoff sim ... cal_margin --corner C --samples 0`) on commit 3746433 with the read at edge
13 gave margins of 91.765, 121.68 and 58.60 mV against 91.77, 121.66 and 58.61 in that CI run,
and about 28 s a run against 32.

### The model and the flow

The model's bench (model/bench.py) takes about 45 s of user time at a corner: levels.sp
21 s, slice.sp 9 s (19.5 at reltol 1e-4; the access 0.14 % apart at 1e-3), spread.sp 8 s,
sa_code.sp 4 s, cbl.sp 2 s (`make model` on commit 0e0dec5: 4.4 user minutes for the five
corners). CI runs it twice, once for its rows and once under the planted amplifier fault.
`make flow` takes about 54 s of user time and 18 s of system time on 2 cores.

### Accesses from edge 11, tried and refused

With every drawn-column run calibrating to code 2 (READY after edge 8), the first access of
mats, read_access, read_energy and standby moved from edge 13 to edge 11. mats at tt read
every bit right in 18.5 user minutes against 19.7, and read_access at ff, read_energy at tt
and standby at ff gave the same figures as before (`signoff sim ... --corner C` on commit
55a0df7). In the CI run of commit b10ec7c, though, standby at ss stopped with 'timestep too
small' at 160.1 ns, so the first access is back at edge 13.

## The whole run, with the model and the flow

The CI run (.ci/run) on a clean clone of commit 52b9bc7 on 2026-12-25, with the model's
bench and its planted fault, the flow, and cal_margin's read at edge 13, took 25.4 minutes on
8 cores and 165.1 core-minutes of user time (system 0.8), as the run printed: SIGNOFF OPEN
for victrip, SIGNOFF PASS for the column, 117 passed and 0 failed. That is under the 200
core-minute budget. The run before it, on commit b10ec7c with accesses from edge 11, took
189.2 core-minutes in 31.8 minutes, beside two mats runs of another worktree on the same
machine, and failed on standby at ss (above). The runs of commits f05cc69 and 1233689, with
the same benches and settings, took 165.5 and 190.5 core-minutes (25.6 and 28.6 minutes),
the second with no other simulation on the machine: the same work varies by about 15 % in
user time from run to run here, so the budget holds with little room.


## The second amplifier

The review of commit d8a1e79 measured 211.7 core-minutes on a clean clone, over the 200
budget (design review, F13). Two levers came with the second amplifier, each measured on one
run of one bench (`signoff sim signoff/victrip.toml BENCH --corner C`, user time from the
shell's `time`, three to six other simulations on the machine in both runs).

### latch_to_pre from mats

The project row latch_to_pre (at least 50 ps, at ff) was read_access's only reason to run at
ff. mats runs at ff anyway and reads many reads after reads (the hop), so it now saves PRE and
the latch enable and prints the figure too; read_access runs at ss 0 and 70 C only. On the
first amplifier, mats at ff gave 412.6 ps over its reads (run l2p-mats-ff, 17.8 user
minutes) against read_access's 383.5 ps at ff in the CI run of commit 52b9bc7: mats' looser
tolerance and coarser step read the gap 29 ps longer, eight times the row's bar away. One
read_access run at ff took about 6.5 user minutes.

### Fewer devices in each amplifier

The second amplifier has 23 devices against 27, and none of its trim legs sits behind a
PRE-gated switch on RBL. mats at ff took 15.5 user minutes on its first integration (run
i1-mats-ff) against 17.8 on the first amplifier (run l2p-mats-ff), 13 % less, with the same
bits read (656, 0 wrong, code 2).

### The whole run on the second amplifier

The CI run (.ci/run) on a clean clone of commit cf14a0e, with nothing else on the machine,
took 155.7 core-minutes of user time (system 0.9) and about 25 minutes on 8 cores, as the
run printed: 22 % under the budget's 200, against 211.7 for commit
d8a1e79 on the review's clean clone. read_access still ran at ff there (the latch_to_pre
row's figure was not yet moved to mats). The run of commit 6a78db5 took 180.0 core-minutes
beside the model's two make targets and a `make typ` on the same machine, and lost three
runs to the simulator: standby at ss (reltol 5e-4) and read_access at ff stopped on 'timestep
too small', and trim at ff ran out of its 300 ns trip ramp (the level at code 3 rises after
PRE's fall on the second amplifier). The commit after it takes latch_to_pre from mats (244.8
ps at ff in that run), gives trim 400 ns and standby reltol 2e-4 (7.1 user minutes at ss on
the first amplifier); rerun alone on that commit's sources with the change (`signoff sim ... --corner C`), standby at ss read wake_bits_wrong 0 (i_standby 1.43 nA) and at ff 357.0 nA with wake 0, and trim at ff m0 -67.4 mV, span 348.6 mV. The whole run of that last commit was not made here.

## cal_margin's tolerances at ff

cal_margin runs with reltol 1e-3, xtrtol 7 and a 400 ps step cap. Under those tolerances the
replica's precharge pulse at CLK's fall in an evaluation cycle (doc/failures.md, 54) was
smeared and every run landed on code 2. The table gives the 21 runs at ff (`signoff sim
signoff/victrip.toml cal_margin --corner ff --samples 20 -j 8`) under the deck's tolerances,
and the same 21 decks rerun with ngspice alone under reltol 1e-4, xtrtol 1 and a 200 ps cap,
before and after the repair.

| Sources, run | Tolerances | Codes | Margin |
|---|---|---|---|
| commit 70512ef, run pre_ff_mm | the deck's | 2 in 21 runs | 126.8-143.7 mV |
| the same decks | reltol 1e-4, xtrtol 1, 200 ps | 2 in 13, 3 in 6, no READY by the read in 2 | 133.4-144.9 mV on code 2, 175.6-189.7 on code 3 |
| commit 697796f, run fix_ff_mm | the deck's | 2 in 21 runs | 128.2-142.7 mV |
| the same decks | reltol 1e-4, xtrtol 1, 200 ps | 2 in 21 runs | 130.5-143.4 mV |

After the repair the code is the same under both, and each run's margin is 0.8-2.3 mV higher
under the fine tolerances. The nominal run at ff on commit 697796f's sources, rerun with one
setting changed at a time (five runs side by side), gave code 2 in 8 cycles each time:

| Tolerances | Margin | User time |
|---|---|---|
| reltol 1e-3, xtrtol 7, 400 ps (the deck's) | 136.87 mV | 38 s (alone) |
| reltol 1e-3, xtrtol 7, 200 ps | 136.53 mV | 48 s |
| reltol 1e-4, xtrtol 7, 400 ps | 138.52 mV | 66 s |
| reltol 1e-4, xtrtol 1, 400 ps | 138.06 mV | 100 s |
| reltol 1e-4, xtrtol 1, 200 ps | 137.86 mV | 120 s |
| reltol 1e-4, xtrtol 1, 100 ps | 137.72 mV | 134 s |

Halving the step from 200 to 100 ps moves the margin by 0.14 mV at the fine tolerances, so
those have converged; the deck's read 0.9-1.7 mV lower than them at ff. The deck keeps its
tolerances: the code does not move, and a margin near the row's ceiling of 150 mV at ff would
be read up to 2.3 mV low.

## standby at the project's reltol

standby ran with reltol 2e-4 (5e-4 had stopped at ss at 20.2 us). In the CI run on a clean
clone of commit efd934a it stopped at ss at 187.7 ns and at ff at 20.18 us, each as a standby
began (doc/failures.md, 55). Rerun alone on the same decks, reltol 1e-4 ran both corners
through in 559 and 557 s of user time, with wake 0 bits and 357.65 nA at ff. It is taken.

## The whole run after the replica's repair

The CI run (.ci/run) on a clean clone of commit bbbed2d, alone on the machine, was green (127
passed, 0 failed) and took 44.6 minutes on 8 cores and 287.3 core-minutes of user time, as the
run printed: 44 % over the budget of 200. The run of commit efd934a before it, beside a `make
typ` on a fresh clone, took 246.3 core-minutes in 38.2 minutes, with its two standby runs
stopped early. The time from each run's start to the last write of its log, summed by bench
in the run of commit bbbed2d (one thread a run, the machine full): mats 7462 s over 5 runs,
cal_margin 4505 over 105, standby 1306 over 2, read_access 995 over 2, trim 584 over 5,
drift 516 over 5, read_energy 238, sa_startup 191 over 5, replica_phase 136 over 5, sa_loop
106 over 5, cal_cosim 41 over 5.

The repair adds replica_phase and its planted fault, about 4.5 core-minutes. standby at
reltol 1e-4 took 9.3 user minutes a corner alone, against 7.1 at ss at 2e-4 on the first
amplifier. The rest is the machine: mats at tt
took 22.1 user minutes on commit 70512ef (the circuit before the repair) and 22.4 on commit
bbbed2d's sources, run side by side alone (`signoff sim signoff/victrip.toml mats --corner
tt`), against 16.8 for `make typ` on commit 6a78db5 on 2026-12-25, and 23-26 minutes a run
inside the whole run. No lever was measured in this round; the overrun stands in
signoff/pending (ci_time).


## The static trip point

The CI run (.ci/run) on a clean clone of commit 8dabb02 was green (132 passed, 0 failed) and
took 54.7 minutes on 8 cores and 353.2 core-minutes of user time, as the run printed, with a
`make typ` on a fresh clone beside it for its first 28 minutes. The run of commit fed4567
before it, alone for most of its time, took 383.0 core-minutes in 57.0 minutes and failed one
fault check (doc/failures.md, 57). The time from each run's start to the last write of its
log, summed by bench in the run of commit 8dabb02 (one thread a run, the machine full): mats
8819 s over 5 runs, cal_margin 8302 over 105, read_access 1228 over 2, standby 1188 over 2,
drift 777 over 5, trim 501 over 5, model 342 over 5.

cal_margin took 4505 s in the run of commit bbbed2d. Two changes add to it. Its run now ends
with the trip servo, 345 ns after the read's latch closes (benches/trip_servo.sp), where the
ramp's runs stopped at SAO's fall, the margin over 1.1-1.3 mV/ns later: about 35 ns at ss and
115 ns at ff. Alone at ss, on the deck before the tolerance change, runs with 300 and 400 ns
of servo took 48.6 and 56.1 s of user time (runs servo ks4 and ks2, with different servo
gains). It also keeps ngspice's xtrtol of 1, with which a run takes 46 % longer than at 7:
73.6 against 50.4 s at ss and 73.6 against 52.1 s at ff (runs tsx/sC, s0, fC, f0). At 7 the
replica's wider offset device stopped the tt 1.08 V 70 C crossing on a collapsed timestep
(doc/failures.md, 56). drift takes both changes too. No lever to bring the whole run back
under 200 core-minutes was measured; the overrun stands in signoff/pending (ci_time).

## The other columns' loads

The CI run (.ci/run) on a clean clone of commit 099c658 was green (132 passed, 0 failed) and
took 55.0 minutes on 8 cores and 348.8 core-minutes of user time, as the run printed, alone
on the machine. The time from each run's start to the last write of its log, summed by bench
(one thread a run, the machine full): cal_margin 8640 s over 105 runs, mats 6674 over 5,
standby 1592 over 2, read_access 942 over 2, drift 879 over 5, trim 413 over 5.

Two changes add to it. cal_margin and drift now hold the other fifteen columns' amplifiers
and their wiring on PRE, PREB and SAEN (benches/sa_loads.sp; doc/failures.md, 58): a
cal_margin run at ff took 75 s against 55 with the grounded lumps, alone on the machine (runs
ld_ff and the one before it). standby keeps ngspice's xtrtol of 1 (doc/failures.md, 59): a
run took about 900 s against about 500 (run h, ss and ff side by side). The CI run of commit
0f6c155, with standby still at 7, took 330.9 core-minutes with a `make typ` beside it, but its
standby run at ss stopped at 20.2 us, so it is no full measure. No lever to bring the whole
run back under 200 core-minutes was measured; the overrun stands in signoff/pending
(ci_time).
