# Results

These are the results of the first slice: inv_1, nand2_1, a22oi_1, nand3_4 and buf_8 at ss_n40C_1v28 and
tt_025C_1v80, with the slew axis of each corner ending at its default_max_transition (5 ns at ss_n40C_1v28, 1.5 ns
at tt_025C_1v80). Unless a line names another run, every figure here comes from one CI run: `bash .ci/run` on a
fresh clone of commit 302058e, with an empty HOME, on this machine (8 cores, 24 GiB), pinned to six cores
(`taskset -c 2-7`) with six workers (`UNCEFF_JOBS=6`), on 2026-12-20. Its sign-off report was written at 08:43:13
UTC. The full tables of that run are in doc/results_tables.md, written by tools/results.py from the run's build
folder. The benchmark is in doc/benchmark.md.

## Sign-off and CI

`signoff run signoff/unceff.toml` ended with `SIGNOFF PASS unceff: 6 passed; not applicable: spec, rebuilt, goals`.
Its arcs check compared 390 items with fresh ngspice runs (every delay and slew table at one grid point and one
point between grid points, and every pin capacitance) and all passed. The planted fault
tests/faults/cp_keeps_load.patch was caught. The own checks gave 11 passed and 0 failed, and `make release` was
refused because signoff/pending still holds 14 rows, which is what CI expects while that list is not empty.

| part of `.ci/run`, 6 workers on 6 cores | seconds |
|---|---|
| build and tests (`make test`) | 155 |
| characterisation of the committed index, both corners | 469 |
| `signoff run` alone | 126 |
| own checks | 58 |
| whole run | 808 (13 min 28 s) |

A second CI run of the same commit, on a fresh clone with an empty HOME, pinned to the other two cores
(`taskset -c 0,1`) with two workers (`UNCEFF_JOBS=2`, so `signoff run -j 2` as well), gives the figure that the
budget of 45 minutes on 2 cores is held to. It ran at the same time as the first, so the two shared the machine's
memory and caches. Its verdict was again `SIGNOFF PASS` with 390 of 390 arcs items, 11 own checks passed and the
release refused for the pending list.

| part of `.ci/run`, 2 workers on 2 cores | seconds |
|---|---|
| build and tests (`make test`) | 259 |
| characterisation of the committed index, both corners | 1,171 |
| `signoff run` alone | 206 |
| own checks | 61 |
| whole run | 1,697 (28 min 17 s) |

The 2-core run of commit d746c59 (2026-12-19, on a 5 ns slew axis at both corners, with nothing else pinned beside
it) took 1,343 s, of which characterisation took 979 s. The tt_025C_1v80 index now holds 4,610 points against
6,396 then, so the slower characterisation here comes from the shared machine, not from the work.

## Kit error at tt_025C_1v80

The sign-off compares our delay and transition tables with the kit's at tt_025C_1v80, the corner where the kit's
tables agree with its own models. The median error over 10,836 entries is 5.2 % (the sign-off's figure
`kit_median_error_tt_025C_1v80_extracted_pct` is 5.24), against the specification's 10 %. The run of a064e91, on
the 5 ns axis, gave 5.12.

| cell | entries | median |
|---|---|---|
| a22oi_1 | 7,040 | 4.2 % |
| buf_8 | 288 | 7.4 % |
| inv_1 | 676 | 9.4 % |
| nand2_1 | 1,248 | 8.3 % |
| nand3_4 | 1,584 | 6.1 % |

Rising outputs carry most of the error (inv_1 cell_rise 26.0 %, nand2_1 17.6 %), which matches the 13 to 22 % that
plain decks gave in the design review.

## The kit's error at ss_n40C_1v28

At the chip's corner our tables come from direct ngspice runs, so it is the kit's table that is judged here. This
is a finding for our user, not a gate. The error is (kit - ours) / ours at each of our index points inside the
kit's range.

| arc class (combinational) | delay, median (P10 to P90) | transition, median | points |
|---|---|---|---|
| negative unate, output falling | +28.1 % (+19.9 to +49.1) | +38.2 % | 1,119 |
| negative unate, output rising | -14.7 % (-23.2 to +7.7) | -20.9 % | 1,119 |
| positive unate (buf_8), output falling | +13.2 % (+2.4 to +23.9) | +20.5 % | 108 |
| positive unate (buf_8), output rising | +24.0 % (+19.4 to +30.7) | +27.3 % | 108 |

So at 1.28 V OpenSTA with the kit's library times falling outputs of these inverting cells about a quarter slow
and rising outputs about a seventh fast. A path of alternating edges partly cancels, which is why the mismatch our
user sees moves from path to path.

## Cin and Cp

At the middle of the grid, over every arc, side state and input edge of a cell. The middle slew is the geometric
mean of the slew axis's ends, 224 ps at ss_n40C_1v28 and 122 ps at tt_025C_1v80, and the middle load is the
geometric middle of each load axis.

| cell | Cin at ss | Cp at ss | Cin at tt | Cp at tt |
|---|---|---|---|---|
| inv_1 | 1.70 to 1.79 fF | 1.27 to 1.51 fF | 2.10 to 2.27 fF | 1.59 to 1.71 fF |
| nand2_1 | 1.72 to 1.86 fF | 1.51 to 2.09 fF | 2.12 to 2.31 fF | 1.79 to 2.61 fF |
| a22oi_1 | 1.72 to 1.88 fF | 2.82 to 4.39 fF | 1.97 to 2.34 fF | 3.04 to 5.82 fF |
| nand3_4 | 6.50 to 7.14 fF | 7.13 to 11.77 fF | 8.14 to 9.11 fF | 8.58 to 15.23 fF |
| buf_8 | 4.93 to 5.38 fF | 7.17 to 7.90 fF | 6.28 to 7.19 fF | 8.89 to 9.18 fF |

