# alegainsizer

alegainsizer sizes a three-stage linear-in-dB variable gain amplifier on SKY130 at 1.8 V and proves every sizing in ngspice. It fits its own device tables from ngspice sweeps of the kit's models, predicts the cells from them, reads a committed sizing record (design/vga.sizing.json), generates the netlists with Hdl21 and sky130-hdl21 and the layout with Magic, and hands both to the sign-off command.

The design follows "10 MHz/77 dB dynamic range CMOS linear-in-dB variable gain amplifiers", section II, re-derived for SKY130. The whole VGA (three gain cells, the offset loop and vga_control, which holds the bias and the controller) is laid out as the top cell vga and is clean in DRC and LVS (doc/vga.rst).

## Set-up and use

Two commands do all set-up on a fresh machine, from the project's root.

| command | what it does |
|---|---|
| `make all` | sizes and proves the VGA: makes both venvs, builds the device tables, runs `alegainsizer size vga` into build/sizing and reports where it differs from the committed record, builds the netlists, the layouts of the gain cell, the offset loop, vga_control and the top cell and checks the integrator's guard ring, writes the compact RC view of the top cell, checks the committed predictions against the tables and every device for saturation, and runs `signoff run signoff/vga.toml`, which simulates every row on that view and takes hours (below) |
| `make test` | makes both venvs and the netlist, and runs pytest |

`.ci/run` runs the same steps, fails when a tool is missing, and prints signoff/pending at the end. It runs the sign-off in two parts that fit its hour: `signoff run signoff/vga.toml -D top_layout= --only lock,spec` holds every row to the schematic, and `signoff run signoff/vga.toml --only drc,lvs,pex,faults` checks every layout, extracts it, compares the compact RC view of the top cell (build/extract/vga.spice, from `make extract`) with the schematic and plants the faults. The whole run is the sign-off. ngspice reads the compact view in about 20 s, and an operating point on it takes 2 to 20 s more, so the whole run on it lasts hours; its rows stay in signoff/pending with the reason. The two faults whose rows run on the extracted top cell (K = 1 and the opened sense resistor) are marked release = true and run only with `--release`.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification table over corners and mismatch. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that what fails stands in signoff/pending. |
| ngspice | benches |
| Magic, netgen, KLayout | layout, extraction, DRC and LVS (run by `signoff`) |
| tcllib | the json package, read by the layout scripts |
| `$PYTHON_EXE` | a Python with the klayout module, for the guard-ring check and the flattening of the top cell before extraction (/opt/eda/bin/python3 where it is unset in .ci/run) |
| Python 3.11 or 3.12 | .venv (numpy, scipy, pandas, jinja2, matplotlib, pytest) and .venv-hdl (hdl21, sky130-hdl21); hdl21 7.0.0 does not install on 3.13 or newer |

The kit is sky130A under `$PDK_ROOT`. Versions are pinned in pyproject.toml and requirements-hdl.txt. scipy is pinned at 1.17.1, the newest release that PyPI serves for Python 3.11. `make venvs` takes PYTHON when it is set, and otherwise the first of python3, python3.12 and python3.11 that runs 3.11 or 3.12 (tools/pick-python). Where none does, it stops before pip and says which versions it needs.

## Flow

