# Ophelin

Ophelin is the Python tool that designs lognotch, a current-mode, log-domain, Class A notch filter that removes 50 Hz or 60 Hz mains pickup from an ECG channel. The filter is built on the sky130 PDK from nfet_g5v0d10v5, pfet_g5v0d10v5 and cap_mim_m3_1 at 3.3 V, as two lossy integrators in a Kerwin-Huelsman-Newcomb arrangement with translinear scalers. Its specification is signoff/lognotch.limits.toml, a copy of the locked file.

A design starts from designs/notch50.toml, which holds the filter's log-domain core as a state-space system, the network of scalers and sums around it, and the target. `ophelin check` reports the realization conditions of the ELIN synthesis on it, and `ophelin design` synthesizes the KHN notch from f0 and Q and maps every term to a bias current and a capacitor (doc/synthesis.rst).

The cells built so far are lossy_integrator, the weak-inversion PMOS translinear lossy integrator (doc/lossy_integrator.rst), the translinear scalers tl_scaler_k (gain 1.5) and tl_scaler_a (gain 0.5) (doc/tl_scaler.rst), and the trim cells ftrim (notch frequency, 6 bits) and ktrim (damping, 7 bits) (doc/trims.rst). Their schematics come from Hdl21 generators (generators/), their layouts from a Python script that writes Magic Tcl (ophelin/layout.py, doc/layout.rst), and their sign-off benches are benches/integrator_ac.sp, benches/scaler_ac.sp, benches/ftrim.sp and benches/ktrim.sp.

The block lognotch joins two integrators, four scalers and both trim cells with its own bias banks and signal mirrors (doc/lognotch.rst). Its schematic comes from generators/lognotch.py and designs/lognotch.toml, its benches are benches/ac.sp (notch frequency, depth and passband gain) and benches/op.sp (supply current), and its layout comes later, so signoff judges its rows on the schematic. The benches take I_REF0 and the committed default trim codes from build/design/lognotch_params.spice, which `ophelin design` writes, and include benches/lognotch_sources.sp for the input, the IOUT hold and the code pins, after their own supply and reference. `ophelin layout-check GDS` checks a built layout for common centroids, end dummies and guard rings (doc/layout_check.rst).

## Commands

| command | what it does |
|---|---|
| `make` | sets up .venv (Ophelin, NumPy, KLayout and pytest) and .venv-hdl21 (Hdl21 and sky130-hdl21), runs `ophelin design designs/notch50.toml` into build/design/, then builds every netlist into build/netlist/, every layout into build/gds/ (lognotch has no layout yet) and the nodesets of lognotch's benches into build/nodeset/ |
| `make check` | runs the tests, `ophelin paper`, `ophelin characterise` on the integrator at tt and 27 C and `ophelin noise`, `ophelin weights lossy_integrator tl_scaler_k tl_scaler_a --check` and `ophelin size` on the integrator and both scalers (`make weights`, `make size`), `ophelin trims check` on both trim cells (`make trims`), then `signoff run signoff/lognotch.toml` whole, then prints signoff/pending; the steps run one after another, and each prints its time as it ends; it fails when the tests, the paper case, the characterisation, the noise comparison, the weights' check, the sizing, the trims' hand count or sign-off fail, or when the committed designs/lossy_integrator.toml or designs/tl_scaler.toml differs from what `ophelin size` writes |

`.venv/bin/ophelin check DESIGN` prints one line for each realization condition and exits non-zero when one fails. `.venv/bin/ophelin design DESIGN` checks, synthesizes and maps a design, and writes build/design/BLOCK.json and build/design/BLOCK_params.spice.

`.venv/bin/ophelin sim BENCH --cell CELL --corner CORNER --temp T` runs a cell bench on the built schematics of the cells it names (`--cell` may be repeated; lossy_integrator by default) and prints its figures, for work between sign-off runs. `--corner` and `--temp` may be repeated too (tt and 27 C by default), and the bench then runs at every corner and temperature as one batch, with the figures under a heading such as `ss at -40 C` for each run. The batch runner (ophelin/batch.py) keeps `--workers N` ngspice runs going at once (by default one for each core that the process may use, so that `taskset` narrows it), each with one thread, in a folder of its worker under build/runs/, and gives run i of a batch the fixed seed 1 + i (as `set rndseed` and `.option seed`, so that the draws of the mc corner repeat too). A failed run keeps its folder (for example build/runs/sim-*/worker-0/ss_m40/), the other runs still finish, and the command exits 1 naming it. A bad `--param` or `--workers` exits 2. `.venv/bin/ophelin layout-check build/gds/CELL.gds` exits 0 when the layout passes, 1 when a group, row or capacitor node fails, and 2 when it cannot read its inputs.

