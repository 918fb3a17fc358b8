# Results

These are the results of all eight cells (inv_1, nand2_1, a22oi_1, nand3_4, buf_8, mux2i_2, fa_1 and ebufn_2) at
ss_n40C_1v28 and tt_025C_1v80, characterised with the pre-driver input edge, and of the size-ratio study, whose
section names its own run with inv_2, inv_4 and inv_8 added. Unless a line names another run, every
figure here comes from one run that we call the full run: a fresh clone of commit 399d47c with an empty HOME, on
this machine (8 cores, 24 GiB), with eight workers, on 2026-12-20. It ran `make binary`, `unceff run --jobs 8`
(every input of every cell in full at both corners, on the committed index), `signoff run signoff/unceff.toml -j 8`
and tests/own_checks.sh. That is the main job without `unceff refine`, whose index was already committed (below).
Its sign-off report was written at 15:17:43 UTC. The full tables of that run are in doc/results_tables.md, written
by tools/results.py from the run's build folder. The benchmark is in doc/benchmark.md.

The libraries of the straight ramp that this page compares with come from the ramp run: a fresh clone of commit
2daefe6 run the same way, pinned to six cores, on the index as it stood before the pre-driver edge (the same index
but for one slew point of buf_8 at ss_n40C_1v28).

## The input edge

The edge is inv_1's falling output at ss_n40C_1v28, driven by a 50 ps ramp into 15 fF, measured by `unceff edge`
(commit 970800d) and stored in config/edge.toml. Its 20 to 80 % time there is 143.0 ps. In units of that time after
its 50 % crossing, it reaches 90 % of its swing at 0.78 and 99 % at 1.43, where a ramp of the same slew is done at
0.67 and 0.83. Its 0.5 % point is at -0.77. Into 5 fF and 45 fF the same edge moves by at most 0.033 and 0.013
units (both at 99.5 %), against the step's limit of 0.1.

The own check edge holds the stored edge against the kit's inv_1 itself as pre-driver, on a22oi_1 A1 at 300 ps, in
the full run:

| a22oi_1 input | inv_1 as pre-driver | stored edge | ramp of the same slew |
|---|---|---|---|
| rising, inv_1 into 1.301 fF | 310.4 ps | 305.5 ps (-1.57 %) | 280.0 ps (-9.8 %) |
| falling, inv_1 into 31.37 fF | 1166 ps | 1164 ps (-0.17 %) | 1084 ps (-6.98 %) |

The rising case is the closer one to its bound of 2 %, because the stored shape is inv_1's falling output, mirrored.

### The path case

