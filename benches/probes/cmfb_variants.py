"""CMFB sizings against the fresh review's cases, on the stage bench at five corners.

Each variant resizes the CMFB pair, its PMOS diodes and the trim mirror of the
generated netlist and prints, per corner, the common-mode error at the four x
points, the smallest VDS of the CMFB sense device and the late ringing after the
common-mode kick.
"""

import os
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from stage_probe import ROOT, run

SENSE_VDS = '  let vds_sense = v(xdut.cd1) - v(xdut.ctail)\n  echo "vds_sense = $&vds_sense"'
CORNERS = (("tt", 27), ("ss", 125), ("ss", -40), ("ff", -40), ("ff", 125))

# (pair w, l, fingers), (PMOS diode w, l, fingers), (trim diode w per finger, l, diode fingers)
VARIANTS = {
    "design": None,
    "reviewed plan": ((4, 0.5, 2), (4, 0.5, 1), (5, 1, 6)),
    "trim mirror at L = 1": ((4, 0.3, 1), (4, 0.3, 1), (1.5, 1, 1)),
    "PMOS diodes 4 / 0.15": ((4, 0.3, 1), (4, 0.15, 1), (1.5, 0.5, 1)),
    "PMOS diodes 8 / 0.15": ((4, 0.3, 1), (8, 0.15, 2), (1.5, 0.5, 1)),
}


def resize(netlist, name, w, l, nf):
    pattern = re.compile(rf"(x{name}\n\+ [^\n]*\n\+ sky130_fd_pr__[np]fet_01v8\n\+ )w='[^']*' l='[^']*' nf='[^']*'")
    changed, count = pattern.subn(lambda m: f"{m.group(1)}w='{w:g}' l='{l:g}' nf='{nf}'", netlist)
    if count != 1:
        raise SystemExit(f"cmfb_variants: {name} not found")
    return changed


def variant(netlist, sizes, trim_sink_ratio):
    if sizes is None:
        return netlist
    pair, diode, trim = sizes
    for name in ("mc1", "mc2"):
        netlist = resize(netlist, name, pair[0] * pair[2], pair[1], pair[2])
    for name in ("mpc1", "mpc2", "mpc3"):
        netlist = resize(netlist, name, diode[0] * diode[2], diode[1], diode[2])
    netlist = resize(netlist, "mnd", trim[0] * trim[2], trim[1], trim[2])
    sink = trim[2] * trim_sink_ratio
    for name in ("mtr1", "mtr2"):
        netlist = resize(netlist, name, trim[0] * sink, trim[1], sink)
    return netlist


def corner(folder, netlist, process, temp):
    _, out = run(folder, netlist, process, temp, SENSE_VDS)
    cm = [1e3 * float(v) for v in re.findall(r"^cm_error_v = (\S+)$", out, re.M)]
    vds = [float(v) for v in re.findall(r"^vds_sense = (\S+)$", out, re.M)]
    dip = re.search(r"^cm_dip_v = (\S+)$", out, re.M)
    ring = re.search(r"^cm_ring_v = (\S+)$", out, re.M)
    if len(cm) != 4 or len(vds) != 4 or not dip or not ring:
        return f"{process} {temp:4d} C  no result (ngspice failed or the loop ran away)"
    ringing = float(ring.group(1)) / max(1e-9, -float(dip.group(1)))
    return (f"{process} {temp:4d} C  cm error {min(cm, key=abs):7.1f} to {max(cm, key=abs):7.1f} mV"
            f"  sense VDS {min(vds):.3f} V  ringing {ringing:.4f}")


def main():
    netlist = (ROOT / "build" / "netlist" / "gain_cell.spice").read_text()
    ratio = int(round(2 * float(re.search(r'"trim": ([0-9.]+)', (ROOT / "design" / "vga.sizing.json").read_text()).group(1))))
    with tempfile.TemporaryDirectory() as scratch, ThreadPoolExecutor(max_workers=os.cpu_count()) as pool:
        jobs = {}
        for index, (name, sizes) in enumerate(VARIANTS.items()):
            text = variant(netlist, sizes, ratio)
            for process, temp in CORNERS:
                folder = Path(scratch) / f"{index}_{process}_{temp}"
                jobs[name, process, temp] = pool.submit(corner, folder, text, process, temp)
        for name in VARIANTS:
            print(name)
            for process, temp in CORNERS:
                print("  " + jobs[name, process, temp].result())
    return 0


if __name__ == "__main__":
    sys.exit(main())
