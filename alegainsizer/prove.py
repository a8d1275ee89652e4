"""The VGA benches at every corner through signoff sim, gathered in one table."""

import csv
import io
import math
import subprocess
import sys
import time
import tomllib
from pathlib import Path

from . import gain, post

BENCHES = ("gain", "bw", "dc", "psrr")

# figure, its bench and the row that judges it; db_per_volt has no row, so it is read from the post script's log
FIGURES = (
    ("range_db", "gain", "range"),
    ("error_db", "gain", "gain_error"),
    ("f3db_mhz", "bw", "bandwidth"),
    ("idd_ma", "dc", "supply_current"),
    ("psrr_db", "psrr", "psrr"),
    ("db_per_volt", "gain", None),
)
COLUMNS = ("row", "where", "value")


class ProveError(ValueError):
    pass


def read_values(text):
    """{row: {where: value}} of the values.csv that signoff sim leaves."""
    reader = csv.DictReader(io.StringIO(text))
    if not set(COLUMNS) <= set(reader.fieldnames or ()):
        raise ProveError(f"columns are {reader.fieldnames}, not {', '.join(COLUMNS)} and more")
    found = {}
    for line in reader:
        row, where = line["row"], line["where"]
        try:
            value = float(line["value"])
        except (TypeError, ValueError):
            raise ProveError(f"row {row} at {where}: unreadable value {line['value']!r}") from None
        if not math.isfinite(value):
            raise ProveError(f"row {row} at {where}: {value} is not a number")
        places = found.setdefault(row, {})
        if where in places:
            raise ProveError(f"row {row} at {where} is given twice")
        places[where] = value
    return found


def read_log(text, names):
    """{name: value} of the figures a run printed."""
    found = {}
    for name, value in post.figure_lines(text, names, ProveError):
        if name in found:
            raise ProveError(f"{name} is printed twice")
        found[name] = value
    return found


def assemble(values, logged, corners):
    """{figure: {corner: value}} and the list of figures missing at a corner.

    values holds read_values of each bench, logged the figures of each (bench, corner) run log.
    """
    table, missing = {}, []
    for figure, bench, row in FIGURES:
        table[figure] = {}
        for corner in corners:
            if row:
                value = values.get(bench, {}).get(row, {}).get(corner)
            else:
                value = logged.get((bench, corner), {}).get(figure)
            if value is None:
                missing.append(f"{figure} ({bench}) at {corner}")
            else:
                table[figure][corner] = value
    return table, missing


def render(table, corners):
    width = max([12] + [len(corner) + 2 for corner in corners])
    lines = [f"{'figure':<14}" + "".join(f"{corner:>{width}}" for corner in corners)]
    for figure, _, _ in FIGURES:
        cells = [f"{table[figure][corner]:.4g}" if corner in table[figure] else "missing" for corner in corners]
        lines.append(f"{figure:<14}" + "".join(f"{cell:>{width}}" for cell in cells))
    return "\n".join(lines) + "\n"


def corner_names(limits):
    try:
        data = tomllib.loads(Path(limits).read_text())
    except tomllib.TOMLDecodeError as error:
        raise ProveError(f"{limits}: not TOML ({error})") from None
    names = [entry["name"] for entry in data.get("corner", [])]
    if not names:
        raise ProveError(f"{limits}: no [[corner]] entries")
    return names


def simulate(block, bench):
    """Run one bench at every corner; the exit status and the run's folder."""
    print(f"signoff sim signoff/{block}.toml {bench} --schematic", flush=True)
    result = subprocess.run(["signoff", "sim", f"signoff/{block}.toml", bench, "--schematic"])
    return result.returncode, Path("build/signoff") / f"{block}.sim.{bench}" / "spec"