tests/cases/paths/five_stage.toml times inv_1, nand2_1 B with A=1, a22oi_1 A1 with A2=1 B1=0 B2=0, nand3_4 A with
B=C=1 and buf_8 into 5 fF, in OpenSTA from our Liberty and in ngspice on the same extracted cells, at both corners,
both path input edges and input slews of 50 ps and 500 ps (`unceff path`, on the ramp run's build with `--edge ramp`
and on the full run's build with the configured edge). The path input in ngspice is driven by the library's own
edge, so the first stage of each library sees the edge its tables assume, and stages 2 to 5 are driven by the real
cells in both. Error is (OpenSTA - ngspice) / ngspice. Stage delays are from the input pin's 50 % crossing to the
output pin's.

At ss_n40C_1v28:

| path input | slew | stage | ngspice, ramp input | ramp library | ngspice, pre-driver input | pre-driver library |
|---|---|---|---|---|---|---|
| rise | 50 ps | 1 inv_1 A | 56.3 ps | -0.7 % | 62.3 ps | -1.9 % |
| rise | 50 ps | 2 nand2_1 B | 302.5 ps | -5.2 % | 302.8 ps | -1.5 % |
| rise | 50 ps | 3 a22oi_1 A1 | 322.8 ps | -7.1 % | 322.8 ps | +1.4 % |
| rise | 50 ps | 4 nand3_4 A | 396.6 ps | -18.6 % | 396.6 ps | -3.2 % |
| rise | 50 ps | 5 buf_8 A | 400.0 ps | -14.1 % | 400.0 ps | -7.5 % |
| rise | 50 ps | path | 1478.3 ps | -11.5 % | 1484.6 ps | -3.0 % |
| rise | 500 ps | 1 inv_1 A | 263.2 ps | -1.2 % | 271.3 ps | -1.2 % |
| rise | 500 ps | 2 nand2_1 B | 327.4 ps | -1.5 % | 334.3 ps | +5.5 % |
| rise | 500 ps | 3 a22oi_1 A1 | 322.9 ps | -7.1 % | 323.1 ps | +1.4 % |
| rise | 500 ps | 4 nand3_4 A | 396.6 ps | -18.6 % | 396.6 ps | -3.2 % |
| rise | 500 ps | 5 buf_8 A | 400.1 ps | -14.1 % | 400.1 ps | -7.5 % |
| rise | 500 ps | path | 1710.1 ps | -9.4 % | 1725.4 ps | -1.3 % |
| fall | 50 ps | 1 inv_1 A | 230.2 ps | +1.6 % | 243.5 ps | +1.8 % |
| fall | 50 ps | 2 nand2_1 B | 204.8 ps | -9.4 % | 204.8 ps | -3.7 % |
| fall | 50 ps | 3 a22oi_1 A1 | 1270.6 ps | -4.9 % | 1270.6 ps | -2.1 % |
| fall | 50 ps | 4 nand3_4 A | 638.9 ps | -9.4 % | 638.9 ps | -6.6 % |
| fall | 50 ps | 5 buf_8 A | 758.8 ps | -11.2 % | 758.8 ps | -1.9 % |
| fall | 50 ps | path | 3103.3 ps | -7.2 % | 3116.6 ps | -2.8 % |
| fall | 500 ps | 1 inv_1 A | 538.7 ps | +0.6 % | 653.4 ps | +0.4 % |
| fall | 500 ps | 2 nand2_1 B | 204.4 ps | -9.2 % | 217.1 ps | +0.8 % |
| fall | 500 ps | 3 a22oi_1 A1 | 1270.4 ps | -4.8 % | 1270.3 ps | -1.8 % |
| fall | 500 ps | 4 nand3_4 A | 638.9 ps | -9.4 % | 638.9 ps | -6.6 % |
| fall | 500 ps | 5 buf_8 A | 758.8 ps | -11.2 % | 758.8 ps | -1.9 % |
| fall | 500 ps | path | 3411.2 ps | -6.5 % | 3538.6 ps | -2.1 % |

At tt_025C_1v80:

| path input | slew | stage | ngspice, ramp input | ramp library | ngspice, pre-driver input | pre-driver library |
|---|---|---|---|---|---|---|
| rise | 50 ps | 1 inv_1 A | 32.1 ps | +1.6 % | 32.7 ps | +2.0 % |
| rise | 50 ps | 2 nand2_1 B | 57.0 ps | -3.1 % | 58.0 ps | +0.4 % |
| rise | 50 ps | 3 a22oi_1 A1 | 103.1 ps | +0.4 % | 103.2 ps | +4.8 % |
| rise | 50 ps | 4 nand3_4 A | 82.9 ps | -5.6 % | 82.9 ps | +0.6 % |
| rise | 50 ps | 5 buf_8 A | 82.3 ps | -9.3 % | 82.3 ps | -2.4 % |
| rise | 50 ps | path | 357.4 ps | -3.7 % | 359.1 ps | +1.2 % |
| rise | 500 ps | 1 inv_1 A | 61.4 ps | +2.7 % | 61.8 ps | +3.2 % |
| rise | 500 ps | 2 nand2_1 B | 82.8 ps | +1.2 % | 82.7 ps | +8.5 % |
| rise | 500 ps | 3 a22oi_1 A1 | 103.4 ps | +0.9 % | 103.4 ps | +7.6 % |
| rise | 500 ps | 4 nand3_4 A | 82.9 ps | -5.6 % | 82.9 ps | +0.8 % |
| rise | 500 ps | 5 buf_8 A | 82.3 ps | -9.3 % | 82.3 ps | -2.4 % |
| rise | 500 ps | path | 412.7 ps | -2.1 % | 413.1 ps | +3.8 % |
| fall | 50 ps | 1 inv_1 A | 55.5 ps | +1.8 % | 59.5 ps | +1.8 % |
| fall | 50 ps | 2 nand2_1 B | 46.0 ps | -2.8 % | 46.3 ps | +1.2 % |
| fall | 50 ps | 3 a22oi_1 A1 | 195.8 ps | -6.2 % | 195.8 ps | -3.4 % |
| fall | 50 ps | 4 nand3_4 A | 82.9 ps | -1.9 % | 82.9 ps | +0.1 % |
| fall | 50 ps | 5 buf_8 A | 123.3 ps | -6.9 % | 123.3 ps | -1.4 % |
| fall | 50 ps | path | 503.5 ps | -4.5 % | 508.0 ps | -1.4 % |
| fall | 500 ps | 1 inv_1 A | 193.5 ps | +0.0 % | 195.3 ps | +0.2 % |
| fall | 500 ps | 2 nand2_1 B | 60.2 ps | +4.5 % | 61.1 ps | +5.7 % |
| fall | 500 ps | 3 a22oi_1 A1 | 197.0 ps | -5.0 % | 197.2 ps | -1.9 % |
| fall | 500 ps | 4 nand3_4 A | 82.9 ps | -1.9 % | 82.9 ps | +0.1 % |
| fall | 500 ps | 5 buf_8 A | 123.3 ps | -6.9 % | 123.3 ps | -1.4 % |
| fall | 500 ps | path | 657.0 ps | -2.6 % | 659.8 ps | -0.2 % |

With the ramp library, seven figures at ss_n40C_1v28 are beyond the specification's 10 %: nand3_4 rising by
-18.6 %, buf_8 rising by -14.1 % and falling by -11.2 %, each at both slews, and the whole path with a rising input
at 50 ps by -11.5 %, the figure of the design review. With the pre-driver library every stage and path at both
corners lies within 10 %. Its worst stage is nand2_1 rising at tt_025C_1v80 and 500 ps, +8.5 %. There nand2_1 is
driven by inv_1 behind a slow input, whose edge is more like a ramp than the stored shape, as the architecture
expects of an inverter driven slowly. The worst stage at ss_n40C_1v28 is buf_8 rising, -7.5 %.

Both libraries pass every gate: the ramp run passed the sign-off's arcs check (962 of 962), the kit median (7.05 %)
and the unseen points with the same listed miss of ebufn_2, and the full run passes them below. The pre-driver
library has
the smaller worst stage error on the path case, 8.5 % against 18.6 %, so the written libraries use the pre-driver
edge at both corners. `unceff check path-case` runs this case in every CI run and in the main job on the written
library.

OpenSTA's slew on every stage equals report_dcalc's slew of its held arc in all 20 stage runs of each library, once
the false arcs are disabled. With case analysis alone, 6 of the 20 differ at each corner.

The path case gates delays, not slews. OpenSTA's output slews lie below ngspice's at some stages with either
library, most at a22oi_1 with a falling path input (-17.8 % at ss_n40C_1v28 and -16.6 % at tt_025C_1v80 with the
pre-driver library, 1209 ps against 1471 ps at ss) and at nand3_4 behind it at ss_n40C_1v28 (-21.6 %, -27.0 % with
the ramp). a22oi_1's load there is nand3_4's input, which OpenSTA takes as its Liberty pin capacitance. Whether the
receiver's larger effective Cin on that slow edge accounts for the gap has not been run yet; the pi models and
effective capacitance of the path nets take the arc-level Cin as the load (`own:nets:pi_ceff`).

### How the edge moves the tables

Delays and transitions of the full run against the ramp run, at the index points the two share, over every series
of the seven written cells. A positive change means the pre-driver edge gives the larger figure.

| cell | delay at ss, median (largest) | transition at ss, median | delay at tt, median (largest) | transition at tt, median |
|---|---|---|---|---|
| inv_1 | +6.2 % (+21.6 %) | +5.8 % | +1.9 % (+41.2 %) | +1.8 % |
| nand2_1 | +5.2 % (+21.6 %) | +4.1 % | +1.7 % (+13.3 %) | +1.7 % |
| a22oi_1 | +4.4 % (+18.7 %) | +1.5 % | +1.8 % (+7.0 %) | +1.1 % |
| nand3_4 | +4.8 % (+21.8 %) | +4.1 % | +1.6 % (+7.7 %) | +1.4 % |
| buf_8 | +2.7 % (+20.8 %) | +0.2 % | +0.9 % (+6.3 %) | +0.1 % |
| mux2i_2 | +4.1 % (+20.3 %) | +0.6 % | +1.6 % (+6.9 %) | +0.9 % |
| fa_1 | +1.9 % (+16.2 %) | 0.0 % | +0.7 % (+5.6 %) | 0.0 % |

The largest changes are at slow input slews, where the tail is longest in time. inv_1's +41.2 % at tt is at a
point where the delay itself is small (its smallest change there is -31.0 %, also on a small delay).

### The kit median for both edges

The kit's tables state a ramp (`driver_waveform_rise : "ramp"`), so the kit median at tt_025C_1v80 was measured
again. It is 7.58 % with the pre-driver edge (full run) against 7.05 % with the ramp (ramp run), both under the
specification's 10 %.

## Sign-off

`signoff run signoff/unceff.toml` on the full run's libraries, with config/edge.toml as its `[models] waveform`,
ended with `SIGNOFF OPEN unceff (not signed off): 5 passed; open: liberty`. The arcs check compared 962 items with
fresh ngspice runs driven by that edge (every delay and slew table of the seven written cells at one grid point and
one point between grid points, and every pin capacitance), and all passed. Logic passed 16 of 16 items, the kit
reference passed, and the planted fault tests/faults/cp_keeps_load.patch was caught. The liberty check passed 50 of
52 items. The two open items are ebufn_2's presence in each library, which stand on signoff/pending under a `tool:`
row (below).

| part of the full run, 8 workers on 8 cores | seconds |
|---|---|
| build | 102 |
| `unceff run`: extract, characterise, measure, unseen, liberty | 987 |
| `signoff run` | 349 |
| own checks | 268 |

The own checks gave 17 passed, 0 failed and 1 listed miss (`ac-fa_1`, below).

## CI on two cores

CI characterises the sample of config/ci_sample.toml (4,682 transients at ss_n40C_1v28 and 5,266 at tt_025C_1v80,
with inv_2, inv_4 and inv_8 in full), runs the study's CI part, one routed path end to end with the path estimates
and bad path sets, the whole sign-off with both planted faults, and the own checks with the receiver gate. The budget
of 45 minutes on 2 cores was measured again with `bash .ci/run` on a fresh clone of commit 150e3c2 with an empty
HOME, pinned to two cores (`taskset -c 0,1`) with two workers (`UNCEFF_JOBS=2`), on 2026-12-21, with nothing else
running on the machine.

| part of `.ci/run`, 2 workers on 2 cores | seconds |
|---|---|
| build and tests (`make test`) | 539 |
| `unceff run --sample`: extract, characterise, measure, unseen, liberty | 1,887 |
| study: `unceff study --sample`, the plots and tests/study_inputs.sh | 51 |
| nets: estimates, enable_high at both corners, read-back, wire check, tests/nets_inputs.sh | 90 |
| `signoff run` alone, the two faults 140 s of it | 168 |
| own checks, with receivers and receiver-integ | 376 |
| whole run | 3,111 (51 min 51 s) |

That is 411 s above the budget of 45 minutes, and the run stands on signoff/pending as `own:ci:two_core_budget`
until the sample is cut by count and a run on two cores fits. Characterising the sample takes 61 % of it, and fa_1's
CIN alone about 700 s a corner on one core. The run passed: `SIGNOFF OPEN` with only ebufn_2's presence items open,
392 of 392 arcs items, 2 of 2 faults, 586 unit tests and 190 tool tests, the own checks with 24 passed and 2 listed
misses (ac-fa_1 and study-cin-ratio), and `make release` refused for the pending list. The run before, of commit
dedcf4e with other work on the machine, took 3,397 s, with `unceff run --sample` at 2,316 s.

## ebufn_2 and the sign-off

ebufn_2 is characterised, measured and held to every own check, and the configuration leaves it out of both written
libraries. OpenSTA adds a three-state output's own pin capacitance to the net it looks up, so our tables are indexed
by the whole net and each deck holds the index less Z's own capacitance (design review, finding 4). The sign-off's
arcs check places the whole index on Z instead. In a sign-off run of 2026-12-20 on a trial build of ebufn_2 alone
with the straight ramp, on 3 by 3 indices, it missed at light loads, A to Z rising at 15 fF by 17 % (table
1116 ps, its ngspice 1350 ps), and agreed at 55 fF. A missed delay cannot stand on the pending list, so ebufn_2 is
left out under the row `unceff:liberty:sky130_fd_sc_hd__ebufn_2/*/present`, whose reason starts with `tool:`. The
own checks dcalc and disable stand in for it.

| figure (full run, ss_n40C_1v28) | value |
|---|---|
| Z's own capacitance with the driver off (mean of both edges at 223.6 ps) | 3.822 fF (ramp run 3.629 fF, kit 2.434 fF) |
| Z's own capacitance at tt_025C_1v80 | 4.729 fF (ramp run 4.540 fF) |
| OpenSTA report_dcalc, A rising, `set_load 0.0005` (looks up 4.322 fF) | 549.7 ps |
| ngspice, the same arc with CL 0.5 fF on Z | 549.9 ps |
| OpenSTA report_dcalc, A falling | 914.4 ps |
| ngspice, A falling | 914.9 ps |
| disable through 1 Mohm, A=0, 10 ps, 63.2 fF, against R C ln(1/0.9) | 7568 ps against 6659 ps |
| disable, A=1, the same point | 6445 ps against 6659 ps |
| disable with the pull open | no crossing, as it must |

## Kit error at tt_025C_1v80

The sign-off compares our delay and transition tables with the kit's at tt_025C_1v80, the corner where the kit's
tables agree with its own models. The median error over 21,912 entries is 7.6 % (the sign-off's figure
`kit_median_error_tt_025C_1v80_extracted_pct` is 7.58), against the specification's 10 %. With the ramp it was 7.05
(ramp run), and with the first five cells alone and the ramp 5.24 (CI run of 302058e).

| cell | entries | median |
|---|---|---|
| a22oi_1 | 7,040 | 5.8 % |
| buf_8 | 400 | 8.0 % |
| fa_1 | 6,804 | 9.3 % |
| inv_1 | 676 | 13.3 % |
| mux2i_2 | 4,160 | 7.8 % |
| nand2_1 | 1,248 | 11.7 % |
| nand3_4 | 1,584 | 5.2 % |

Rising outputs carry most of the error (inv_1 cell_rise 30.0 %, nand2_1 21.2 %, a22oi_1 9.3 %), which matches the
13 to 22 % that plain decks gave in the design review, and the pre-driver edge adds to it because the kit's tables
assume a ramp.

## The kit's error at ss_n40C_1v28

At the chip's corner our tables come from direct ngspice runs, so it is the kit's table that is judged here. This
is a finding for our user, not a gate. The error is (kit - ours) / ours at each of our index points inside the
kit's range, over the unconditional arcs of the seven written cells.

| arc class (combinational) | delay, median (P10 to P90) | transition, median | points |
|---|---|---|---|
| negative unate, output falling | +21.1 % (+13.9 to +45.3) | +20.6 % | 1,637 |
| negative unate, output rising | -18.7 % (-27.4 to +8.3) | -22.7 % | 1,637 |
| positive unate, output falling | +14.8 % (-11.6 to +28.6) | +18.7 % | 624 |
| positive unate, output rising | -4.8 % (-18.7 to +20.4) | -25.3 % | 624 |

So at 1.28 V OpenSTA with the kit's library times falling outputs about a fifth slow and rising outputs of
inverting cells about a fifth fast, against our tables made with the pre-driver edge (with the ramp the falling
outputs were a quarter slow and the rising ones spread both ways). A path of alternating edges partly cancels,
which is why the mismatch our user sees moves from path to path.

## Cin and Cp

At the middle of the grid, over every arc, side state and input edge of a cell. The middle slew is the geometric
mean of the slew axis's ends, 224 ps at ss_n40C_1v28 and 122 ps at tt_025C_1v80, and the middle load is the
geometric middle of each load axis.

| cell | Cin at ss | Cp at ss | Cin at tt | Cp at tt |
|---|---|---|---|---|
| inv_1 | 1.70 to 1.83 fF | 1.29 to 1.49 fF | 2.12 to 2.32 fF | 1.62 to 1.64 fF |
| nand2_1 | 1.73 to 1.87 fF | 1.52 to 2.10 fF | 2.14 to 2.33 fF | 1.82 to 2.65 fF |
| a22oi_1 | 1.72 to 1.89 fF | 2.81 to 4.46 fF | 1.98 to 2.36 fF | 3.01 to 5.82 fF |
| nand3_4 | 6.51 to 7.22 fF | 7.25 to 11.81 fF | 8.24 to 9.20 fF | 8.57 to 15.31 fF |
| buf_8 | 4.94 to 5.57 fF | 7.17 to 7.91 fF | 6.39 to 7.44 fF | 8.98 to 9.31 fF |
| mux2i_2 | 3.21 to 5.38 fF | 4.26 to 6.69 fF | 3.77 to 6.97 fF | 4.97 to 7.98 fF |
| fa_1 | 4.21 to 6.15 fF | 1.20 to 1.56 fF | 4.69 to 7.33 fF | 1.31 to 1.77 fF |
| ebufn_2 | 1.43 to 3.19 fF | 0.56 to 3.97 fF | 1.74 to 4.29 fF | 2.09 to 5.00 fF |

fa_1's Cp is small because each of its outputs is driven by an output inverter alone, the only stage on the metered
supplies while that output is measured. ebufn_2's range spans its three kinds of arc. At the middle point at ss, Cp
is 2.2 to 2.4 fF from A, 0.57 fF and 3.0 fF for the two enables, and 3.4 to 4.0 fF for the disables, whose Cp is
Z's whole capacitance as the pull resistor sees it.

## Arc-level Cin and Cp tables

Every arc, side state and input edge has its Cin, Cp, Cp floor and the two receiver capacitances (before and after
the input's delay threshold) on the same index as its delay tables, in lib/cin_cp_CORNER.csv beside each library:
8,830 rows at ss_n40C_1v28 and 9,664 at tt_025C_1v80 in the full run, ebufn_2 included. Their range over the grid
and their value at the middle point are in doc/results_tables.md. The library carries them as Liberty receiver
capacitance, per input pin and per timing group. OpenSTA and Yosys read them with no warning, and the sign-off notes
them as entry types it does not simulate. doc/samples/unceff_ss_n40C_1v28.inv_1.lib is inv_1 as unceff writes it,
from a copy of the full run's build (`unceff liberty --cell inv_1 --corner ss_n40C_1v28`), and OpenSTA reads it with
no warning.

On a22oi_1's A1 the three side states give Cin within 0.5 % of each other for each input edge at the middle point
(1.781 to 1.782 fF falling, 1.794 to 1.803 fF rising, at ss). The edges part most at slow slews and light loads: the
rise and fall Cin of the state A2=1 B1=0 B2=0 differ by 19 % of their mean at 916 ps and 0.5 fF (2.168 fF and
1.788 fF).

## Unseen points

Each series gets ten points drawn with the configuration's seed, off every index line and centre line, and each is
run directly and held against the bilinear lookup of its Cin and Cp tables. In the full run 920 points were drawn at
each corner.

| cell | worst Cin error at ss | worst Cp error at ss, share of its bound | worst Cin error at tt | worst Cp error at tt, share of its bound |
|---|---|---|---|---|
| inv_1 | -1.61 % | 0.05 | +0.51 % | 0.03 |
| nand2_1 | -0.56 % | 0.05 | +0.68 % | 0.05 |
| a22oi_1 | -1.76 % | 0.07 | -0.83 % | 0.08 |
| nand3_4 | -1.34 % | 0.08 | -0.78 % | 0.08 |
| buf_8 | -0.81 % | 0.09 | -0.41 % | 0.03 |
| mux2i_2 | -1.18 % | 0.25 | -1.28 % | 0.19 |
| fa_1 | -1.12 % | 0.38 | -1.25 % | 0.24 |
| ebufn_2 | -0.14 % | 1.48 | -0.74 % | 0.23 |

One point missed: ebufn_2's enable with A=1 at ss_n40C_1v28, 173.6 ps and 4.879 fF, where its Cp table gives 0.048
fF more than the direct run against a bound of 0.032 fF (the Cp floor). It is the point that missed with the ramp
too (by 0.038 fF then). That Cp falls steeply over the first load intervals, and ebufn_2's load axis is full at 13
points. The cell is left out for it (as the configuration leaves it out anyway), and the arc stands on
signoff/pending by name with that error.

## Second simulations

The own checks' second simulations, on the full run's build:

| check | ours | second simulation | bound |
|---|---|---|---|
| a22oi_1 Cin, `ac` | 1.794 fF | 1.598 fF | factor 1.5 |
| a22oi_1 Cp, `ac` | 3.66 fF | 3.35 fF | factor 1.5 |
| buf_8 Cin, `ac` | 5.566 fF | 4.371 fF | factor 1.5 |
| buf_8 Cp, `ac` | 7.175 fF | 9.283 fF | factor 1.5 |
| fa_1 Cin, A rising, `ac-fa_1` | 6.132 fF | 5.487 fF | factor 1.5 |
| fa_1 Cp, SUM falling, `ac-fa_1` | 1.551 fF | 7.436 fF at 100 MHz, 2.718 fF at 1 GHz | factor 1.5, listed miss |
| a22oi_1 Cin rising, transient with ngspice's own integral | 2.168 fF | 2.168 fF | 0.19 fF |
| a22oi_1 Cin falling, the same | 1.788 fF | 1.788 fF | 0.19 fF |
| a22oi_1 Cp, bodies apart against bodies on the supplies | 3.647 fF | 1.529 fF | must differ by 1 fF |
| a22oi_1 A1 delay behind inv_1 against the stored edge, `edge` | 305.5 and 1164 ps | 310.4 and 1166 ps | 2 % |

fa_1's small-signal Cp of SUM is not flat in frequency, so it fails the check's own rule that its two frequencies
agree within 1 %, and it is a factor of 4.8 above ours at 100 MHz. The row `own:checks:ac-fa_1` lists it. buf_8's Cp
is 23 % below its small-signal figure. The small-signal run holds the inner node still with the output stage fully
on at mid-supply, while the charge is an average over the 10 to 90 % swing with the inner node still moving, so we
expect them to differ. We have not run anything that separates the two causes.

## The size-ratio study

Every figure of this section comes from the study run: a build of commit c284267 with `unceff run --jobs 5` and
then `unceff study --jobs 5`, on 2026-12-21, with every cell in full at both corners. Its six E4 jobs of fa_1 wrote
no rows (the save-line fault of the chain bench, fixed in commit 12e5d70), so `unceff study` of commit 12e5d70 ran
those six again on the same build and wrote every study file afresh from the records. It reused the other 44 jobs,
whose chain deck and job hash the fix leaves unchanged. doc/study_tables.md holds the tables, written by
tools/study_tables.py from that build, and the plots are in each corner's study folder.
E1 to E3 drive stage 1 with a straight ramp, as the FinFET study did; E4 drives it with the library's edge.

### E1 to E3 against the FinFET study

The FinFET study (section III) reports its Figs. 3 to 8 for one chain at one supply. We have two input edges and two
corners. The table takes the stage 1 input rising at 500 ps into CL = 5 fF, and the text names where the other edge
differs.

| E1, 1 to 5 copies of stage 2 | ss_n40C_1v28 | tt_025C_1v80 |
|---|---|---|
| Cin1 | 2.093 to 1.854 fF (-11.4 %) | 2.518 to 2.511 fF (-0.3 %) |
| Cp1 | 1.447 to 1.569 fF (+8.4 %) | 1.427 to 1.617 fF (+13.3 %) |
| Cin2, 5 copies over 1 | 4.951 | 5.665 |
| Cp2, 5 copies over 1 | 5.029 | 5.434 |
| d1 | 262.5 to 350.4 ps | 60.8 to 149.1 ps |
| d2 | 413, 301, 271, 261, 259 ps | 91, 79, 78, 79, 80 ps |
| least total delay | 3 copies, 584.5 ps (675.8 ps at 1) | 1 copy, 151.5 ps |

Which of the FinFET study's findings hold for our planar cells:

- **Cin1 falls as stage 2 grows.** It holds at 1.28 V for a rising input (-11.4 % at every CL of 2, 5 and 20 fF, so
  the fall does not depend on CL, as the study found) and at 1.8 V for a falling input (-10.9 %). It does not hold
  for the other edge of each corner, where Cin1 moves by less than 0.7 %.
- **Cp1 falls as stage 2 grows.** It does not hold. Cp1 rises by 8 to 17 % in every case but the falling input at
  1.28 V, where it falls by 1 %.
- **Cin2 and Cp2 grow faster than the copies.** It holds in part. Cin2 of 5 copies over 1 is 5.61 at 1.28 V with a
  falling input and 5.67 at 1.8 V with a rising one, and up to 6.00 at 1.28 V and 20 fF, while the other two cases
  give 4.95 and 5.27. Cp2 gives 4.42 to 6.15. The own check study-cin-ratio holds Cin2's ratio to [4.5, 5.5] and
  misses in the two cases above 5.5 (a listed miss on signoff/pending).
- **d2 falls to a floor at about twice the driver, so the best ratio is 2.** At 1.28 V d2 falls with the copies and
  the least total delay is at 2 copies for 2 fF, 3 for 5 fF and 5 for 20 fF. The best ratio so depends on CL, as the
  study's Fig. 6 shows for its chain, but it is 2 only at the lightest load. At 1.8 V d2 is nearly flat from 2
  copies and the total is least at 1 copy for 2 and 5 fF and at 2 copies for 20 fF.
  With a falling input at 1.28 V, d2 grows with the copies (191 to 358 ps at 5 fF), because stage 1's rising output
  into a larger stage 2 is slower and stage 2 starts later on its slower input.
- **E2 (Fig. 7): with CL scaled with the copies, d1 rises half as steeply as in E1 because Cin2 is smaller.** It
  does not hold. d1 rises from 262.5 to 351.3 ps in E2 and to 350.4 ps in E1 at 1.28 V, and to 149.2 and 149.1 ps
  at 1.8 V. At 1.8 V Cin2 of 5 copies is indeed 9 % smaller in E2 (10.71 fF against 11.82 fF), yet d1 does not
  move, because the charge that the larger CL takes away comes after stage 1's output has passed its delay
  threshold.
- **E3 (Fig. 8): a larger driver does not always shorten d1, and d2 stays flat.** d2 stays nearly flat (413 to
  402 ps at 1.28 V, 91 to 82 ps at 1.8 V). d1 falls with every copy of stage 1 at both corners (262.5 to 231.1 ps,
  60.8 to 30.5 ps), so the study's rise of d1 beyond 2 fins does not appear.

### E4: the library's tables against the chain

E4 holds 2,058 transients of four chains a corner: 8,232 chain points, every one of which passed at both corners.
336 of them a corner are ebufn_2's TE_B series, which report d1 and Cin2 only (study/E4_not_measured.txt). The
figures below are the medians of |predicted - chain| / chain over every point, and the worst in ps, from
study/E4.csv; doc/study_tables.md breaks them down by cell, edge and driver.

| E4 figure | ss_n40C_1v28 | tt_025C_1v80 |
|---|---|---|
| d1, (a) stage 2 as its Liberty pin capacitance | 0.72 %, worst +137.4 ps | 1.39 %, worst +36.0 ps |
| d1, (b) stage 2 as the Cin of its arc-level table | 0.84 %, worst +198.2 ps | 1.18 %, worst +49.0 ps |
| points where (b) is closer than (a) | 2,375 of 8,232 | 4,928 of 8,232 |
| d2 from stage 2's own table at the slew it sees | 1.46 %, worst +79.3 ps (7,896 points) | 1.85 %, worst +31.5 ps (7,896 points) |

**At 1.28 V the arc-level Cin does not predict the driver's delay better than the Liberty pin capacitance.** Its
median error is 0.84 % against 0.72 %, and it is closer at 2,375 of 8,232 points. The Cin of the table is close to the
charge the receiver really takes (buf_8 behind inv_1 with a falling input at 500 ps: 6.28 fF from the table against
6.40 fF measured by the chain), but the driver's delay table turns that charge into 890 ps where the chain gives
834 ps, because much of the receiver's Miller charge comes after the driver's output has passed its delay
threshold. A capacitor of the same charge loads the delay more than the receiver does. The pin capacitance (5.57 fF
there, taken at the grid's middle point) is smaller and happens to land nearer.

**At 1.8 V the arc-level Cin is closer overall**, with a median of 1.18 % against 1.39 %, and it is closer at 4,928
of 8,232 points. The gain is in the receivers with a large input: inv_8 (median 3.23 % against 7.30 %), inv_4
(2.88 % against 5.65 %), buf_8 (3.38 % against 4.74 %), inv_2, nand3_4 and fa_1. For inv_1, nand2_1, a22oi_1 and
mux2i_2 the pin capacitance stays as close or closer, as it does for every cell at 1.28 V but inv_4, inv_8 and
ebufn_2, where the two are within 0.2 %.

**d2** from stage 2's own table, at the slew measured at its input, is within a median of 1.46 % at 1.28 V and
1.85 % at 1.8 V of the chain, so a real inverter's edge and the library's stored edge give delays a few percent
apart. That is the same order as the stored edge's spread on the five-stage path (The input edge, above). The
errors fall as the driver grows (median 1.52 % behind inv_1 and 1.38 % behind inv_8 at 1.28 V, 2.23 % and 1.55 % at
1.8 V), because a stronger driver's edge is nearer the stored one. The relative worst errors are large where a
delay is near zero (inv_8 into buf_8 at 1.2 ns and 1.8 V has a d1 of about -5 ps), which is why the worst is given
in ps.

## Routed path nets

The six paths of config/paths.toml were generated, routed, extracted, read and run in ngspice by
`unceff nets --jobs 6` at commit 776ca19 on a build of the CI sample (`unceff run --sample config/ci_sample.toml`
with the binary of commit f0048a1, whose characterisation code is that of 776ca19), on 2026-12-21. All 12 paths and
corners passed, in under 7 minutes on six workers. Routing, extraction and the OpenSTA read took 5 to 9 s a path, 50
to 56 s for the two paths with fa_1; an ngspice run of a path took 84 to 193 s for its 3 or 6 transients, those of
the enable paths with their pre-pulse. Placement and routing do not depend on the corner, and both corners gave the
same nets.

| path | nets | largest path net | its R | coupling capacitors |
|---|---|---|---|---|
| long_nand | 10 | p2, 500 um behind nand3_4: 43.45 fF | 630.2 ohm | 22 |
| mux_select | 10 | p1, 200 um behind buf_8: 17.43 fF | 267.6 ohm | 4 |
| adder_sum | 13 | p4, 300 um behind nand3_4: 26.91 fF | 387.7 ohm | 16 |
| adder_carry | 12 | p4, 500 um behind buf_8: 44.06 fF | 628.1 ohm | 40 |
| enable_high | 8 | p3, 150 um behind nand3_4: 13.13 fF | 207.6 ohm | 6 |
| enable_low | 9 | p1, 100 um behind buf_8: 8.86 fF | 147.6 ohm | 2 |

Long wires extract at about 0.087 fF/um, so the generator's estimate (0.09 fF/um times 1.25) lies 1.29 times above
the 500 um net. Short wires extract well above their stated length, because the wire to a port also crosses the
10 um between core and die and every wire has its pin access: the 5 um wire to enable_high's output port extracted
at 1.52 fF, 2.7 times its estimate. This matters little for the load axes, since the fullest estimated load of
any stage is 31 % of its driver's top load index at ss_n40C_1v28 and 15 % at tt_025C_1v80, and every stage's load
is taken again from its extracted net after routing. The read-back of tests/nets_readback.py agreed on all 496
figures, and tools/wire_check.py put the long nets of the paths (long_nand p2 and p4, mux_select p1, adder_carry
p4, enable_high p3) at 1.32 to 1.35 times the tech LEF's resistance and 1.017 to 1.020 times its capacitance.
OpenRCX's rules for sky130hd give met1 about 1.35 times the LEF's sheet resistance, which accounts for the R ratio.

OpenSTA read every path at both corners with the written library, the Verilog and the SPEF, with no warning and no
unannotated driver. ebufn_2, which the configuration leaves out of both libraries, came from a library of its own
assembled from the same figures. The enable stages started from the opposite rail in every run: Z of enable_high
at -0.070 V at ss_n40C_1v28 and -0.051 to -0.057 V at tt_025C_1v80 when TE_B crossed its threshold, and Z of
enable_low at 1.270 to 1.274 V of 1.28 V and 1.891 to 1.892 V of 1.8 V. The timing of these paths in OpenSTA
against the crossings comes later (`own:paths:timed`). As a first look only, each stage's delay from its table at
the estimated load lies a median 4.5 % (ss_n40C_1v28) and 5.2 % (tt_025C_1v80) above ngspice over the 120 stage
edges of each corner, and up to 28 % and 30 % above it for nand3_4 into its 500 um wire, where the estimate's load
is 1.29 times the net and the wire's resistance shields part of it.

## Receivers and unceff's own stage delay

`unceff check receivers` at commit e236a55 ran on a CI sample build characterised by the binary of commit 8187986
(the first to record the input charge between the slew thresholds), on 2026-12-21. Each stage of the five-stage path
case was timed by unceff under each receiver model, and alone in ngspice with its real receiver at the input slew and
receiver load that model (c) gave it. The table gives unceff's error against that run, delay / slew in %, for a
50 ps path input (500 ps gives the same figures from stage 3 on, and within 1.2 points before). (c) takes C1 and C2
over 10 % to the delay threshold and on to 90 %, (c') over the header's 20 % and 80 %.

| corner | path edge | stage | (a) Liberty | (b) charge Cin | (c) 10/50/90 | (c') 20/50/80 |
|---|---|---|---|---|---|---|
| ss_n40C_1v28 | rise | 1 inv_1 | -1.9 / 3.2 | -2.0 / 3.0 | -1.5 / 3.0 | -1.9 / 1.6 |
| ss_n40C_1v28 | rise | 2 nand2_1 B | -0.9 / 2.4 | -1.1 / 2.2 | -0.9 / 2.2 | -2.5 / 0.1 |
| ss_n40C_1v28 | rise | 3 a22oi_1 A1 | -1.2 / 3.5 | -1.4 / 3.2 | -0.6 / 3.2 | -2.1 / 0.9 |
| ss_n40C_1v28 | rise | 4 nand3_4 A | 1.5 / 3.8 | 1.5 / 4.1 | -0.7 / 4.1 | -2.5 / -0.4 |
| ss_n40C_1v28 | rise | 5 buf_8 | -0.3 / 0.0 | -0.1 / 0.0 | -0.1 / 0.0 | -1.7 / 0.0 |
| ss_n40C_1v28 | fall | 1 inv_1 | 1.8 / 1.1 | 2.5 / 2.1 | -1.2 / 2.1 | -2.9 / -1.0 |
| ss_n40C_1v28 | fall | 2 nand2_1 B | -1.2 / 1.3 | -0.7 / 1.6 | -0.3 / 1.6 | -2.3 / -0.3 |
| ss_n40C_1v28 | fall | 3 a22oi_1 A1 | -1.4 / **-17.8** | **12.1** / -3.4 | -2.3 / -3.4 | **-5.2** / **-8.5** |
| ss_n40C_1v28 | fall | 4 nand3_4 A | **-10.9** / **-8.3** | -1.0 / 1.9 | -0.7 / 1.9 | -4.5 / -2.3 |
| ss_n40C_1v28 | fall | 5 buf_8 | -3.2 / 0.0 | 0.0 / 0.0 | 0.0 / 0.0 | -1.3 / 0.0 |
| tt_025C_1v80 | rise | 1 inv_1 | 2.1 / -0.5 | 1.2 / -1.6 | -0.2 / -1.6 | 0.3 / -1.2 |
| tt_025C_1v80 | rise | 2 nand2_1 B | -0.4 / 2.9 | -2.1 / 0.4 | 0.2 / 0.4 | 0.5 / 1.0 |
| tt_025C_1v80 | rise | 3 a22oi_1 A1 | **6.3** / -1.4 | **6.8** / 0.0 | 0.7 / 0.0 | 1.8 / -1.1 |
| tt_025C_1v80 | rise | 4 nand3_4 A | 2.1 / 2.6 | 0.5 / -0.2 | -0.3 / -0.2 | -0.6 / -0.9 |
| tt_025C_1v80 | rise | 5 buf_8 | 0.6 / 0.1 | -0.1 / 0.0 | -0.1 / 0.0 | -0.3 / 0.0 |
| tt_025C_1v80 | fall | 1 inv_1 | 1.7 / -0.6 | 1.3 / -1.3 | 0.1 / -1.3 | 0.5 / -0.7 |
| tt_025C_1v80 | fall | 2 nand2_1 B | 2.4 / 0.9 | 1.3 / -0.6 | -0.2 / -0.6 | 0.5 / 0.0 |
| tt_025C_1v80 | fall | 3 a22oi_1 A1 | -1.5 / **-16.8** | **7.8** / **-6.5** | 0.9 / **-6.5** | 1.6 / **-8.2** |
| tt_025C_1v80 | fall | 4 nand3_4 A | -1.1 / **-6.0** | 1.6 / -1.4 | -0.3 / -1.4 | -0.4 / -2.3 |
| tt_025C_1v80 | fall | 5 buf_8 | -1.8 / -0.1 | -0.4 / 0.2 | -0.4 / 0.2 | -0.7 / 0.2 |

Bold figures lie beyond the gate of 5 % or 2 ps. The measurements chose (c) with the 10 % and 90 % ends: it keeps 38
of the 40 stage points inside the gate, and (c') misses on a22oi_1 at both corners. The one miss of (c) is a22oi_1
falling into nand3_4's A at tt_025C_1v80, whose slew (219.3 ps against 234.5 ps) lies 6.5 % low, so that receiver
stands on signoff/pending by name and unceff times no stage into it at that corner. A third piece would need the
input charge recorded at more levels than the bench records. (c) gives the same slews as (b), because with the 20 %
and 80 % thresholds its slew is half the table slew at C1 plus half at C2 and the transition tables are nearly
straight in load, while its delay comes from C1 alone, which is what moves a22oi_1's delay from +12.1 % to -2.3 %.

At 1.28 V the receiver model matters much more than at 1.8 V. On the stage that the brief's user sees, a22oi_1
falling into nand3_4, (a) puts the slew 17.8 % low at ss_n40C_1v28 and (b) the delay 12.1 % high; (c) holds both
within 3.4 %. Behind that edge, nand3_4's own delay from its table at ngspice's own input slew of 1471.0 ps is
680.1 ps against ngspice's 638.9 ps in the path run (+6.4 %), while its table at (c)'s slew of 1421.8 ps gives
664.7 ps (+4.0 %), so the stretched tail of a22oi_1's edge costs nand3_4 about 6 % whatever the receiver model
(the same figures at tt_025C_1v80: +2.7 % and +0.9 %). unceff's whole path under (c) lay within 3.4 % of the ngspice
path run at ss_n40C_1v28 on both edges and slews (`unceff check path-case`, same run); at tt_025C_1v80 the path is
not timed by unceff while nand3_4's A stands on the list. `unceff check stage-case` (commit 774799c, on a copy of the same build) played the
a22oi_1 stage back with the models as capacitors and switched capacitors into the real nand3_4 and buf_8: at ss_n40C_1v28, falling, 50 ps,
the real receiver gave 1261.9 ps and 1467.3 ps, (a) -1.38 % and -17.6 %, (b) +12.1 % and -3.1 %, (c) -2.31 % and
-2.57 %, (c') -5.12 % and -7.14 %, which reproduces the figures that the issue brought. `unceff check receiver-integ`
put all four receiver capacitances of a22oi_1 A1 at the middle point within 0.003 % of ngspice's own `integ`.

The size-ratio study's E4 now predicts d1 and stage 2's input slew under (c) too. Its CI part (buf_8 A to X behind
inv_1 to inv_8 at 500 ps, 28 points an edge), run by `unceff study --sample config/ci_sample.toml --jobs 2` at commit
8ad4d31 of its branch on a copy of the same build, gave these median |error| / worst against the chain:

| corner | buf_8 input | d1 (a) | d1 (b) | d1 (c) | slew (a) | slew (b) | slew (c) |
|---|---|---|---|---|---|---|---|
| ss_n40C_1v28 | rise | 1.21 / +2.41 % | 1.61 / +6.72 % | 0.87 / -1.27 % | 4.61 / +5.32 % | 6.23 / +7.95 % | 6.25 / +8.18 % |
| ss_n40C_1v28 | fall | 1.15 / -1.29 % | 1.20 / -1.35 % | 0.73 / -0.82 % | 3.30 / +4.21 % | 3.21 / +4.11 % | 3.21 / +4.11 % |
| tt_025C_1v80 | rise | 3.31 / +3.69 % | 2.93 / +4.63 % | 0.18 / -0.33 % | 1.08 / -5.35 % | 1.26 / -4.46 % | 1.31 / -4.47 % |
| tt_025C_1v80 | fall | 5.97 / +6.74 % | 4.73 / +5.57 % | 0.53 / -1.26 % | 1.83 / -2.69 % | 2.51 / -2.81 % | 2.57 / -2.86 % |

(c) holds d1 within 1.3 % everywhere, while its slew stays with (b)'s, for the reason above. inv_1 falling into
buf_8 at ss_n40C_1v28 settles at C1 = 4.96 fF and C2 = 7.59 fF. The full study has not been run again, so
doc/study_tables.md still lacks (c) (signoff/pending, `own:study:tables_piecewise`).

## Transient cost

Seconds a point of each job's point loop in the full run, from the completion records. Each job is one
single-threaded worker, eight of them on eight cores.

| cell | points at ss | seconds a point at ss | points at tt | seconds a point at tt |
|---|---|---|---|---|
| inv_1 | 286 | 0.065 | 338 | 0.072 |
| nand2_1 | 528 | 0.119 | 624 | 0.111 |
| a22oi_1 | 2,304 | 0.202 | 2,640 | 0.199 |
| nand3_4 | 858 | 0.440 | 864 | 0.424 |
| buf_8 | 240 | 0.394 | 200 | 0.460 |
| mux2i_2 | 1,296 | 0.362 | 1,716 | 0.334 |
| fa_1 | 2,304 | 0.549 | 2,268 | 0.516 |
| ebufn_2 | 1,014 | 0.270 | 1,014 | 0.268 |

fa_1 costs 0.55 s a point at 1.28 V, near the design review's probe (0.64 s) and eight times inv_1. Each job also
loads the models once, 8 to 10 s. doc/benchmark.md measures what that saves: on a22oi_1's 49 points, a point costs
0.169 CPU seconds in unceff against 7.30 in a separate ngspice process per deck.

## The committed index

Refinement holds every tabled figure of a grid cell's centre to half its gate: delay and transition to 2.5 % or
1 ps, Cin to 2.5 %, and Cp to half the larger of 5 % and its floor. The index of every cell at both corners was
refined again on 2026-12-20 with the pre-driver edge, with the binary of commit 970800d, resuming from the committed
index (`unceff refine --edge driver --jobs 6`, 2,193 s). Pass 1 simulated every index point and centre of every
cell at both corners. It added one slew point to buf_8 at ss_n40C_1v28 (426.8 ps), and pass 2 settled it.

| cell | slews by loads at ss | centres missing at ss, pass 1 | slews by loads at tt | centres missing at tt, pass 1 |
|---|---|---|---|---|
| inv_1 | 13 by 11 | 0 | 13 by 13 | 0 |
| nand2_1 | 12 by 11 | 0 | 13 by 12 | 0 |
| a22oi_1 | 12 by 8 | 0 | 11 by 10 | 0 |
| nand3_4 | 13 by 11 | 0 | 12 by 12 | 0 |
| buf_8 | 10 by 12 | 2 | 10 by 10 | 0 |
| mux2i_2 | 12 by 9 | 0 | 13 by 11 | 0 |
| fa_1 | 8 by 10 (COUT) and 7 (SUM) | 0 | 9 by 7 and 7 | 0 |
| ebufn_2 | 13 by 13 | 61 | 13 by 13 | 1 |

Every cell settled with no centre beyond half its bound, except ebufn_2, whose axes are full at both corners. At
ss_n40C_1v28, 61 centres of TE_B to Z with A=1 stay beyond it, by 1.02 to 3.90 times: 49 of the enable (TE_B
falling), whose Cp falls steeply at light loads, and 12 of the disable (TE_B rising) at slews of 773 ps and up, where
its delay passes through zero because the pull-up turns off before TE_B reaches its delay threshold. At
tt_025C_1v80 one centre of the disable, at 863 ps and 63.8 fF, stays at 1.08 times its bound. They stand on
signoff/pending as `own:refine:ebufn_2_ss` and `own:refine:ebufn_2_tt`.
