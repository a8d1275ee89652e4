"""False operating points of the bw, dc, loop and p1db benches, kept as test cases.

Runs a copy of each bench's deck through signoff sim at tt on the schematic of
build/netlist, with one more nodeset that puts the CMFB sense midpoint of cell 2
and the far ends of its two sense resistors 30 V outside the supply. At the
benches' reltol ngspice leaves that state. With reltol = 1 and vntol = 1 kV it
accepts it, as it accepts the false states of the kit's res_xhigh_po at the
benches' own settings now and then (doc/vga.rst, section False operating
points). The probe writes the first false operating point of each bench and its
figure lines into tests/cases/bench_false_points.

    .venv/bin/python benches/probes/bench_false_points.py
"""

import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from alegainsizer import ngspice, post  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "probe" / "bench_false_points"
CASES = ROOT / "tests" / "cases" / "bench_false_points"
NAME = "bench_false_points"
OPTIONS = "rshunt=1e12 itl1=500 gminsteps=0 reltol=1 vntol=1e3"
NODESET = (".nodeset v(xdut.xxcell2.cms)=-30 v(xdut.xxcell2.xrl1.x0.t2)=-30 v(xdut.xxcell2.xrl2.x0.t2)=-30"
           " v(xdut.xxcell2.xrl1.x0.t1)=30 v(xdut.xxcell2.xrl2.x0.t1)=30")

# the raw file kept for each bench, and the figure lines of its log
KEPT = {
    "bw": ("op.raw", ("gain_1meg_db", "f3db_mhz", "retried")),
    "dc": ("sweep.raw", ("idd_ma", "idd_rail_low_ma", "idd_rail_high_ma")),
    "loop": ("op_bottom.raw", ()),
    "p1db": ("op_low.raw", ()),
}


def deck(bench):
    lines = (ROOT / "benches" / f"{bench}.sp").read_text().splitlines()
    start = lines.index(".control")
    return "\n".join(lines[:start] + ["* the probe's false state", NODESET, ""] + lines[start:]) + "\n"


def config(benches):
    relative = FOLDER.relative_to(ROOT)
    lines = ['include = "signoff/vga.limits.toml"', f'name = "{NAME}"', "",
             "[spice]", f'options = "{OPTIONS}"', ""]
    for cell in ("gain_cell", "vga_offset_loop", "vga_control"):
        lines += ["[[cell]]", f'name = "{cell}"', 'layout = ""', f'schematic = "build/netlist/{cell}.spice"', ""]
    lines += ["[[cell]]", 'name = "vga"', 'layout = ""', 'schematic = "build/netlist/vga.spice"', 'parasitics = "rc"', ""]
    for bench in benches:
        lines += ["[[bench]]", f'name = "{bench}"', f'deck = "{relative}/{bench}.sp"', ""]
    return "\n".join(lines)


def listing(path, note, point=0):
    vectors = ngspice.read_raw(path)
    lines = [f"# {note}"] + [f"{name} {values[point]:.10g}" for name, values in vectors.items()]
    return "\n".join(lines) + "\n"


def main():
    benches = sys.argv[1:] or list(KEPT)
    shutil.rmtree(FOLDER, ignore_errors=True)
    FOLDER.mkdir(parents=True)
    for bench in benches:
        (FOLDER / f"{bench}.sp").write_text(deck(bench))
    (FOLDER / f"{NAME}.toml").write_text(config(benches))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True, capture_output=True,
                            text=True).stdout.strip()

    CASES.mkdir(parents=True, exist_ok=True)
    for bench in benches:
        # the copies have no post script, so signoff sim exits 1 for the rows it leaves unmeasured
        subprocess.run(["signoff", "sim", str((FOLDER / f"{NAME}.toml").relative_to(ROOT)), bench, "--schematic",
                        "--corner", "tt", "--samples", "0", "-j", "1"], cwd=ROOT)
        run = ROOT / "build" / "signoff" / f"{NAME}.sim.{bench}" / "spec" / bench / "tt"
        raw, names = KEPT[bench]
        vectors = ngspice.read_raw(run / raw)
        points = len(vectors["v(vdd)"])
        false = []
        for point in range(points):
            try:
                post.within_supply(run / raw, ValueError) if points == 1 else check_point(vectors, point)
            except ValueError:
                false.append(point)
        if not false:
            print(f"{bench}: {raw} holds no false point", file=sys.stderr)
            return 1
        note = (f"{raw} point {false[0]} of {points}, written by benches/probes/bench_false_points.py from the {bench} "
                f"bench at tt with the probe's nodeset and reltol = 1, on the schematic of commit {commit}")
        (CASES / f"{bench}_op.txt").write_text(listing(run / raw, note, false[0]))
        if names:
            text = (run / "run.log").read_text()
            figures = [line for line in text.splitlines() if line.split(" = ")[0] in names]
            (CASES / f"{bench}_run.txt").write_text(f"* figure lines of the same run ({note.split(', ', 1)[1]})\n"
                                                    + "\n".join(figures) + "\n")
        print(f"{bench}: {len(false)} of {points} points of {raw} false")
    print(f"written {CASES}")
    return 0


def check_point(vectors, point):
    top = float(vectors["v(vdd)"][point])
    for name, values in vectors.items():
        if name.startswith("v(") and not -post.SUPPLY_MARGIN_V <= values[point] <= top + post.SUPPLY_MARGIN_V:
            raise ValueError(name)


if __name__ == "__main__":
    sys.exit(main())