The ss columns are the same as in the run of a064e91, whose ss index was the same. The tt columns moved because
their middle slew moved from 224 ps to 122 ps with the shorter axis.

The value of each arc, side state and edge, with the Cp floor and the rail capacitance beside it, is in
doc/results_tables.md. On a22oi_1's A1 the three side states give Cin within 0.4 % of each other at the middle point
(1.775 to 1.781 fF at ss). The edges part most at slow slews and light loads: the rise and fall Cin of the state A2=1 B1=0 B2=0 differ by 19 % of their mean at
1202 ps and 0.5 fF (2.166 fF and 1.786 fF).

The second simulations of the own checks, on the same build:

| check | ours | second simulation | bound |
|---|---|---|---|
| a22oi_1 Cin, `ac` | 1.775 fF | 1.598 fF | factor 1.5 |
| a22oi_1 Cp, `ac` | 3.655 fF | 3.35 fF | factor 1.5 |
| buf_8 Cin, `ac` | 5.384 fF | 4.371 fF | factor 1.5 |
| buf_8 Cp, `ac` | 7.166 fF | 9.283 fF | factor 1.5 |
| a22oi_1 Cin rising, transient with ngspice's own integral | 2.166 fF | 2.166 fF | 0.19 fF |
| a22oi_1 Cin falling, the same | 1.786 fF | 1.786 fF | 0.19 fF |
| a22oi_1 Cp, bodies apart against bodies on the supplies | 3.671 fF | 1.571 fF | must differ by 1 fF |

buf_8's Cp is 23 % below its small-signal figure. The small-signal run holds the inner node still with the output
stage fully on at mid-supply, while the charge is an average over the 10 to 90 % swing with the inner node still
moving, so we expect them to differ. We have not run anything that separates the two causes.

## Transient cost

Seconds a point of each job's point loop, from its completion record. Each job is one single-threaded worker, but
the seconds are elapsed time, so they run above one core's time when the machine is busy. The first two columns
are from the CI run of commit 3f45b90 on this machine with nothing else running (8 workers, 2026-12-19, on the 5 ns
axis at both corners, tables rebuilt by tools/results.py from that run's build). The last two are from the 6-core
run of 302058e, while the 2-core run shared the machine.

| cell | ss, 3f45b90 | tt, 3f45b90 | ss, 302058e | tt, 302058e |
|---|---|---|---|---|
| inv_1 | 0.037 s | 0.050 s | 0.063 s | 0.070 s |
| nand2_1 | 0.072 s | 0.067 s | 0.106 s | 0.105 s |
| a22oi_1 | 0.116 s | 0.135 s | 0.198 s | 0.182 s |
| nand3_4 | 0.286 s | 0.337 s | 0.464 s | 0.479 s |
| buf_8 | 0.272 s | 0.312 s | 0.410 s | 0.474 s |

The ss index and its points were the same in both runs, so the ss columns show how much the shared machine slowed
each point (about 1.5 to 1.7 times).

Each job also loads the models once, 8 to 10 s. doc/benchmark.md measures what that saves: on a22oi_1's 49 points,
a point costs 0.169 CPU seconds in unceff against 7.30 in a separate ngspice process per deck.

## The committed index

The ss_n40C_1v28 index comes from the main job's refinement of 2026-12-19 (`unceff refine --jobs 7`, before buf_8
was added; buf_8 was refined on its own the same day), which stopped with every centre within half the arc bound
(2.5 % or 1 ps).

The tt_025C_1v80 index was made again on 2026-12-20, once its slew axis ended at the corner's 1.5 ns, by
`unceff extract --corner tt_025C_1v80` and `unceff refine --fresh --corner tt_025C_1v80 --jobs 6` with the binary of
commit 79f9dac, in 770 s of wall time on six workers. Every cell settled with no centre beyond half the arc bound.

| cell at tt_025C_1v80 | centres missing, pass 1 | pass 2 | pass 3 | slews by loads | centres at the end |
|---|---|---|---|---|---|
| inv_1 | 34 | 5 | 0 | 13 by 13 | 288 |
| nand2_1 | 54 | 6 | 0 | 13 by 12 | 528 |
| a22oi_1 | 183 | 0 | | 11 by 10 | 2,160 |
| nand3_4 | 69 | 1 | 0 | 12 by 12 | 726 |
| buf_8 | 8 | 0 | | 9 by 8 | 112 |

On the 5 ns axis the cap of 13 points an axis had left 29 of 288 centres of inv_1, 42 of 576 of nand2_1, 73 of
3,456 of a22oi_1 and 56 of 864 of nand3_4 beyond half the bound (refinement of 2026-12-19). All lay at input slews
of 0.9 to 5 ns, and the slews beyond 1.5 ns are now outside the axis.

## A Liberty sample

doc/samples/unceff_ss_n40C_1v28.inv_1.a22oi_1.lib holds inv_1 and a22oi_1 as unceff writes them, with a22oi_1's
arc per side state (`when`, `sdf_cond`) beside the unconditional arc. It was written by
`unceff liberty --cell inv_1 --cell a22oi_1 --corner ss_n40C_1v28` from a copy of the figures of the CI run of
a064e91, and
OpenSTA reads it with no warning (tcl/read_check.tcl).
