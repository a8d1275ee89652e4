"""The stage bench on a modified netlist at one corner, for the probes beside this file."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def deck(process, temp, after_point=""):
    """benches/stage.sp with the kit, the cell and the corner; after_point goes after each x echo."""
    lines = (ROOT / "benches" / "stage.sp").read_text().splitlines()
    lines[1:1] = [f".lib {os.environ['PDK_ROOT']}/sky130A/libs.tech/combined/sky130.lib.spice {process}",
                  ".include cell.spice", ".param vdd = 1.8", f".temp {temp}"]
    if after_point:
        lines = [line + "\n" + after_point if line.strip() == 'echo "x = $xv"' else line for line in lines]
    return "\n".join(lines) + "\n"


def run(folder, netlist, process, temp, after_point=""):
    """ngspice's output of the stage bench, single-threaded in its own folder."""
    folder.mkdir()
    (folder / "cell.spice").write_text(netlist)
    (folder / "bench.sp").write_text(deck(process, temp, after_point))
    result = subprocess.run(["ngspice", "-b", "bench.sp"], cwd=folder, capture_output=True, text=True,
                            env={**os.environ, "OMP_NUM_THREADS": "1"})
    return result.returncode, result.stdout
