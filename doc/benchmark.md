# CPU per characterised point

We compare what one characterised point costs in unceff, where one worker process loads the deck once and changes each point with `alter`, with one `ngspice -b` process per deck. The points are those of a22oi_1 at ss_n40C_1v28, A1 rising and Y falling with A2=1 B1=0 B2=0. The index is 7 slews geometric from 10 ps to 5 ns by 7 loads geometric from 0.5 fF to 27.71 fF, the last load of the committed index grids/sky130_fd_sc_hd/ss_n40C_1v28/sky130_fd_sc_hd__a22oi_1.toml at the time of the run.

## Commands

bench/points49.sh does everything but the timing. Its `prepare` step writes a scratch index with these 49 points, a copy of config/unceff.toml that names a22oi_1 alone, extracts the cell, runs unceff once, and writes the 49 decks. Each deck is whole (models, the extracted netlist, the supplies and bodies as unceff wires them, the input ramp, one `tran` and a `.meas` of the delay) and simulates the same window with the same step as unceff's point.

```
UNCEFF=build-lead/unceff bash bench/points49.sh prepare SCRATCH
bash bench/points49.sh unceff SCRATCH     # timed
bash bench/points49.sh ngspice SCRATCH    # timed
bash bench/points49.sh report SCRATCH
```

The unceff step empties the jobs folder and runs

```
unceff characterise --config SCRATCH/config/unceff.toml --cell a22oi_1 --corner ss_n40C_1v28 --jobs 1 \
  --grids SCRATCH/grids --build SCRATCH/build
```

which simulates every series of the cell, 24 series of 49 points, in four worker jobs. The ngspice step runs `for deck in point*.sp; do ngspice -b "$deck" >"${deck%.sp}.log" 2>&1; done` in the decks folder. `bash bench/points49.sh time SCRATCH` repeats both three times and prints the median CPU seconds with Python's resource accounting, for anyone who wants to rerun it.

## Figures

The figures are whole-process times, the user plus system seconds of the process and its children, as the median of 3 runs after one run that was not counted. Both commands ran on 2026-12-19 on a machine with 8 cores, pinned to one processor (cpu 7) while other work used the rest.

| | unceff, one worker | one `ngspice -b` per deck |
|---|---|---|
| points | 1,176 (from the jobs' done.json, none failed) | 49 |
| CPU seconds, median (min to max) | 198.6 (196.9 to 220.0) | 357.9 (350.7 to 389.4) |
| CPU seconds a point | 0.169 | 7.30 |

In a separate ngspice process a point costs 43 times the CPU it costs in unceff.

## What is inside

The unceff figure holds the header read, the function stage with its own model load, four worker jobs with one model load each, and the merge. The four point loops took 158.4 s by their completion records, 0.135 s a point. An ngspice process spends about 7 s reading the models, and its log gives 0.13 s of analysis a deck on average, so the model load is nearly all of the cost of a separate process. The 49 delays from the ngspice decks agree with unceff's to within 0.001 %.

The decks set `ngbehavior=hsa` in a .spiceinit file in the decks folder. A `set` in a .control block takes effect only after ngspice has read the deck, and ngspice then reports that no compatibility mode is selected.
