"""Probe of the second review's case 1: top stage gain with both PMOS sources 2% wide.

Runs the stage bench at tt on the schematic twice for each place of the trim
sinks: at the outputs (the design) and in the load tail (the plan it replaced).
"""

import re
import sys
import tempfile
from pathlib import Path

from stage_probe import ROOT, run

SOURCE = re.compile(r"(xmp[np]\n\+ \S+ IBP VDD VDD \n\+ sky130_fd_pr__pfet_01v8\n\+ w=')([0-9.]+)(')")


def widen(netlist, scale):
    changed, count = SOURCE.subn(lambda m: f"{m.group(1)}{float(m.group(2)) * scale:g}{m.group(3)}", netlist)
    if count != 2:
        raise SystemExit(f"cmfb_trim: found {count} PMOS sources, expected 2")
    return changed


def trim_in_load_tail(netlist):
    changed = netlist.replace("xmtr1\n+ OUTN trimg", "xmtr1\n+ ltail trimg").replace("xmtr2\n+ OUTP trimg", "xmtr2\n+ ltail trimg")
    if changed == netlist:
        raise SystemExit("cmfb_trim: trim sinks not found")
    return changed


def top_gain(netlist, folder):
    status, out = run(folder, netlist, "tt", 27)
    gains = re.findall(r"^gain_db = (\S+)$", out, re.M)
    if status or len(gains) != 4:
        raise SystemExit(f"cmfb_trim: ngspice failed in {folder}")
    return float(gains[-1])


def main():
    netlist = (ROOT / "build" / "netlist" / "gain_cell.spice").read_text()
    with tempfile.TemporaryDirectory() as scratch:
        print("trim sinks      top gain, nominal   with sources 2% wide   shift")
        for name, variant in (("at the outputs", netlist), ("in the load tail", trim_in_load_tail(netlist))):
            runs = []
            for tag, text in (("nominal", variant), ("wide", widen(variant, 1.02))):
                folder = Path(scratch) / f"{name.replace(' ', '_')}_{tag}"
                runs.append(top_gain(text, folder))
            print(f"{name:16s} {runs[0]:8.2f} dB {runs[1]:18.2f} dB {runs[1] - runs[0]:10.2f} dB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
