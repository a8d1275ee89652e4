"""Single-threaded ngspice runs, each in its own folder, and the kit they load."""

import os
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

# the settings of the kit's own spinit, with one thread per run
SPICEINIT = "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"

ERROR = re.compile(r"^\s*(error|fatal)\b.*$", re.I | re.M)


class SpiceError(RuntimeError):
    pass


class KitError(ValueError):
    pass


def kit_root(kit="sky130A"):
    """The kit's folder under $PDK_ROOT; fails for a kit that is not installed."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT is not set")
    folder = Path(root) / kit
    library = folder / "libs.tech" / "combined" / "sky130.lib.spice"
    if not library.is_file():
        raise KitError(f"no kit {kit} with a combined sky130.lib.spice under PDK_ROOT={root}")
    return folder


def model_library(kit="sky130A"):
    return kit_root(kit) / "libs.tech" / "combined" / "sky130.lib.spice"


def corner_models(process, res="nom", cap="nom", kit="sky130A"):
    """The include lines of one process, resistor and capacitor corner, as the kit's combined library lists them."""
    folder = kit_root(kit) / "libs.tech" / "combined"
    rescap = "res_typical__cap_typical" if (res, cap) == ("nom", "nom") else f"res_{res}__cap_{cap}"
    paths = [f"continuous/parameters_fet_{process}.spice", f"continuous/parameters_res_{res}.spice",
             f"continuous/parameters_cap_{cap}.spice"]
    paths += [f"continuous/models_{kind}.spice" for kind in ("global", "fet", "bjt", "diodes", "resistors",
                                                             "capacitors")]
    paths += [f"corners/{process}.spice", f"corners/{process}/specialized_cells.spice", f"rescap/{rescap}.spice",
              f"rescap/{rescap}__lin.spice"]
    lines = [".param mc_mm_switch=0 mc_pr_switch=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1"]
    for path in paths:
        if not (folder / path).is_file():
            raise KitError(f"{kit} has no {path}: no models for {process} with {res} resistors and {cap} capacitors")
        lines.append(f".include {folder / path}")
    return lines


def cores():
    """Cores this process may run on, so that taskset limits the parallel runs too."""
    return len(os.sched_getaffinity(0))


def run(folder, deck, name="deck.sp"):
    """Run a deck in batch mode in its own folder and return what ngspice printed."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / name).write_text(deck)
    environment = {**os.environ, "OMP_NUM_THREADS": "1", "HOME": str(folder)}
    result = subprocess.run(["ngspice", "-b", name], cwd=folder, capture_output=True, text=True,
                            env=environment)
    output = result.stdout + result.stderr
    (folder / "run.log").write_text(output)
    if result.returncode:
        raise SpiceError(f"{folder / name}: ngspice exited with {result.returncode}")
    found = ERROR.search(output)
    if found:
        raise SpiceError(f"{folder / name}: {found.group(0).strip()}")
    return output


def run_all(jobs, workers=None):
    """Run (folder, deck) pairs in parallel, at most one per core; results in job order."""
    workers = workers or cores()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def read_raw(path):
    """Vectors of a binary ngspice raw file with real data, by name."""
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise SpiceError(f"{path}: no raw file") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SpiceError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()
    fields, names, reading = {}, [], False
    for line in header:
        if reading:
            parts = line.split()
            if len(parts) >= 3:
                names.append(parts[1])
            continue
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            reading = True
    if "complex" in fields.get("flags", ""):
        raise SpiceError(f"{path}: complex data, not a dc sweep")
    try:
        count, points = int(fields["no. variables"]), int(fields["no. points"])
    except (KeyError, ValueError):
        raise SpiceError(f"{path}: no variable or point count") from None
    if len(names) != count:
        raise SpiceError(f"{path}: {len(names)} variable names for {count} variables")
    body = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size != count * points:
        raise SpiceError(f"{path}: {body.size} values for {count} x {points}")
    table = body.reshape(points, count)
    return {name: table[:, column].copy() for column, name in enumerate(names)}