`.venv/bin/ophelin paper` reproduces the reference paper's ideal bipolar notch from designs/paper_bipolar.toml through the same reader, conditions, synthesis and mapping as notch50. It prints the recomputed f0 beside the paper's 83.6 kHz and the simulated notch, and fails when the notch lies more than 1 % from the recomputed f0 (doc/paper_case.rst).

`.venv/bin/ophelin characterise` measures every transistor of the cells at its own bias, with bulk on source and V_DS as in the cell, from the kit through ngspice: the slope factor n, the specific current and the inversion coefficient, the white and flicker drain noise, and the gate capacitance (doc/devices.rst). The bias and V_DS of each transistor come from the cell's op bench at the same corner and temperature. It runs at tt, ss and ff and at 0 C, 27 C and 70 C unless `--corner`, `--temp` or `--cell` narrow it, keeps its results in build/devices/table.json (a case is run again only when the kit, the method or the case changes), reads the kit's threshold mismatch coefficients and checks the PMOS one against 40 pairs of the loop unit. `make devices` runs the whole table and writes doc/device_tables.rst.

`.venv/bin/ophelin noise` forms the output noise of the lossy integrator by hand, from each transistor's densities in the device table and its own transfer to the output, and prints the sum beside a .noise run of benches/integrator_noise.sp. It exits 1 when the two differ by more than 20 %.

`.venv/bin/ophelin weights [CELL ...]` finds the change of each figure of the cell's bench per volt of threshold of every transistor, by a central difference of ±1 mV with a source in series with each gate in a copy of the netlist, multiplies it by the kit's threshold sigma of that transistor, and prints the predicted sigma of each figure, the PMOS and NMOS shares and the largest shares. Its cells are lossy_integrator, tl_scaler_k and tl_scaler_a (all three without a name). One unit of each set of parallel transistors is stepped, and every op starts from a nodeset of the cell's nominal op. For the integrator it also sums the weights into the residual and f0 terms of the notch, and with all three cells it prints the sigma of the k of the deepest notch and of the f0 after the damping trim for two integrators and four scalers. `--check` holds each predicted sigma to 40 fixed-seed samples at the kit's mismatch corner within 25 % and exits 1 when one misses. A device whose stepped runs fail stops it with the device's name.

