# kakrxsizer

kakrxsizer sizes the receive side of a capacitive ultrasound transducer front end on IHP SG13G2 and proves each sizing on a real block. Every device is `sg13_hv_nmos`, `sg13_hv_pmos`, `rppd` or `cap_cmim` at 3.3 V. The sizes of a block live in `design/NAME.toml`. `make schematic` writes them into the xschem schematics and into the inputs of the Magic layout generators, and never re-sizes, so a changed size moves the schematic and the layout together.

The receive TIA is built cell by cell. `tia_fb` is the feedback bank, with four branches of 1, 2, 4 and 8 rppd units of 6.25 kOhm, each with its feedback capacitor and a transmission gate to `out`, selected one-hot by `s0` to `s3`. It is drawn in xschem and laid out in Magic. `tia_amp` is the amplifier, an NMOS-input folded cascode with a source follower, drawn in xschem and laid out in Magic with its input pair common-centroid inside its own p+ guard ring. `tia_bias` holds the constant-gm reference with its start-up device, the ready detector, the delays of the vref window, the vref stack with its held filter and the power-down switches, drawn in xschem and laid out in Magic with its matched devices and resistor arrays interleaved. `tia_dec` decodes `g0`, `g1` into the selects, drawn in xschem and laid out in Magic, and the top cell `tia` contains the four. The top cell is drawn in xschem and laid out by `layout/tia.tcl`, which reads the four built subcells and wires their ports, each of which leaves its cell at an edge. The sizing tool computes the sizes of all of them (`doc/sizing.rst`). `doc/cells.rst` describes the cells, and `doc/design_review.rst` keeps the design review of the plan.

## Commands

Both commands do all the set-up on a fresh machine. They create a Python environment in `build/venv` and install the package with its dependencies from PyPI.

| command | what it does |
|---|---|
| `make signoff` | the main job: writes the sizes of `design/tia.toml` into the views, builds the netlists and the layouts of `tia_fb`, `tia_amp`, `tia_bias`, `tia_dec` and `tia` from source, extracts `tia` and merges the parallel fingers of its MOS (`make extracted`), sizes the TIA afresh into `build/design/tia.toml`, runs `signoff run signoff/tia.toml` on them, and then runs again the wake runs that ngspice stopped (`kakrxsizer rerun`) |
| `make test` | `make tables` and `make netlist`, pytest, then the main job, then prints `signoff/pending` |

`make tables` sweeps `sg13_hv_nmos` and `sg13_hv_pmos` in ngspice at the three corners of the limits file and stores the gm/ID tables in `build/tables` and their charts in `build/plots` (`doc/tables.rst`). It runs `nproc` sweeps at once unless `JOBS=N` is given, prints its time, and sweeps again only when the models, ngspice, the grid, or the MOS section or temperature of a corner have changed. The tests that read the tables fail where they have not been built.

`make size` sizes `tia_amp`, the feedback capacitors, `tia_bias` and the decoder from the tables and the limits, writes `build/design/tia.toml` with the figure each size was sized for, and prints its time. `make size-commit` copies that file to `design/tia.toml`, which `make schematic` and the layout generators read without re-sizing. Sign-off holds the committed file equal to the one sized afresh, so a change of the sizing or the models must be followed by `make size-commit`. `build/venv/bin/python -m kakrxsizer predict` compares the predicted gm, fu, supply current and node voltages of `tia_amp` with ngspice at each corner, after `make netlist`.

`.ci/run` checks that the tools are on PATH and runs `make test`. It passes with an empty HOME, and prints the time of the whole sign-off run and of `make test`.

## Sign-off

Sign-off is the `signoff` command of the machine, which the project needs and does not contain. It judges what the project has built against `signoff/tia.limits.toml`, a copy of the locked specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, with its reason. Today the cells, benches and faults that are not built yet stand there, so the verdict is OPEN.

