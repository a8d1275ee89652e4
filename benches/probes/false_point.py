"""The false operating point of the gain bench at tt and 85 C, kept as a test case.

Rebuilds the design of commit b5488bf, runs benches/gain.sp without the
controller's nodesets through signoff sim at tt and 85 C, and writes the run's
log and the operating points of points 5 and 6 (as name, value text) into
tests/cases/false_point.

    .venv/bin/python benches/probes/false_point.py
"""

import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from alegainsizer import ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
COMMIT = "b5488bf"
FOLDER = ROOT / "build" / "probe" / "false_point"
CASES = ROOT / "tests" / "cases" / "false_point"
POINTS = (5, 6)
CONTROLLER_NODESET = "+ v(xdut.xxcontrol.xxcontroller.s1)"


def main():
    shutil.rmtree(FOLDER, ignore_errors=True)
    FOLDER.mkdir(parents=True)
    record = subprocess.run(["git", "show", f"{COMMIT}:design/vga.sizing.json"], cwd=ROOT, check=True,
                            capture_output=True, text=True).stdout
    (FOLDER / "vga.sizing.json").write_text(record)
    for cell in ("gain_cell", "vga"):
        subprocess.run([str(ROOT / ".venv-hdl" / "bin" / "python"), f"{cell}.py", str(FOLDER / "vga.sizing.json"),
                        str(FOLDER / f"{cell}.spice")], cwd=ROOT / "generators", check=True)
    deck = [line for line in (ROOT / "benches" / "gain.sp").read_text().splitlines()
            if not line.startswith(CONTROLLER_NODESET)]
    (FOLDER / "gain.sp").write_text("\n".join(deck) + "\n")
    relative = FOLDER.relative_to(ROOT)
    (FOLDER / "false_point.toml").write_text("\n".join([
        'include = "signoff/vga.limits.toml"', 'name = "false_point"', "",
        "[spice]", 'options = "rshunt=1e12 itl1=500 gminsteps=0"', "",
        "[[cell]]", 'name = "gain_cell"', 'layout = ""', f'schematic = "{relative}/gain_cell.spice"',
        'parasitics = "rc"', "",
        "[[cell]]", 'name = "vga"', 'layout = ""', f'schematic = "{relative}/vga.spice"', 'parasitics = "rc"', "",
        "[[bench]]", 'name = "gain"', f'deck = "{relative}/gain.sp"', ""]))
    subprocess.run(["signoff", "sim", f"{relative}/false_point.toml", "gain", "--schematic", "--corner", "tt",
                    "--at", "temp=85", "--samples", "0"], cwd=ROOT)

    # the bench has no post script here, so signoff sim exits 1 for the rows it leaves unmeasured

    run = ROOT / "build" / "signoff" / "false_point.sim.gain" / "spec" / "gain" / "tt_temp_85.0"
    CASES.mkdir(parents=True, exist_ok=True)
    note = f"written by benches/probes/false_point.py from the gain bench at tt and 85 C on the design of commit {COMMIT}"
    (CASES / "run.txt").write_text(f"* {note}\n" + (run / "run.log").read_text())
    for point in POINTS:
        vectors = ngspice.read_raw(run / f"op_{point}.raw")
        lines = [f"# operating point {point}, {note}"] + [f"{name} {values[0]:.10g}" for name, values in vectors.items()]
        (CASES / f"op_{point}.txt").write_text("\n".join(lines) + "\n")
    print(f"written {CASES}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
