# Results

These are the results of all eight cells (inv_1, nand2_1, a22oi_1, nand3_4, buf_8, mux2i_2, fa_1 and ebufn_2) at
ss_n40C_1v28 and tt_025C_1v80. Unless a line names another run, every figure here comes from one run that we call
the full run: a fresh clone of commit 2daefe6 with an empty HOME, on this machine (8 cores, 24 GiB), pinned to six
cores (`taskset -c 2-7`), on 2026-12-20. It ran `make binary`, `unceff run --jobs 6` (every input of every cell in
full at both corners, on the committed index), `signoff run signoff/unceff.toml -j 6` and tests/own_checks.sh. That
is the main job without `unceff refine`, whose index was already committed (below). Its sign-off report was written
at 12:10:26 UTC. The full tables of that run are in doc/results_tables.md, written by tools/results.py from the run's
build folder. The benchmark is in doc/benchmark.md.

## Sign-off

`signoff run signoff/unceff.toml` on the full run's libraries ended with `SIGNOFF OPEN unceff (not signed off): 5
passed; open: liberty`. The arcs check compared 962 items with fresh ngspice runs (every delay and slew table of the
seven written cells at one grid point and one point between grid points, and every pin capacitance) and all passed.
Logic passed 16 of 16 items, the kit reference passed, and the planted fault tests/faults/cp_keeps_load.patch was
caught. The liberty check passed 50 of 52 items. The two open items are ebufn_2's presence in each library, which
stand on signoff/pending under a `tool:` row (below).

| part of the full run, 6 workers on 6 cores | seconds |
|---|---|
| build | 114 |
| `unceff run`: extract, characterise, measure, unseen, liberty | 1,399 |
| `signoff run` | 303 |
| own checks | 97 |

The own checks gave 14 passed, 0 failed and 1 listed miss (`ac-fa_1`, below).

## CI on two cores

CI characterises the sample of config/ci_sample.toml (3,954 transients at ss_n40C_1v28 and 4,252 at tt_025C_1v80)
and runs the whole sign-off and the own checks on it. The run that the budget of 45 minutes on 2 cores is held to
was `bash .ci/run` on a fresh clone of commit 2daefe6 with an empty HOME, pinned to two cores (`taskset -c 0,1`) with
two workers (`UNCEFF_JOBS=2`). It ran beside the full run, which held the other six cores.

| part of `.ci/run`, 2 workers on 2 cores | seconds |
|---|---|
| build and tests (`make test`) | 304 |
| `unceff run --sample`: extract, characterise, measure, unseen, liberty | 1,831 |
| `signoff run` alone | 277 |
| own checks | 105 |
| whole run | 2,518 (41 min 58 s) |

Its verdict was `SIGNOFF OPEN`, with the same two open items as the full run and 338 of 338 arcs items passed. The
own checks gave 14 passed and 1 listed miss, and `make release` was refused for the pending list, which is what CI
expects while that list holds rows. The jobs then ran in the order they were planned. Since commit ee94dab they run
longest first, which shortens the tail where one worker waits for the other.

## ebufn_2 and the sign-off

ebufn_2 is characterised, measured and held to every own check, and the configuration leaves it out of both written
libraries. OpenSTA adds a three-state output's own pin capacitance to the net it looks up, so our tables are indexed
by the whole net and each deck holds the index less Z's own capacitance (design review, finding 4). The sign-off's
arcs check places the whole index on Z instead. In a sign-off run of 2026-12-20 on a trial build of ebufn_2 alone,
on 3 by 3 indices, it missed at light loads, A to Z rising at 15 fF by 17 % (table 1116 ps, its ngspice 1350 ps),
and agreed at 55 fF. A missed delay cannot stand on the pending list, so ebufn_2 is left out under the row
`unceff:liberty:sky130_fd_sc_hd__ebufn_2/*/present`, whose reason starts with `tool:`. The own checks dcalc and
disable stand in for it.

| figure (full run, ss_n40C_1v28) | value |
|---|---|
| Z's own capacitance with the driver off (mean of both edges at 223.6 ps) | 3.629 fF (kit 2.434 fF) |
| Z's own capacitance at tt_025C_1v80 | 4.540 fF |
| OpenSTA report_dcalc, A rising, `set_load 0.0005` (looks up 4.129 fF) | 522.2 ps |
| ngspice, the same arc with CL 0.5 fF on Z | 522.5 ps |
| OpenSTA report_dcalc, A falling | 858.6 ps |
| ngspice, A falling | 858.6 ps |
| disable through 1 Mohm, A=0, 10 ps, 63.2 fF, against R C ln(1/0.9) | 7586 ps against 6659 ps |
| disable, A=1, the same point | 6462 ps against 6659 ps |
| disable with the pull open | no crossing, as it must |

## Kit error at tt_025C_1v80

The sign-off compares our delay and transition tables with the kit's at tt_025C_1v80, the corner where the kit's
tables agree with its own models. The median error over 21,912 entries is 7.1 % (the sign-off's figure
`kit_median_error_tt_025C_1v80_extracted_pct` is 7.05), against the specification's 10 %. With the first five cells
alone it was 5.24 (CI run of 302058e).

| cell | entries | median |
|---|---|---|
| a22oi_1 | 7,040 | 4.2 % |
| buf_8 | 400 | 8.8 % |
| fa_1 | 6,804 | 8.2 % |
| inv_1 | 676 | 9.4 % |
| mux2i_2 | 4,160 | 10.0 % |
| nand2_1 | 1,248 | 8.3 % |
| nand3_4 | 1,584 | 6.1 % |

Rising outputs carry most of the error (inv_1 cell_rise 26.0 %, nand2_1 17.6 %, mux2i_2 12.7 %), which matches the
13 to 22 % that plain decks gave in the design review.

## The kit's error at ss_n40C_1v28

At the chip's corner our tables come from direct ngspice runs, so it is the kit's table that is judged here. This
is a finding for our user, not a gate. The error is (kit - ours) / ours at each of our index points inside the
kit's range, over the unconditional arcs of the seven written cells.

| arc class (combinational) | delay, median (P10 to P90) | transition, median | points |
|---|---|---|---|
| negative unate, output falling | +26.5 % (+19.2 to +47.6) | +31.2 % | 1,637 |
| negative unate, output rising | -3.6 % (-22.2 to +10.5) | -18.6 % | 1,637 |
| positive unate, output falling | +21.7 % (+3.3 to +29.3) | +19.1 % | 612 |
| positive unate, output rising | -1.9 % (-18.4 to +22.9) | -25.2 % | 612 |

So at 1.28 V OpenSTA with the kit's library times falling outputs about a quarter slow. Rising outputs are spread
both ways, and a path of alternating edges partly cancels, which is why the mismatch our user sees moves from path
to path.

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
| mux2i_2 | 3.21 to 5.28 fF | 4.18 to 6.70 fF | 3.75 to 6.87 fF | 4.99 to 7.95 fF |
| fa_1 | 4.20 to 6.12 fF | 1.20 to 1.56 fF | 4.67 to 7.23 fF | 1.31 to 1.77 fF |
| ebufn_2 | 1.42 to 3.14 fF | 0.57 to 3.97 fF | 1.72 to 4.22 fF | 1.94 to 4.99 fF |

fa_1's Cp is small because each of its outputs is driven by an output inverter alone, the only stage on the metered
supplies while that output is measured. ebufn_2's range spans its three kinds of arc. At the middle point at ss, Cp
is 2.2 to 2.4 fF from A, 0.57 fF and 3.0 fF for the two enables, and 3.4 to 4.0 fF for the disables, whose Cp is
Z's whole capacitance as the pull resistor sees it.

## Arc-level Cin and Cp tables

Every arc, side state and input edge has its Cin, Cp, Cp floor and the two receiver capacitances (before and after
the input's delay threshold) on the same index as its delay tables, in lib/cin_cp_CORNER.csv beside each library:
8,806 rows at ss_n40C_1v28 and 9,664 at tt_025C_1v80 in the full run, ebufn_2 included. Their range over the grid
and their value at the middle point are in doc/results_tables.md. The library carries them as Liberty receiver
capacitance, per input pin and per timing group. OpenSTA and Yosys read them with no warning, and the sign-off notes
them as entry types it does not simulate. doc/samples/unceff_ss_n40C_1v28.inv_1.lib is inv_1 as unceff writes it,
from a copy of the full run's build (`unceff liberty --cell inv_1 --corner ss_n40C_1v28`), and OpenSTA reads it with
no warning.

On a22oi_1's A1 the three side states give Cin within 0.4 % of each other at the middle point (1.775 to 1.781 fF at
ss). The edges part most at slow slews and light loads: the rise and fall Cin of the state A2=1 B1=0 B2=0 differ by
19 % of their mean at 1202 ps and 0.5 fF (2.166 fF and 1.786 fF).

## Unseen points

Each series gets ten points drawn with the configuration's seed, off every index line and centre line, and each is
run directly and held against the bilinear lookup of its Cin and Cp tables. In the full run 920 points were drawn at
each corner.

| cell | worst Cin error at ss | worst Cp error at ss, share of its bound | worst Cin error at tt | worst Cp error at tt, share of its bound |
|---|---|---|---|---|
| inv_1 | -1.26 % | 0.06 | +0.25 % | 0.10 |
| nand2_1 | -1.51 % | 0.27 | +0.41 % | 0.11 |
| a22oi_1 | -1.57 % | 0.15 | -1.31 % | 0.18 |
| nand3_4 | -0.84 % | 0.17 | -1.00 % | 0.22 |
| buf_8 | -2.45 % | 0.05 | -0.32 % | 0.11 |
| mux2i_2 | -0.76 % | 0.26 | -1.63 % | 0.19 |
| fa_1 | -1.46 % | 0.39 | -1.81 % | 0.26 |
| ebufn_2 | +0.38 % | 1.20 | -1.01 % | 0.24 |

One point missed: ebufn_2's enable with A=1 at ss_n40C_1v28, 173.6 ps and 4.879 fF, where its Cp table gives 0.038
fF more than the direct run against a bound of 0.032 fF (the Cp floor). That Cp falls from 0.81 fF at CL 0.5 fF to
0.28 fF at CL 2.9 fF, and ebufn_2's load axis is full at 13 points. The cell is left out for it (as the
configuration leaves it out anyway), and the arc stands on signoff/pending by name with that error.

## Second simulations

The own checks' second simulations, on the full run's build:

| check | ours | second simulation | bound |
|---|---|---|---|
| a22oi_1 Cin, `ac` | 1.775 fF | 1.598 fF | factor 1.5 |
| a22oi_1 Cp, `ac` | 3.655 fF | 3.35 fF | factor 1.5 |
| buf_8 Cin, `ac` | 5.384 fF | 4.371 fF | factor 1.5 |
| buf_8 Cp, `ac` | 7.166 fF | 9.283 fF | factor 1.5 |
| fa_1 Cin, A rising, `ac-fa_1` | 6.09 fF | 5.487 fF | factor 1.5 |
| fa_1 Cp, SUM falling, `ac-fa_1` | 1.551 fF | 7.436 fF at 100 MHz, 2.718 fF at 1 GHz | factor 1.5, listed miss |
| a22oi_1 Cin rising, transient with ngspice's own integral | 2.166 fF | 2.166 fF | 0.19 fF |
| a22oi_1 Cin falling, the same | 1.786 fF | 1.786 fF | 0.19 fF |
| a22oi_1 Cp, bodies apart against bodies on the supplies | 3.671 fF | 1.571 fF | must differ by 1 fF |

fa_1's small-signal Cp of SUM is not flat in frequency, so it fails the check's own rule that its two frequencies
agree within 1 %, and it is a factor of 4.8 above ours at 100 MHz. The row `own:checks:ac-fa_1` lists it. buf_8's Cp
is 23 % below its small-signal figure. The small-signal run holds the inner node still with the output stage fully
on at mid-supply, while the charge is an average over the 10 to 90 % swing with the inner node still moving, so we
expect them to differ. We have not run anything that separates the two causes.

## Transient cost

Seconds a point of each job's point loop in the full run, from the completion records. Each job is one
single-threaded worker, and the machine also ran the 2-core CI on its other two cores.

| cell | points at ss | seconds a point at ss | points at tt | seconds a point at tt |
|---|---|---|---|---|
| inv_1 | 286 | 0.058 | 338 | 0.074 |
| nand2_1 | 528 | 0.093 | 624 | 0.100 |
| a22oi_1 | 2,304 | 0.160 | 2,640 | 0.176 |
| nand3_4 | 858 | 0.401 | 864 | 0.488 |
| buf_8 | 216 | 0.406 | 200 | 0.460 |
| mux2i_2 | 1,296 | 0.399 | 1,716 | 0.353 |
| fa_1 | 2,304 | 0.596 | 2,268 | 0.491 |
| ebufn_2 | 1,014 | 0.260 | 1,014 | 0.206 |

fa_1 costs 0.60 s a point at 1.28 V, as the design review's probe found (0.64 s), ten times inv_1. Each job also
loads the models once, 8 to 10 s. doc/benchmark.md measures what that saves: on a22oi_1's 49 points, a point costs
0.169 CPU seconds in unceff against 7.30 in a separate ngspice process per deck.

## The committed index

Refinement holds every tabled figure of a grid cell's centre to half its gate: delay and transition to 2.5 % or
1 ps, Cin to 2.5 %, and Cp to half the larger of 5 % and its floor. The index of every cell at both corners was
refined again on 2026-12-20 under that rule with the binary of commit 5695dc9, resuming from the committed index
(`unceff refine --jobs 5` for the first seven cells, `unceff refine --fresh` for ebufn_2 at ss_n40C_1v28 and a
resumed one at tt_025C_1v80).

| cell | slews by loads at ss | centres missing at ss, pass 1 | slews by loads at tt | centres missing at tt, pass 1 |
|---|---|---|---|---|
| inv_1 | 13 by 11 | 0 | 13 by 13 | 0 |
| nand2_1 | 12 by 11 | 0 | 13 by 12 | 0 |
| a22oi_1 | 12 by 8 | 2 | 11 by 10 | 0 |
| nand3_4 | 13 by 11 | 1 | 12 by 12 | 0 |
| buf_8 | 9 by 12 | 0 | 10 by 10 | 4 |
| mux2i_2 | 12 by 9 | 2 | 13 by 11 | 1 |
| fa_1 | 8 by 10 (COUT) and 7 (SUM) | 57 | 9 by 7 and 7 | 0 |
| ebufn_2 | 13 by 13 | 46 | 13 by 13 | 9 |

Every cell settled with no centre beyond half its bound, except ebufn_2 at ss_n40C_1v28. There both axes filled and
61 centres of TE_B to Z with A=1 stay beyond it, by 1.01 to 3.36 times: 44 in the enable's Cp at light loads, and 17
in the disable's delay at slews of 773 ps and up, where that delay passes through zero because the pull-up turns off
before TE_B reaches its delay threshold. They stand on signoff/pending as `own:refine:ebufn_2_ss`.
