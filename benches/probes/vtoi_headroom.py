"""Probe of the second review's case 3: how high an NMOS with its gate at VDD can lift R_B.

The V-to-I stage needs 1.2 V across R_B for I_B = VREF/R_B. With the gate at the
supply itself, the source still stays below that at every corner.
"""

import os
import re
import subprocess
import sys
import tempfile
from pathlib import Path

DECK = """* nfet with its gate and drain at vdd, R_B of 24 kOhm to ground
.lib {lib} {process}
.temp {temp}
vdd vdd 0 1.8
xm vdd vdd s 0 sky130_fd_pr__nfet_01v8 w=20 l=0.5
xr s 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=17
.control
op
echo "source_v = $&v(s)"
.endc
.end
"""
CORNERS = (("ss", -40), ("tt", 27), ("ff", 125))


def main():
    lib = Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/combined/sky130.lib.spice"
    print("corner  source of the NMOS with its gate at 1.8 V")
    with tempfile.TemporaryDirectory() as scratch:
        for process, temp in CORNERS:
            folder = Path(scratch) / f"{process}_{temp}"
            folder.mkdir()
            (folder / "probe.sp").write_text(DECK.format(lib=lib, process=process, temp=temp))
            run = subprocess.run(["ngspice", "-b", "probe.sp"], cwd=folder, capture_output=True, text=True)
            found = re.search(r"^source_v = (\S+)$", run.stdout, re.M)
            if run.returncode or not found:
                raise SystemExit(f"vtoi_headroom: ngspice failed at {process} {temp} C")
            print(f"{process} {temp:4d} C  {float(found.group(1)):.3f} V")
    return 0


if __name__ == "__main__":
    sys.exit(main())