| step | command | writes |
|---|---|---|
| device tables | `make tables` | build/tables/DEVICE_CORNER_TEMP.npz for nfet_01v8, pfet_01v8 and res_xhigh_po at -40, 27 and 125 C, and pnp_05v5_CORNER.npz; a corner at another temperature from -40 to 125 C gets its tables swept into the same folder when first asked for |
| sizing | `make size` (`.venv/bin/alegainsizer size vga`) | build/sizing/vga.sizing.json and vga.prediction.csv; prints where they differ from design/, which a designer copies over by hand |
| theory | `make theory` (`.venv/bin/alegainsizer theory`) | nothing; prints eq. (1) to (3), the three-cell range at K and at K = 1, and the loop corner |
| prediction | `make predict` | nothing; checks design/gain_cell.prediction.csv and design/vga.prediction.csv against the tables and the cell's output pole against an .ac run (`make predict PREDICT_FLAGS=` writes them afresh) |
| netlists | `make netlist` | build/netlist/gain_cell.spice, build/netlist/vga.spice, build/netlist/vga_offset_loop.spice, build/netlist/vga_control.spice |
| layout | `make layout` | build/layout/gain_cell.gds, build/layout/vga_offset_loop.gds (with its child cell vga_integrator), build/layout/vga_control.gds, build/layout/vga.gds (the top cell, placed from the parts' GDS) |
| extracted top cell | `make extract` (layout/flatten.py, layout/extract.tcl, `.venv/bin/alegainsizer reduce`) | build/extract/vga.spice, the compact RC view of the top cell that signoff/vga.toml names as its extracted netlist, from Magic's extraction of the flattened layout without and with resistance; the reduction runs ngspice once at tt (doc/vga.rst, section Compact RC view of the top cell) |
| fidelity | `.venv/bin/python benches/probes/fidelity.py run reference` and `run compact`, `spread schematic` and `spread compact`, then `compare` | build/probe/fidelity; the compact view against signoff's own RC netlist, bench by bench (hours for the reference) |
| guard ring | `make guard-ring` | nothing; fails unless, in the loop's GDS and in the top cell's, a closed, contacted ptap ring of vga_integrator's own encloses its devices and reaches the top cell's VSS label through metal (layout/guard_ring.py) |
| sign-off | `make signoff` | build/signoff/vga/report.json |
| stage curve | `.venv/bin/alegainsizer stage LOG` | the stage bench's curve beside eq. (1) |
| plots | `.venv/bin/alegainsizer predict gain_cell --plot build/signoff/vga/spec/stage_curve` | build/predict/gain_cell_CORNER.png, the prediction beside the extracted curve |
| prediction at one corner and temperature | `.venv/bin/alegainsizer predict vga --corner tt --temp 85` | build/predict/vga.prediction.csv; `GAIN_PREDICTION=build/predict/vga.prediction.csv signoff sim signoff/vga.toml gain --schematic --corner tt --at temp=85` then compares the simulated gain with it |
| speed of the prediction | `.venv/bin/alegainsizer predict vga --timing build/netlist` | build/predict/runs; prints the seconds of the prediction on one process and of benches/gain.sp in ngspice, corner by corner |
| device names | `.venv/bin/alegainsizer check-netlist NETLIST` | nothing; fails on a device outside the allowed kit set |
| proof | `.venv/bin/alegainsizer prove vga` | build/signoff/vga.sim.BENCH and build/prove/vga_CORNER.png; prints range, error, bandwidth, supply current, PSRR and slope per corner on the schematic, and the predicted against the simulated gain |
| saturation | `.venv/bin/alegainsizer prove vga --saturation` | build/saturation; fails when a device outside the start-up branch leaves saturation at one of the five corners or the six crossings of signoff/crossings.toml, or when an operating point has a node outside the supply |

While designing, `signoff sim signoff/vga.toml stage --schematic` runs the stage bench on the schematic at every corner.

## Repository

| folder | contents |
|---|---|
| alegainsizer/ | the package: sizing record, ngspice runs, device tables and lookups, theory, cell models, predictions, bench figures, CLI |
| generators/ | Hdl21 generators, run in .venv-hdl |
| layout/ | Magic Tcl |
| benches/ | ngspice decks |
| design/ | the sizing record (written by `alegainsizer size vga`), the predicted curves of the gain cell and of the VGA (written by `alegainsizer predict`), and the measured supply gain that the sizer's PSRR budget reads |
| signoff/ | sign-off configuration, locked limits and the pending list |
| tools/ | the interpreter choice of the venvs |
| doc/ | design review and reports |
| tests/ | pytest; cases/ holds inputs the project writes; the small device tables of the unit tests are swept by ngspice once per session (tests/conftest.py, the grid of `alegainsizer tables --fixture`), since table output is never committed |
