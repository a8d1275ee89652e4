"""A false state of the start-up bench's circuit, kept as a test case.

Runs the circuit of benches/startup.sp at ss and -40 C with the header that signoff
sim writes and a nodeset of cell 1's sense midpoint at -1 kV, and solves the
operating point at the start of the ramps (VDD at 0 V). ngspice accepts a solution
with the midpoint and the sense resistors' inner nodes a billion volts below VSS.
The nodes outside 0 V to 1.8 V go into tests/cases/startup_false_state/nodes.txt
as name, value text. tests/test_startup.py puts them after the deadline of a run,
with VDD at 1.8 V, and expects the post script to refuse it. The bench's own tran
from such a state stops with a time step too small, which signoff counts as a
failed run.

    .venv/bin/python benches/probes/startup_false_state.py
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from alegainsizer import ngspice, predict  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "probe" / "startup_false_state"
CASE = ROOT / "tests" / "cases" / "startup_false_state" / "nodes.txt"
NETLISTS = [ROOT / "build" / "netlist" / "gain_cell.spice", ROOT / "build" / "netlist" / "vga.spice"]
CORNER = "ss_cold"
NODESET = ".nodeset v(xdut.xxcell1.cms)=-1e3"


def main():
    corner = next(entry for entry in predict.corners() if entry.name == CORNER)
    text = (ROOT / "benches" / "startup.sp").read_text().splitlines()
    circuit = text[1:text.index(".control")]
    deck = [text[0]] + predict.signoff_header(corner) + [f".include {path}" for path in NETLISTS] + circuit
    deck += [NODESET, ".control", "set filetype=binary", "alter vctrl dc = $&vlo", "op", "write op.raw", ".endc",
             ".end"]
    ngspice.run(FOLDER, "\n".join(deck) + "\n")
    vectors = ngspice.read_raw(FOLDER / "op.raw")
    voltages = {name: float(values[0]) for name, values in vectors.items() if name.startswith("v(")}
    # the bench's inputs and VREF sit at 1.2 V while VDD is still 0 V, so the nodes are held to the rail
    outside = [name for name, value in voltages.items() if not -0.05 <= value <= corner.vdd + 0.05]
    if not outside:
        sys.exit("the operating point lies within the supply: no false state to keep")
    lowest = min(outside, key=voltages.get)
    print(f"{len(outside)} of {len(voltages)} nodes outside the supply, {lowest} at {voltages[lowest]:.4g} V")
    CASE.parent.mkdir(parents=True, exist_ok=True)
    lines = ["# written by benches/probes/startup_false_state.py: the operating point of the start-up bench's circuit "
             f"at {CORNER} with VDD at 0 V and {NODESET[1:]}, the nodes outside 0 V to {corner.vdd:g} V",
             "# fast 1e-6 (the case and its start in seconds, after whose deadline the test places this state)"]
    lines += [f"{name} {voltages[name]:.10g}" for name in outside]
    CASE.write_text("\n".join(lines) + "\n")


if __name__ == "__main__":
    main()
