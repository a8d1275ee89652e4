"""How the copy without the start-up kick behaves on slower ramps and held at full VDD, at tt.

Applies tests/faults/no_startup_kick.patch to a copy of generators/, builds the
netlists from design/vga.sizing.json, and runs the circuit of benches/startup.sp
with VCTRL at the bottom of the window at tt with the header that signoff sim
writes: VDD ramps of 1 ms (as in the bench), 10 ms and 100 ms, and the bench's
held case run to 500 us. It prints, for each, the supply at which PBIAS first
falls 0.5 V below VDD (the bias has started), or the state at the end.

    .venv/bin/python benches/probes/no_kick_starts.py
"""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from alegainsizer import ngspice, post, predict  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "probe" / "no_kick_starts"
CASES = {
    "ramp_1ms": ["alter @vdd[pwl] = [ 0 0 1m $&rail ]", "tran 1u 1.02m 0 1u"],
    "ramp_10ms": ["alter @vdd[pwl] = [ 0 0 10m $&rail ]", "tran 10u 10.02m 0 10u"],
    "ramp_100ms": ["alter @vdd[pwl] = [ 0 0 100m $&rail ]", "tran 100u 100.02m 0 100u"],
    "held_500us": ["alter @vdd[pwl] = [ 0 $&rail 1 $&rail ]", "alter @vhold[pwl] = [ 0 1 2u 1 2.001u 0 ]",
                   "tran 1u 500u 0 20n"],
}


def netlists():
    shutil.rmtree(FOLDER, ignore_errors=True)
    shutil.copytree(ROOT / "generators", FOLDER / "copy" / "generators")
    subprocess.run(["patch", "-p1", "-d", str(FOLDER / "copy"), "-i", str(ROOT / "tests" / "faults" /
                                                                      "no_startup_kick.patch")], check=True)
    paths = []
    for name in ("gain_cell", "vga"):
        out = FOLDER / f"{name}.spice"
        subprocess.run([str(ROOT / ".venv-hdl" / "bin" / "python"), str(FOLDER / "copy" / "generators" / f"{name}.py"),
                        str(ROOT / "design" / "vga.sizing.json"), str(out)], check=True,
                       env={**os.environ, "PYTHONPATH": ""})
        paths.append(out)
    return paths


def deck(paths, lines):
    corner = next(entry for entry in predict.corners() if entry.name == "tt")
    text = (ROOT / "benches" / "startup.sp").read_text().splitlines()
    circuit = text[1:text.index(".control")]
    control = [".control", "alter vctrl dc = $&vlo", *lines, "let w_pbias = v(xdut.pbias)", "wrdata pbias w_pbias",
               "let w_vdd = v(vdd)", "wrdata vdd w_vdd", "let w_idd = -i(vdd)", "wrdata idd w_idd", ".endc", ".end"]
    return "\n".join([text[0]] + predict.signoff_header(corner) + [f".include {path}" for path in paths] + circuit
                     + control) + "\n"


def main():
    paths = netlists()
    ngspice.run_all([(FOLDER / name, deck(paths, lines)) for name, lines in CASES.items()], workers=2)
    for name in CASES:
        time, pbias = post.read_columns(FOLDER / name / "pbias", ValueError)
        _, vdd = post.read_columns(FOLDER / name / "vdd", ValueError)
        _, idd = post.read_columns(FOLDER / name / "idd", ValueError)
        started = np.flatnonzero(vdd - pbias > 0.5)
        if started.size:
            index = started[0]
            print(f"{name}: started at {time[index] * 1e3:.4g} ms with VDD at {vdd[index]:.3g} V")
        else:
            print(f"{name}: not started at {time[-1] * 1e3:.4g} ms: PBIAS {pbias[-1]:.3g} V, "
                  f"VDD {vdd[-1]:.3g} V, supply current {idd[-1] * 1e9:.3g} nA")


if __name__ == "__main__":
    main()