The benches `ac` (transimpedance, bandwidth and gain steps), `noise`, `op`, `wake` and `startup` run on the extracted `tia`. signoff simulates it from `build/extracted/tia.merged.spice`, signoff's own extraction with the parallel fingers of every MOS but those of `tia_amp` merged into one device each (`layout/fingers.py`), which it holds to the schematic and to Magic's capacitance; with one device a finger a wake run took four times as long (`doc/sizing.rst`). `loop` runs on `tia_amp`, `tia_fb` and `tia_bias`, wired as in `tia` with the loop broken between the amplifier and the feedback bank, and signoff gives it the extracted netlists of all three, that of `tia_bias` with its fingers merged too. signoff solves every run with KLU (`[spice]` of `signoff/tia.toml`), five to ten times faster on the extracted cells, but `noise`, which takes the default solver back because ngspice has no noise analysis under KLU. The tests simulate the schematic with the default solver. The command bench `guard` runs our own guard-ring check, `layout/guard_ring.py` in KLayout Python, on the built GDS of `tia_amp`, and `matching_amp`, `matching_fb` and `matching_bias` run our own check of the matched groups, `layout/matching.py`, on the built GDS of each cell (`doc/cells.rst`). `op`, `ac`, `loop` and `noise` hold one copy that steps through the four gain codes, and `wake` four copies side by side, one per code. Every bench but `startup` starts from a DC operating point guided by `build/benches/xtia.nodeset` (the stepped copy), `build/benches/xloop.nodeset` (the copy of the loop bench) or `build/benches/tia.nodeset` (the four copies), which `make netlist` writes from the figures of `design/tia.toml` (`build/venv/bin/python -m kakrxsizer nodeset`), and `startup` from the operating point at zero supply. The `wake` and `startup` figures come from `benches/settle.py`, which reads the waveforms that the decks write, and the phase margins of `loop` from `benches/margin.py`, which unwraps the phase of the loop gain before it reads the margin. `doc/tia_results.rst` lists the figures of a sign-off run. ngspice stops with "timestep too small" at the delay edges of `tia_bias` on some wake runs, because it retries a failed Newton solve of the kit's OSDI models from the diverged iterate (`doc/cells.rst`); on the extracted `tia` it stops on some corners or samples too. signoff leaves a row with such a run unmeasured, and its pending row starts with `tool:`. `make signoff` then runs `build/venv/bin/python -m kakrxsizer rerun wake`, our own check that stands in for those runs: it runs each stopped run's deck again with a shorter step limit, checks that it is the same sample, and holds its figures to the rows over mismatch samples for a sample's run and to the rows at the corners for a corner's, and it fails the build where it cannot and where a row that `signoff/pending` does not hold misses.

## What the project needs

| tool | used for |
|---|---|
| Python 3.11 or newer | the package (numpy, scipy, pandas, spicelib, jinja2, matplotlib, pytest, all installed from PyPI) |
| xschem | netlists, with the kit's xschemrc |
| ngspice | the gm/ID sweeps and the tests' simulations, with the kit's `.spiceinit` |
| Magic | the layout generators, with the kit's device generators |
| KLayout | the GDS fix-up step, the guard-ring and matching checks, and the pictures and the area split (`layout/area.py`) in `doc/`, through the Python that `$PYTHON_EXE` names, which must have the `klayout` module |
| signoff | sign-off |
| the IHP SG13G2 kit in `$PDK_ROOT/ihp-sg13g2` | models, symbols, device generators and rule decks |

## Files

| path | contents |
|---|---|
| `kakrxsizer/` | the Python package: cell topologies, design file reader, ngspice runner, gm/ID tables and lookup, loop and noise solver, sizing, wake-up and mismatch estimates, prediction check, schematic and layout parameter writers, and the rerun of stopped sign-off runs |
| `design/tia.toml` | sizes of the receive TIA, written by `make size-commit` |
| `xschem/` | schematics and symbols |
| `layout/` | Magic layout generators with their shared drawing and row procedures (`draw.tcl`, `rows.tcl`), their Makefile fragment and the KLayout scripts |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `benches/` | ngspice testbenches of `tia` and the settling measure that reads their waveforms |
| `tests/` | pytest cases, with the inputs they read in `tests/cases/` and the planted faults in `tests/faults/` |
| `study/` | short simulation studies behind the design review, not run by CI |
| `doc/` | cell descriptions, the gm/ID tables and the design review |

Everything that is built goes to `build/` and is never committed.
