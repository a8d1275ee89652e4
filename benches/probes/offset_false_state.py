"""The false operating point of the offset bench in sample 80 at -40 C, kept as a test case.

Rebuilds the design of commit 0a1260b (its generators and sizing record), runs
its offset bench, with each solution written to a raw file as the present bench
does, through signoff sim at tt and -40 C for samples 1 to 80, and writes the log of sample 80, the operating points of its two
solutions (as name, value text), the cells and the header of the deck that
signoff sim wrote for it (the kit named through $PDK_ROOT) into
tests/cases/offset_false_state.

    .venv/bin/python benches/probes/offset_false_state.py
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from alegainsizer import ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
COMMIT = "0a1260b"
SAMPLE = 80
FOLDER = ROOT / "build" / "probe" / "offset_false_state"
CASES = ROOT / "tests" / "cases" / "offset_false_state"
SOLUTIONS = ("first", "refined")
# the lines after which the present bench writes each solution
WRITES = (('echo "first_outp_v', "write first.raw"), ('echo "outp_v', "write refined.raw"))


def show(path):
    return subprocess.run(["git", "show", f"{COMMIT}:{path}"], cwd=ROOT, check=True, capture_output=True,
                          text=True).stdout


def main():
    shutil.rmtree(FOLDER, ignore_errors=True)
    (FOLDER / "generators").mkdir(parents=True)
    (FOLDER / "vga.sizing.json").write_text(show("design/vga.sizing.json"))
    for cell in ("gain_cell", "vga"):
        (FOLDER / "generators" / f"{cell}.py").write_text(show(f"generators/{cell}.py"))
    for cell in ("gain_cell", "vga"):
        subprocess.run([str(ROOT / ".venv-hdl" / "bin" / "python"), f"{cell}.py", str(FOLDER / "vga.sizing.json"),
                        str(FOLDER / f"{cell}.spice")], cwd=FOLDER / "generators", check=True)
    deck = []
    for line in show("benches/offset.sp").splitlines():
        deck += [write for start, write in WRITES if line.startswith(start)] + [line]
    (FOLDER / "offset.sp").write_text("\n".join(deck) + "\n")
    relative = FOLDER.relative_to(ROOT)
    (FOLDER / "offset_false_state.toml").write_text("\n".join([
        'include = "signoff/vga.limits.toml"', 'name = "offset_false_state"', "",
        "[spice]", 'options = "rshunt=1e12 itl1=500 gminsteps=0"', "",
        "[[cell]]", 'name = "gain_cell"', 'layout = ""', f'schematic = "{relative}/gain_cell.spice"',
        'parasitics = "rc"', "",
        "[[cell]]", 'name = "vga"', 'layout = ""', f'schematic = "{relative}/vga.spice"', 'parasitics = "rc"', "",
        "[[bench]]", 'name = "offset"', f'deck = "{relative}/offset.sp"', ""]))

    # the bench has no post script here, so signoff sim exits 1 for the rows it leaves unmeasured
    subprocess.run(["signoff", "sim", f"{relative}/offset_false_state.toml", "offset", "--schematic", "--corner", "tt",
                    "--at", "temp=-40", "--samples", str(SAMPLE)], cwd=ROOT)

    run = ROOT / "build" / "signoff" / "offset_false_state.sim.offset" / "spec" / "offset" / \
        f"tt_temp_-40.0_sample_{SAMPLE}"
    CASES.mkdir(parents=True, exist_ok=True)
    note = (f"written by benches/probes/offset_false_state.py from the offset bench at tt and -40 C, sample {SAMPLE}, "
            f"on the design of commit {COMMIT}")
    (CASES / "run.txt").write_text(f"* {note}\n" + (run / "run.log").read_text())
    deck = (run / "run.sp").read_text().splitlines()
    header = deck[:deck.index(".include cells.spice")]
    kit = os.environ["PDK_ROOT"]
    (CASES / "header.txt").write_text(f"* {note}\n" + "\n".join(line.replace(kit, "$PDK_ROOT") for line in header[1:])
                                      + "\n")
    (CASES / "cells.spice").write_text(f"* {note}\n" + (run / "cells.spice").read_text())
    for solution in SOLUTIONS:
        vectors = ngspice.read_raw(run / f"{solution}.raw")
        lines = [f"# {solution} solution, {note}"] + [f"{name} {values[0]:.10g}" for name, values in vectors.items()]
        (CASES / f"{solution}.txt").write_text("\n".join(lines) + "\n")
    print(f"written {CASES}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
