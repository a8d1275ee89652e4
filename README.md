# alegainsizer

alegainsizer sizes a three-stage linear-in-dB variable gain amplifier on SKY130 at 1.8 V and proves every sizing in ngspice. It reads a committed sizing record (design/vga.sizing.json), generates the netlists with Hdl21 and sky130-hdl21 and the layout with Magic, and hands both to the sign-off command.

The design follows "10 MHz/77 dB dynamic range CMOS linear-in-dB variable gain amplifiers", section II, re-derived for SKY130. The first block built is the gain cell.

## Set-up and use

Two commands do all set-up on a fresh machine, from the project's root.

| command | what it does |
|---|---|
| `make all` | makes both venvs, builds the gain cell's netlist and layout, and runs `signoff run signoff/vga.toml` |
| `make test` | makes both venvs and the netlist, and runs pytest |

`.ci/run` runs the same steps, fails when a tool is missing, and prints signoff/pending at the end.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: DRC, LVS, extraction and the specification table over corners and mismatch. Only a last line of `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that what fails stands in signoff/pending. |
| ngspice | benches |
| Magic, netgen, KLayout | layout, extraction, DRC and LVS (run by `signoff`) |
| tcllib | the json package, read by the layout script |
| Python 3.11 | .venv (numpy, scipy, pandas, jinja2, pytest) and .venv-hdl (hdl21, sky130-hdl21) |

The kit is sky130A under `$PDK_ROOT`. Versions are pinned in pyproject.toml and requirements-hdl.txt. scipy is pinned at 1.17.1, the newest release that PyPI serves for Python 3.11.

## Flow

| step | command | writes |
|---|---|---|
| netlist | `make netlist` | build/netlist/gain_cell.spice |
| layout | `make layout` | build/layout/gain_cell.gds |
| sign-off | `make signoff` | build/signoff/vga/report.json |
| stage curve | `.venv/bin/alegainsizer stage LOG` | the stage bench's curve beside eq. (1) |
| device names | `.venv/bin/alegainsizer check-netlist NETLIST` | nothing; fails on a device outside the allowed kit set |

While designing, `signoff sim signoff/vga.toml stage --schematic` runs the stage bench on the schematic at every corner.

## Repository

| folder | contents |
|---|---|
| alegainsizer/ | the package: sizing record, bench figures, theory, CLI |
| generators/ | Hdl21 generators, run in .venv-hdl |
| layout/ | Magic Tcl |
| benches/ | ngspice decks |
| design/ | the sizing record |
| signoff/ | sign-off configuration, locked limits and the pending list |
| doc/ | design review and reports |
| tests/ | pytest; cases/ holds inputs the project writes, faults/ holds planted faults |
