# Results

These are the results of the first slice: inv_1, nand2_1, a22oi_1, nand3_4 and buf_8 at ss_n40C_1v28 and
tt_025C_1v80. Unless a line names another run, every figure here comes from one CI run: `bash .ci/run` on a fresh
clone of commit a064e91, with an empty HOME, on this machine (8 cores, 24 GiB) with 8 workers, on 2026-12-19. Its
sign-off report was written at 21:50:45 UTC. The full tables of that run are in doc/results_tables.md, written by
tools/results.py from the run's build folder. The benchmark is in doc/benchmark.md.

## Sign-off and CI

`signoff run signoff/unceff.toml` ended with `SIGNOFF PASS unceff: 6 passed; not applicable: spec, rebuilt, goals`.
Its arcs check compared 390 items with fresh ngspice runs (every delay and slew table at one grid point and one
point between grid points, and every pin capacitance) and all passed. The planted fault
tests/faults/cp_keeps_load.patch was caught.

| figure | value |
|---|---|
| CI wall time, whole `.ci/run` | 11 min 25 s (44.5 CPU minutes) on 8 workers, while other work used some of the cores |
| build and unit tests, then characterisation of the committed index | 482 s |
| `signoff run` alone | 146 s |
| own checks | 11 passed, 0 failed |

A second CI run, on a fresh clone of commit d746c59 with an empty HOME, pinned to two cores (`taskset -c 0,1`) with
two workers (`UNCEFF_JOBS=2`, so `signoff run -j 2` as well), gives the figure the budget of 45 minutes on 2 cores
is held to. Its verdict was again `SIGNOFF PASS`, with 11 own checks passed.

| part of `.ci/run`, 2 workers on 2 cores | seconds |
|---|---|
| build and tests (`make test`) | 176 |
| characterisation of the committed index, both corners | 979 |
| `signoff run` alone | 133 |
| own checks | 55 |
| whole run | 1,343 (22 min 23 s; 40.4 CPU minutes) |

## Kit error at tt_025C_1v80

The sign-off compares our delay and transition tables with the kit's at tt_025C_1v80, the corner where the kit's
tables agree with its own models. The median error over 10,812 entries is 5.1 % (the sign-off's figure
`kit_median_error_tt_025C_1v80_extracted_pct` is 5.12), against the specification's 10 %.

| cell | entries | median |
|---|---|---|
| a22oi_1 | 7,488 | 4.2 % |
| buf_8 | 624 | 7.3 % |
| inv_1 | 468 | 9.2 % |
| nand2_1 | 936 | 9.0 % |
| nand3_4 | 1,296 | 6.3 % |

Rising outputs carry most of the error (inv_1 cell_rise 25.5 %, nand2_1 17.6 %), which matches the 13 to 22 % that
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

At the middle of the grid (224 ps slew and the geometric middle of each load axis), over every arc, side state and
input edge of a cell:

| cell | Cin at ss | Cp at ss | Cin at tt | Cp at tt |
|---|---|---|---|---|
| inv_1 | 1.70 to 1.80 fF | 1.27 to 1.51 fF | 2.15 to 2.44 fF | 1.67 to 1.74 fF |
| nand2_1 | 1.72 to 1.86 fF | 1.51 to 2.09 fF | 2.17 to 2.38 fF | 1.94 to 2.77 fF |
| a22oi_1 | 1.72 to 1.88 fF | 2.82 to 4.39 fF | 2.00 to 2.42 fF | 3.10 to 6.00 fF |
| nand3_4 | 6.50 to 7.14 fF | 7.13 to 11.77 fF | 8.40 to 9.42 fF | 9.08 to 15.70 fF |
| buf_8 | 4.93 to 5.38 fF | 7.17 to 7.90 fF | 6.57 to 7.62 fF | 9.44 to 9.45 fF |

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
the seconds are elapsed time, so they run above one core's time when the machine is busy. The first columns are
from the CI run of a064e91, while other work shared the machine. The last two are from the CI run of commit
3f45b90 on the same machine with nothing else running (8 workers, 2026-12-19, tables rebuilt by tools/results.py
from that run's build).

| cell | ss, a064e91 | tt, a064e91 | ss, 3f45b90 | tt, 3f45b90 |
|---|---|---|---|---|
| inv_1 | 0.095 s | 0.055 s | 0.037 s | 0.050 s |
| nand2_1 | 0.124 s | 0.101 s | 0.072 s | 0.067 s |
| a22oi_1 | 0.183 s | 0.203 s | 0.116 s | 0.135 s |
| nand3_4 | 0.421 s | 0.501 s | 0.286 s | 0.337 s |
| buf_8 | 0.371 s | 0.476 s | 0.272 s | 0.312 s |

Each job also loads the models once, 8 to 10 s. doc/benchmark.md measures what that saves: on a22oi_1's 49 points,
a point costs 0.169 CPU seconds in unceff against 7.30 in a separate ngspice process per deck.

## The committed index

The main job's refinement (`unceff refine --jobs 7`, 2026-12-19, before buf_8 was added; buf_8 was refined on
its own the same day) stopped with every centre within half the arc bound at ss_n40C_1v28. At tt_025C_1v80 the cap
of 13 points an axis was reached, and these centres were still further from bilinear interpolation than half the
arc bound (2.5 % or 1 ps):

| cell at tt_025C_1v80 | centres missing half the bound | of |
|---|---|---|
| inv_1 | 29 | 288 |
| nand2_1 | 42 | 576 |
| a22oi_1 | 73 | 3,456 |
| nand3_4 | 56 | 864 |
| buf_8 | 0 | 288 |

They lie at slow input slews (0.9 to 5 ns) and small loads, where the output follows the input's static transfer
curve and the delay turns from negative to positive within a few femtofarads. The sign-off's draws between grid
points passed, but its full bound is only twice ours there, so this stands on signoff/pending as
`own:refine:tt_centres`.

## A Liberty sample

doc/samples/unceff_ss_n40C_1v28.inv_1.a22oi_1.lib holds inv_1 and a22oi_1 as unceff writes them, with a22oi_1's
arc per side state (`when`, `sdf_cond`) beside the unconditional arc. It was written by
`unceff liberty --cell inv_1 --cell a22oi_1 --corner ss_n40C_1v28` from a copy of the same CI run's figures, and
OpenSTA reads it with no warning (tcl/read_check.tcl).