`.venv/bin/ophelin size CELL` sizes the cell from its sizing source, designs/CELL.sizing.toml or designs/tl_scaler.sizing.toml for both scalers: the signal devices share a phase budget, the bias banks take the least area that holds the sigma targets, units wider than the layout allows are split, and every transistor of the result must sit below an inversion coefficient of 0.1 at tt, ss and ff at 0 C, 27 C and 70 C. It writes the design file (designs/CELL.toml, or designs/tl_scaler.toml, where each scaler keeps the other's sizes from the file it replaces), which is committed and names its generator in its first line, and build/design/CELL.sizing.json (Lossy integrator and Translinear scaler, section "Sizing").

`.venv/bin/ophelin trims figures CELL` is the post command of the trim benches: it reads the bench's ngspice log ($SIGNOFF_DIR/run.log, or `--log`) and prints the range, step, monotonicity, top-code and leakage figures of the cell about lognotch's default code of that cell (doc/trims.rst). It exits 2 when the log is missing, garbled or lacks a code. `.venv/bin/ophelin trims check CELL` runs the cell's bench on the schematic at tt and 27 C and compares the ratio at code 0 and at the centre code and the mean step with the hand count of the cell's units from designs/trims.toml; it exits 1 when one is more than 3 % off.

`.venv/bin/ophelin codes` chooses lognotch's default trim codes from the ac bench on the schematic at tt, 27 C and 3.3 V: the FTRIM code whose 50 Hz and 60 Hz notches lie farthest inside the windows of rows f0_50 and f0_60 of signoff/lognotch.limits.toml, then the KTRIM code of the deepest notch at it. A best code at either end of a trim's range, or one whose neighbours were not run, is refused, and so is a run without its figures. `--write` puts the codes into the [trims] section of designs/notch50.toml, which is committed; CI never runs it (doc/lognotch.rst, "Default codes").

`.venv/bin/ophelin nodeset` runs lognotch's op bench on the schematic at ss and 0 C at 3.3 V and at 3.0 V (starting from the nodeset it replaces, where there is one) and writes build/nodeset/lognotch.spice, a .nodeset of every node as a straight line in the parameter vdd, which the block's benches include so that each op starts near its solution. It fails when an op was reached only by ngspice's transient fallback or a failed source stepping. It also runs the bench at the complement of the default codes and writes build/nodeset/lognotch_trim.spice, the same nodes without the code pins and with every trim switch node at its closed value, for benches that change the codes in a session (doc/lognotch.rst, "Changes in a session"). `--session DECK` runs a deck that marks its ops on the schematic (`--corner`, `--temp` and `--vdd`, ss, 0 C and 3.3 V by default) and prints the Newton iterations and the time of each op, and exits 1 when the log shows gmin or source stepping or the transient op, or an op takes more than `--limit` iterations.

## CI

`.ci/run` installs what it uses and calls `make check`. Its steps run one after another, because each batch of ngspice runs keeps one run going for every core that the process may use, and each step prints its time as it ends (`make weights: 83 s`). `signoff run` prints the time of each of its checks, and signoff/pending follows. CI must end within 60 minutes on a machine of two cores.

The times below are those of `.ci/run` on clean clones with an empty HOME, under `taskset -c 0,1` and on all eight cores of this machine, read from the make steps and from the checks' lines of `signoff run`. The run at 5a05ad0 shared the machine with other work on its other six cores, and its batches kept seven ngspice runs going on the two cores, since the runner then counted every core of the machine. The runs at 0e43d00 had the machine to themselves. The checks of `signoff run` overlap, so their times do not add up to its own.

| stage | 5a05ad0, two cores | 0e43d00, two cores | 0e43d00, eight cores |
|---|---|---|---|
| apt-get, venvs and `make` | 123 s | 115 s | 119 s |
| `make test` | 184 s | 193 s | 156 s |
| `make paper` | 1 s | 2 s | 1 s |
| `make noise` | 72 s | 22 s | 13 s |
| `make weights` | 689 s | 83 s | 24 s |
| `make size` | 694 s | 137 s | 52 s |
| `make trims` | 99 s | 30 s | 22 s |
| drc, lvs and pex | 572 s, 471 s, 471 s | 158 s, 157 s, 157 s | 125 s, 14 s, 13 s |
| spec | 2940 s | 842 s | 227 s |
| faults | 1432 s | 319 s | 172 s |
| `signoff run` | 4373 s | 1162 s | 400 s |
| whole | 6234 s (104 min) | 1743 s (29 min) | 787 s (13 min) |

The time went down for five reasons. The writers give every kit parameter as a plain number (section "Hdl21 and the kit"), which cut the load of a block session from 32.6 s to 2.6 s. Ophelin's own decks read the kit's corner section as its parameters and includes, as sign-off does, where `.lib sky130.lib.spice CORNER` took ngspice about 5 s a session (doc/design_review.rst, row P48). The ac bench finds each notch with vector functions instead of a loop over 991 points. The integrator's and the scalers' ac benches read their dc figures from the op that the ac sweep keeps (`option keepopinfo`), so each run solves one op instead of two. `ophelin noise` runs one transfer for each pair of drain and source nets, 34 for the integrator's 176 transistors. Apart from these, ophelin's batches now keep one run going for each core that the process may use, where before they kept one less than the machine's count, which is one on a machine of two cores. Of the spec's 27 core-minutes at 0e43d00 on two cores, the 37 runs of lognotch's ac bench took 9.7, the 287 of the scaler bench 8.7, the 303 of the integrator bench 4.5 and the 7 of the damping trim's bench 2.8 (from the times of the run folders).

## Parallel make

`make -jN` builds the same netlists, layouts, design and nodeset as `make`. Every cell's layout runs Magic in its own folder build/layout/CELL/, every batch of ngspice runs takes its own folder under build/runs/, the copies of a netlist that `ophelin weights` and `ophelin noise` write are named after their source and replaced whole, and the device table is rewritten under a lock. Magic stamps the GDS library and every structure in it with the time of writing, and none of its settings changes that (`gds datestamp` of Magic 8.3.629 sets only the creation date), so two builds of a layout differ in those dates alone.

tests/test_parallel_build.py runs `make -j4` in a copy of the tree without build/, whose venvs are links to the tree's. It first checks that the venvs are up to date, so that make installs nothing through the links, and that the copy's .venv imports every module of ophelin from the copy. It brings the tree's own build up to date with a serial `make` (which does nothing once `make check` has built it) and compares the netlists, GDS (without the dates of writing), design and layout side files of the copy with it. The nodeset is compared with one made again in the copy from none, because `ophelin nodeset` starts from the nodeset it replaces, and a nodeset made over an earlier one was seen to differ from a clean build's in the sixth figure.

Under `taskset -c 0,1` at d16eb74, from an empty build/ with the venvs in place, `make` took 52 s and `make -j4` 39 s. The nodeset, which waits for the design and the block's netlist, is a third of either. `taskset -c 0,1 .venv/bin/python -m pytest -q tests/test_parallel_build.py` took 62 s.

## Tools

The project needs ngspice, Magic, Netgen and KLayout on the PATH, the sky130A kit under $PDK_ROOT, Python 3.11 or 3.12 (3.13 builds with the plain writer only), and `signoff`, the sign-off command of the machine. The venv takes the klayout Python module from PyPI, which the layout check and the tests use to read the built GDS. Only a last line of SIGNOFF PASS from `signoff run` means signed off. SIGNOFF OPEN means that everything that failed is on signoff/pending, which lists every unmet figure and every row, cell and fault of the specification not yet built.

Both venvs are made with one interpreter, which tools/python-for-venvs chooses: python3.12 or python3.11 where one runs, else `python3` when it is 3.11 or 3.12. Hdl21 needs one of these, because hdl21 7.0.0 and sky130-hdl21 7.0.0 (generators/requirements.txt) declare Python below 3.13. `make python` prints the choice, and `make PYTHON=...` overrides it.

On Debian's own Python (3.13), or any `python3` of 3.13 or a later 3.x where no interpreter for Hdl21 is found, `make` builds .venv alone with the plain writer and prints one line that says so and names the versions found. Its netlists are those of the plain writer on 3.11. `make WRITER=hdl21`, `make check` and `make test` need 3.11 or 3.12 and stop with the need before anything is built, because the tests compare both writers. Without a `python3` of 3.11 or later (ophelin reads TOML with tomllib), `make` stops with one line that names the need and the versions found.

`.ci/run` installs python3.12-venv or python3.11-venv where no interpreter for Hdl21 is found and the distribution serves one, and the venv package of the interpreter that `make` takes where that interpreter cannot make a venv. Debian 13's package lists of 2026-12-23 hold neither of the first two, so there `.ci/run` installs python3.13-venv and `make check` stops on the need for Hdl21, which has to come from elsewhere (pyenv, for one).

## Netlist writers

Every generator builds its cell once, through the builder of generators/parts.py, and one of two writers puts it out: Hdl21 with sky130-hdl21 (generators/hdl21_writer.py, in .venv-hdl21) or plain SPICE (generators/spice_writer.py, which imports no Hdl21 and runs in .venv). `make` uses Hdl21 where it finds an interpreter for it (Tools). `make WRITER=plain` (or `OPHELIN_WRITER=plain` for `ophelin netlist` and `ophelin paper`) selects the plain writer and does not build .venv-hdl21, and a change of writer rebuilds every netlist. The tests compare the two writers, so `make check` builds .venv-hdl21 with either. tests/test_writers.py holds the two outputs of every cell, of lognotch and of the paper case equal subcircuit by subcircuit and instance by instance, in nets, model and parameters.

## Hdl21 and the kit

sky130-hdl21 writes an mf parameter on every cap_mim_m3_1, which the kit's combined model does not take. The generator therefore declares the MIM capacitor as its own external module with w and l only. The kit's model also ignores mult on the MIM, so every multiplied device is written as repeated instances. The kit's transistor models are binned by length and width, and `ophelin netlist` refuses a device drawn on a bin edge, where the schematic and the extracted netlist can take different models (doc/lossy_integrator.rst).

Both writers give every parameter of a kit device as a plain number, the junction areas, perimeters and squares (ad, as, pd, ps, nrd and nrs) included, which sky130-hdl21 would write as formulas of w and nf. The kit asks ngspice for the hsa compatibility mode, in which every quoted value is an expression evaluated for each instance while the kit's subcircuits are expanded. The Hdl21 writer therefore uses a netlister of its own that quotes only what is not a number. With quoted values, loading lognotch's ac bench at tt took 32.6 s, and with plain numbers 2.6 s (`ngspice -b` on one core, in a copy of the run folder of `signoff sim signoff/lognotch.toml ac --schematic --corner tt`, with its .spiceinit and an empty control section). `ophelin netlist` refuses a kit device with a parameter that is not a plain number.

## Repository

| folder | contents |
|---|---|
| ophelin/ | the tool: system, conditions, khn, mapping, netlist, devices, characterise, noise, weights, sizing, trims, codes, spice, batch, paper, integrator, layout and its row plans, layout_check, cli |
| generators/ | cell generators, their builder and the Hdl21 and plain SPICE writers |
| designs/ | design files (notch50.toml with the committed default trim codes, and the cells' and lognotch's own), the sizing sources of the integrator and the scalers, and their design files that `ophelin size` writes |
| benches/ | ngspice decks for sign-off and characterisation, the sources that lognotch's benches include, and a Magic script for the MIM extraction check |
| signoff/ | lognotch.toml, the locked lognotch.limits.toml, pending |
| doc/ | cell reference pages and the design review table |
| tests/ | pytest files, tests/cases/ for own inputs, tests/faults/ for the patches of the specification's faults |
| tools/ | python-for-venvs, the Makefile's choice of interpreter |
