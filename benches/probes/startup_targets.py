"""The start-up targets of the sizing record, from the dc bench's range over the control window.

Runs the circuit of benches/dc.sp (its sources, load and nodesets) on the schematic
at every corner of signoff/vga.limits.toml with the header that signoff sim writes,
sweeps VCTRL over the window in 40 steps, and prints the range of the supply
current, PBIAS, NBIAS and both outputs at each corner. It then prints the record's
startup section: each range widened by MARGINS.

    .venv/bin/python benches/probes/startup_targets.py
"""

import json
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from alegainsizer import ngspice, predict  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
FOLDER = ROOT / "build" / "probe" / "startup_targets"
NETLISTS = [ROOT / "build" / "netlist" / "gain_cell.spice", ROOT / "build" / "netlist" / "vga.spice"]
SIGNALS = {"idd_ma": "-1e3 * i(vdd)", "pbias_v": "v(xdut.pbias)", "nbias_v": "v(xdut.nbias)",
           "outp_v": "v(OUTP)", "outn_v": "v(OUTN)"}
# (scale of the low end, scale of the high end) for the current, and volts either side for the rest
CURRENT_SCALE = (0.95, 1.05)
VOLTAGE_MARGIN = {"pbias_v": 0.02, "nbias_v": 0.02, "out_v": 0.05}

CONTROL = """.control
let step = (vhi - vlo) / 40
dc vctrl $&vlo $&vhi $&step
{lines}
.endc
.end
"""


def deck(corner):
    text = (ROOT / "benches" / "dc.sp").read_text().splitlines()
    circuit = text[1:text.index(".control")]
    lines = []
    for name, expression in SIGNALS.items():
        lines += [f"let {name} = {expression}", f"let low = vecmin({name})", f'echo "{name}_low = $&low"',
                  f"let high = vecmax({name})", f'echo "{name}_high = $&high"']
    return "\n".join([text[0]] + predict.signoff_header(corner) + [f".include {path}" for path in NETLISTS]
                     + circuit) + "\n" + CONTROL.format(lines="\n".join(lines))


def ranges(output):
    found = dict(re.findall(r"^(\w+_(?:low|high)) = (\S+)\s*$", output, re.M))
    return {name: (float(found[f"{name}_low"]), float(found[f"{name}_high"])) for name in SIGNALS}


def widened(found):
    low, high = found["idd_ma"]
    section = {"idd_ma": [round(low * CURRENT_SCALE[0], 3), round(high * CURRENT_SCALE[1], 3)]}
    for name in ("pbias_v", "nbias_v"):
        low, high = found[name]
        section[name] = [round(low - VOLTAGE_MARGIN[name], 3), round(high + VOLTAGE_MARGIN[name], 3)]
    low = min(found["outp_v"][0], found["outn_v"][0])
    high = max(found["outp_v"][1], found["outn_v"][1])
    section["out_v"] = [round(low - VOLTAGE_MARGIN["out_v"], 3), round(high + VOLTAGE_MARGIN["out_v"], 3)]
    return section


def main():
    corners = predict.corners()
    outputs = ngspice.run_all([(FOLDER / corner.name, deck(corner)) for corner in corners], workers=2)
    section = {}
    for corner, output in zip(corners, outputs):
        found = ranges(output)
        print(corner.name, "  ".join(f"{name} {low:.5g} to {high:.5g}" for name, (low, high) in found.items()))
        section[corner.name] = widened(found)
    print(json.dumps(section, indent=2))


if __name__ == "__main__":
    main()