def gather(block, bench, corners):
    """values.csv and the logged figures of one bench, with what went wrong."""
    start = time.time()
    status, folder = simulate(block, bench)
    # signoff sim also exits 1 for a missed or unmeasured row; a failed run shows as a missing figure
    failures = []
    if status:
        print(f"prove: signoff sim {bench} exited {status}; only missing figures fail here", file=sys.stderr)

    # a table older than this run is left from an earlier one
    table = folder / "values.csv"
    values = {}
    if not table.is_file() or table.stat().st_mtime < start - 1:
        failures.append(f"{bench} left no values.csv in {folder}")
    else:
        values = read_values(table.read_text())

    logged = {}
    wanted = tuple(figure for figure, owner, row in FIGURES if owner == bench and row is None)
    if wanted:
        for corner in corners:
            log = folder / bench / corner / "post.log"
            if log.is_file() and log.stat().st_mtime >= start - 1:
                logged[(bench, corner)] = read_log(log.read_text(), wanted)
    return values, logged, failures


def prove(block):
    if block != "vga":
        raise ProveError(f"no benches listed for {block}; vga is the one")
    if not Path(f"signoff/{block}.toml").is_file():
        raise ProveError(f"signoff/{block}.toml not found; run from the project root")
    corners = corner_names(f"signoff/{block}.limits.toml")

    values, logged, failures = {}, {}, []
    for bench in BENCHES:
        found, printed, problems = gather(block, bench, corners)
        values[bench] = found
        logged.update(printed)
        failures += problems

    table, missing = assemble(values, logged, corners)
    print()
    print(render(table, corners), end="")
    try:
        curves = against_prediction(Path(f"build/signoff/{block}.sim.gain/spec/gain"), corners)
    except (OSError, gain.GainError) as error:
        failures.append(f"predicted against simulated gain: {error}")
    else:
        print()
        print("gain at 1 MHz, predicted from the tables less simulated on the schematic (dB)")
        print(f"{'VCTRL':>6} " + "".join(f"{corner:>10}" for corner in corners))
        for index in range(0, gain.POINTS, 5):
            print(f"{curves[corners[0]][index][0]:6.3f} " + "".join(
                f"{curves[corner][index][1] - curves[corner][index][2]:10.2f}" for corner in corners))
        for path in plot(curves, Path("build/prove")):
            print(f"written {path}")
    for line in failures + [f"{item} missing" for item in missing]:
        print(f"prove: {line}", file=sys.stderr)
    return 1 if failures or missing else 0


def against_prediction(folder, corners, prediction=gain.PREDICTION):
    """(VCTRL, predicted, simulated) of every point of the gain bench, by corner."""
    predicted = gain.read_prediction(Path(prediction).read_text())
    found = {}
    for corner in corners:
        simulated = gain.parse((folder / corner / "run.log").read_text())
        temps = [points for (name, _), points in predicted.items() if name == corner]
        if len(temps) != 1:
            raise gain.GainError(f"{prediction} has {len(temps)} temperatures of corner {corner}, not one")
        points = []
        for vctrl, value in simulated:
            match = [model for control, model in temps[0] if abs(control - vctrl) < gain.SAME_VCTRL]
            if len(match) != 1:
                raise gain.GainError(f"no single prediction at VCTRL = {vctrl:g} V at {corner}")
            points.append((vctrl, match[0], value))
        found[corner] = points
    return found


def plot(curves, folder):
    """One PNG per corner with the predicted and the simulated gain."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder.mkdir(parents=True, exist_ok=True)
    written = []
    for corner, points in curves.items():
        control, predicted, simulated = zip(*points)
        figure, axes = plt.subplots(figsize=(6, 4))
        axes.plot(control, predicted, label="device tables")
        axes.plot(control, simulated, "o", label="ngspice, schematic")
        axes.set_xlabel("VCTRL (V)")
        axes.set_ylabel("gain at 1 MHz (dB)")
        axes.set_title(f"VGA at {corner}")
        axes.grid(True)
        axes.legend()
        path = folder / f"vga_{corner}.png"
        figure.savefig(path, dpi=100)
        plt.close(figure)
        written.append(path)
    return written
