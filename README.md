# unceff

unceff characterises sky130_fd_sc_hd cells at the kit's lowest-supply Liberty corner (today ss_n40C_1v28, 1.28 V, -40 C) and at tt_025C_1v80, and measures how the effective input capacitance (Cin) and the output parasitic capacitance (Cp) of each arc move with input slew and load. Cells are re-extracted from their layouts with Magic, simulated in process through libngspice with every timed input driven by a normalized pre-driver edge (the falling output of the kit's inv_1, config/edge.toml), and written as Liberty that OpenSTA and Yosys read and that names that edge in `normalized_driver_waveform`. Cin and Cp come from the charge method of section II of the FinFET inverter-chain study of effective input and parasitic capacitance, and each arc's Cin and Cp tables are written beside the library and as Liberty receiver capacitance. The cells are inv_1, nand2_1, a22oi_1, nand3_4, buf_8, mux2i_2, fa_1, ebufn_2, and inv_2, inv_4 and inv_8 for the driver-to-load size-ratio study; ebufn_2 is characterised and checked but left out of the written libraries while the sign-off's arcs check cannot judge a three-state output indexed by its whole net (signoff/pending). The design is in doc/design.rst and the results in doc/results.md.

## Commands

On a fresh machine, from the repository root:

```
make lib     # main job: refine the index, characterise every cell at both corners, write the libraries, run the size-ratio study, sign off, own checks
make test    # tests: build, the include order of src/, the unit tests (ctest) and the tools' tests (python3 -m unittest)
make release # release: refused unless the libraries that make lib wrote are whole and signed off
```

The binary (build/cmake/unceff) runs from the repository root, or from anywhere with `--root` naming it. Its subcommands end with a summary of every point, arc and cell left out and why, and exit with status 3 when any is left out of a cell that the configuration's `[leave_out]` does not name. A repeated run reuses every job whose completion record matches, and the library names the edge that its tables were simulated with, or the run refuses.

`unceff study` runs the size-ratio study of config/study.toml on a finished build: two-stage chains after section III of the FinFET study (E1 to E3) and the kit's inv_1, inv_2, inv_4 and inv_8 driving every arc of every cell (E4), with Cin1, Cp1, Cin2, Cp2, d1 and d2 per point, and d1 and d2 predicted from the library's own tables against the chains. `bash tools/study_plots.sh` draws its plots with gnuplot, and `python3 tools/study_tables.py --commit HASH` writes its tables to doc/study_tables.md.

`unceff edge` measures the input edge again and rewrites config/edge.toml, and `unceff path --case tests/cases/paths/five_stage.toml` times the five-stage path case in OpenSTA against ngspice on a finished build.

`make release` is run by hand after `make lib` and prints `release refused:` with the reason unless signoff/pending holds no row, every own check passed on the libraries now on disk, no cell was left out and `signoff run --release signoff/unceff.toml` ends in `SIGNOFF PASS` on the same files.

`bash .ci/run` is what CI runs: it installs what is missing, runs `make test`, characterises the inputs of config/ci_sample.toml on the committed index (every other input for its pin capacitance only), writes the libraries afresh, runs the study's CI part (`[study]` of config/ci_sample.toml) with its plots and its bad-settings test, runs `signoff run` whole and the own checks, prints signoff/pending, and shows that `make release` refuses while that list holds a row.

## What it needs

| what | from | why |
|---|---|---|
| g++ 12, CMake, make, patch, pkg-config | Debian | build, and the planted fault |
| ccache | Debian | the planted fault's build in a copy of the project reuses the objects of `make binary` |
| gnuplot-nox | Debian | the plots of the size-ratio study |
| nlohmann-json3-dev, libcli11-dev, libtomlplusplus-dev, libgtest-dev, libeigen3-dev | Debian | JSON stage files, the command line, TOML configuration and indices, unit tests, linear algebra for the net stages |
| libngspice 45 (`/usr/local/lib/libngspice.so`) and `ngspice` | this machine's build | simulation in process, and batch decks of the second-simulation checks |
| Magic 8.3, OpenSTA (`sta`), Yosys | this machine | extraction, read checks, mapping check |
| sky130A in `$PDK_ROOT` | this machine | layouts, the kit's Liberty headers, libs.tech/combined models |
| `signoff` | this machine | the project's sign-off |

.ci/run installs the Debian packages it lacks.

## Sign-off

`signoff run signoff/unceff.toml` is the project's sign-off. It simulates the written libraries again on our extracted netlists and judges logic, Liberty, arcs and the kit reference. Its last line is the verdict, and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means everything that failed stands on signoff/pending. signoff/unceff.limits.toml is the specification's locked part and is kept equal to the shared lock.

## Layout

| path | holds |
|---|---|
| src/ | the program in layered folders, lowest first: common, spice, extract, cell, measure, liberty, characterise, path (the path case), check (our own checks), with src/main.cpp on top |
| spice/ | deck templates, filled by name |
| tcl/ | Magic, OpenSTA and Yosys scripts |
| config/unceff.toml | kit entry, cells, corners, grid and engine counts, the seed and count of the unseen points, and each cell left out of the libraries with its reason |
| config/edge.toml | the input edge of every bench, generated by `unceff edge`, also read by the sign-off |
| config/ci_sample.toml | the CI sample, the inputs that CI characterises in full, and its count of transients, and the study's CI part |
| config/study.toml | the size-ratio study: slews, copies, loads, drivers and its count limits |
| grids/ | the committed index of every cell and corner, written by `unceff refine` |
| signoff/ | configuration, locked limits, open items |
| tests/ | unit tests, own checks, cases we wrote, fixtures, fault patches |
| doc/ | design, results, review |
