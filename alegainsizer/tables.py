"""Device tables from ngspice sweeps of the kit's models."""

import argparse
import fcntl
import shutil
import sys
import tempfile
import time
import zipfile
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice

LENGTHS_UM = (0.15, 0.18, 0.25, 0.3, 0.5, 1.0, 2.0)
CORNERS = ("tt", "ss", "ff", "sf", "fs")
TEMPS = (-40, 27, 125)
MOS = ("nfet_01v8", "pfet_01v8")
RESISTOR = "res_xhigh_po"
PNP = ("pnp_05v5_W0p68L0p68", "pnp_05v5_W3p40L3p40")
RESISTOR_CORNERS = {"nom": "tt", "high": "hh", "low": "ll"}
RESISTOR_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}
RESISTOR_LENGTHS_UM = (5.0, 10.0, 20.0, 40.0, 80.0)
PNP_TEMPS = tuple(range(-40, 130, 5))

# one finger of the width that the gain cell's pair and loads use, with the
# diffusion that sky130-hdl21 writes for nf = 1 (0.29 um beyond the gate)
WIDTH_UM = 4.0
DIFFUSION_UM = 0.29

# what the BSIM4 instance gives per point
SAVED = ("id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgd", "cgs", "cdd", "cdg",
         "cgso", "cgdo", "cgbo", "capbd", "capbs")
# what a table holds per point, per um of width
QUANTITIES = ("id", "gm", "gds", "gmb", "vth", "vdsat", "cgg", "cgd", "cgs", "cdd", "cdg", "cdb", "csb")


@dataclass(frozen=True)
class Grid:
    vgs: tuple
    vds: tuple
    vsb: tuple
    lengths: tuple = LENGTHS_UM


def steps(start, stop, step):
    count = int(round((stop - start) / step))
    return tuple(round(start + i * step, 6) for i in range(count + 1))


PNP_VEB = steps(0.3, 1.0, 0.005)
RESISTOR_VCM = steps(0.1, 1.7, 0.1)
FULL = Grid(vgs=steps(0, 1.8, 0.025), vds=steps(0, 1.8, 0.05), vsb=steps(0, 1.0, 0.1))
# the small grid of the unit tests, which sweep it once per session
FIXTURE_GENERATOR = "alegainsizer tables --fixture"
FIXTURE = Grid(vgs=steps(0, 1.8, 0.025), vds=steps(0, 1.6, 0.2), vsb=(0.0, 0.3, 0.6),
               lengths=(0.15, 0.3, 0.5, 1.0, 2.0))


class TableError(ValueError):
    pass


def number(value):
    """A value for a deck, with no negative zero."""
    return f"{value + 0.0:g}"


def table_name(device, corner, temp):
    return f"{device}_{corner}_{temp:g}.npz"


def instance(device, index):
    return f"@m.xm{index}.msky130_fd_pr__{device}"


def mos_deck(library, device, corner, temp, grid):
    sign = 1 if device.startswith("n") else -1
    area = WIDTH_UM * DIFFUSION_UM
    perimeter = 2 * (WIDTH_UM + DIFFUSION_UM)
    lines = [f"* {device} at {corner}, {temp} C, one finger of {WIDTH_UM:g} um",
             f".lib {library} {corner}", f".temp {temp}",
             "vg g 0 0", "vd d 0 0", "vs s 0 0", "vb b 0 0"]
    for index, length in enumerate(grid.lengths):
        lines.append(f"xm{index} d g s b sky130_fd_pr__{device} w={WIDTH_UM:g} l={length:g} "
                     f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")
    saves = ["v(g)", "v(d)"] + [f"{instance(device, index)}[{name}]"
                                for index in range(len(grid.lengths)) for name in SAVED]
    vgs, vds = grid.vgs, grid.vds
    step_g = vgs[1] - vgs[0]
    step_d = (vds[1] - vds[0]) if len(vds) > 1 else 1.0
    lines += [".control", "set filetype=binary", "save " + " ".join(saves)]
    for index, vsb in enumerate(grid.vsb):
        lines += [f"alter vb dc = {number(-sign * vsb)}",
                  f"dc vg {number(sign * vgs[0])} {number(sign * vgs[-1])} {number(sign * step_g)} "
                  f"vd {number(sign * vds[0])} {number(sign * vds[-1])} {number(sign * step_d)}",
                  f"write vsb{index}.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def vector(raw, name, path):
    for key in (name, f"i({name})", f"v({name})"):
        if key in raw:
            return raw[key]
    raise TableError(f"{path}: vector {name} missing")


def mos_table(folder, device, grid):
    """Quantities of every length as arrays (length, vsb, vds, vgs), per um of width."""
    shape = (len(grid.lengths), len(grid.vsb), len(grid.vds), len(grid.vgs))
    arrays = {name: np.empty(shape) for name in QUANTITIES}
    sign = 1 if device.startswith("n") else -1
    for v_index in range(len(grid.vsb)):
        path = Path(folder) / f"vsb{v_index}.raw"
        raw = ngspice.read_raw(path)
        gate = sign * vector(raw, "v(g)", path).reshape(len(grid.vds), len(grid.vgs))
        drain = sign * vector(raw, "v(d)", path).reshape(len(grid.vds), len(grid.vgs))
        if not (np.allclose(gate[0], grid.vgs, atol=1e-6) and np.allclose(drain[:, 0], grid.vds, atol=1e-6)):
            raise TableError(f"{path}: the sweep does not follow the grid")
        for l_index in range(len(grid.lengths)):
            name = instance(device, l_index)

            def get(quantity):
                return vector(raw, f"{name}[{quantity}]", path).reshape(len(grid.vds), len(grid.vgs))

            overlap_d, overlap_s, overlap_b = get("cgdo"), get("cgso"), get("cgbo")
            values = {
                "id": np.abs(get("id")),
                "gm": get("gm"),
                "gds": get("gds"),
                "gmb": get("gmbs"),
                "vth": np.abs(get("vth")),
                "vdsat": np.abs(get("vdsat")),
                # intrinsic parts plus overlap; ngspice's cgd, cgs and cdg are dQ/dV between
                # two terminals, so negative, and its cgg and cdd leave out overlap and junction
                "cgg": get("cgg") + overlap_d + overlap_s + overlap_b,
                "cgd": overlap_d - get("cgd"),
                "cgs": overlap_s - get("cgs"),
                "cdd": get("cdd") + overlap_d + get("capbd"),
                "cdg": overlap_d - get("cdg"),
                "cdb": get("capbd"),
                "csb": get("capbs"),
            }
            for quantity, value in values.items():
                per_width = quantity not in ("vth", "vdsat")
                arrays[quantity][l_index, v_index] = value / WIDTH_UM if per_width else value
    return arrays


def pnp_deck(library, corner):
    lines = [f"* pnp_05v5 emitter current against V_EB at {corner}", f".lib {library} {corner}",
             "ve e 0 0"]
    for index, device in enumerate(PNP):
        lines += [f"va{index} e e{index} 0", f"xq{index} 0 0 e{index} sky130_fd_pr__{device}"]
    lines += [".control", "set filetype=binary"]
    for index, temp in enumerate(PNP_TEMPS):
        lines += [f"option temp = {temp}", f"dc ve {PNP_VEB[0]:g} {PNP_VEB[-1]:g} {PNP_VEB[1] - PNP_VEB[0]:g}",
                  f"write temp{index}.raw"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def pnp_table(folder):
    """Emitter current of both drawn sizes, arrays (device, temp, veb)."""
    current = np.empty((len(PNP), len(PNP_TEMPS), len(PNP_VEB)))
    for t_index in range(len(PNP_TEMPS)):
        path = Path(folder) / f"temp{t_index}.raw"
        raw = ngspice.read_raw(path)
        if not np.allclose(vector(raw, "v(e)", path), PNP_VEB, atol=1e-6):
            raise TableError(f"{path}: the sweep does not follow the grid")
        for index in range(len(PNP)):
            current[index, t_index] = vector(raw, f"va{index}", path)
    return {"ie": current}


def resistor_deck(library, corner, temp):
    lines = [f"* res_xhigh_po with 0.1 V across it, against common mode, at {corner}, {temp} C",
             f".lib {library} {RESISTOR_CORNERS[corner]}", "vcm cm 0 1.2"]
    index = 0
    for width, suffix in RESISTOR_WIDTHS.items():
        for length in RESISTOR_LENGTHS_UM:
            lines += [f"vh{index} h{index} cm 0.05", f"vl{index} cm l{index} 0.05",
                      f"xr{index} h{index} l{index} 0 sky130_fd_pr__res_xhigh_po_{suffix} l={length:g}"]
            index += 1
    lines += [".control", "set filetype=binary", f"option temp = {temp}",
              f"dc vcm {RESISTOR_VCM[0]:g} {RESISTOR_VCM[-1]:g} {RESISTOR_VCM[1] - RESISTOR_VCM[0]:g}",
              "write sweep.raw", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def resistor_table(folder):
    """Resistance in Ohm at one temperature, arrays (width, length, temp, vcm) with one temp."""
    resistance = np.empty((len(RESISTOR_WIDTHS), len(RESISTOR_LENGTHS_UM), 1, len(RESISTOR_VCM)))
    path = Path(folder) / "sweep.raw"
    raw = ngspice.read_raw(path)
    if not np.allclose(vector(raw, "v(cm)", path), RESISTOR_VCM, atol=1e-6):
        raise TableError(f"{path}: the sweep does not follow the grid")
    for index in range(len(RESISTOR_WIDTHS) * len(RESISTOR_LENGTHS_UM)):
        current = vector(raw, f"vh{index}", path)
        if np.any(current == 0):
            raise TableError(f"{path}: no current in resistor {index}")
        resistance[index // len(RESISTOR_LENGTHS_UM), index % len(RESISTOR_LENGTHS_UM), 0] = 0.1 / np.abs(current)
    return {"resistance": resistance}


@dataclass
class Job:
    name: str
    deck: str
    convert: object
    meta: dict


def jobs(library, grid, devices=MOS, corners=CORNERS, temps=TEMPS, pnp=True, resistors=tuple(RESISTOR_CORNERS)):
    """One job per deck: MOS tables per device, corner and temperature, then the pnp and resistors."""
    found = []
    for device in devices:
        for corner in corners:
            for temp in temps:
                found.append(Job(
                    table_name(device, corner, temp), mos_deck(library, device, corner, temp, grid),
                    lambda folder, device=device: mos_table(folder, device, grid),
                    {"device": device, "corner": corner, "temp": float(temp), "width_um": WIDTH_UM,
                     "lengths_um": np.array(grid.lengths), "vgs": np.array(grid.vgs),
                     "vds": np.array(grid.vds), "vsb": np.array(grid.vsb)}))
    for corner in corners if pnp else ():
        found.append(Job(f"pnp_05v5_{corner}.npz", pnp_deck(library, corner), pnp_table,
                         {"device": "pnp_05v5", "corner": corner, "devices": np.array(PNP),
                          "temps": np.array(PNP_TEMPS, dtype=float), "veb": np.array(PNP_VEB)}))
    for corner in resistors:
        for temp in temps:
            found.append(Job(table_name(RESISTOR, corner, temp), resistor_deck(library, corner, temp), resistor_table,
                             {"device": RESISTOR, "corner": corner,
                              "widths_um": np.array(list(RESISTOR_WIDTHS)),
                              "lengths_um": np.array(RESISTOR_LENGTHS_UM),
                              "temps": np.array([temp], dtype=float), "vcm": np.array(RESISTOR_VCM)}))
    return found


def sweep(work, scratch, kit, generator, workers=None):
    """Run the jobs' decks in scratch and write their tables into scratch/tables; seconds of ngspice."""
    started = time.perf_counter()
    ngspice.run_all([(scratch / "runs" / job.name[:-4], job.deck) for job in work], workers)
    elapsed = time.perf_counter() - started
    staged = scratch / "tables"
    staged.mkdir()
    for job in work:
        arrays = job.convert(scratch / "runs" / job.name[:-4])
        # uncompressed: compression saves about a quarter of the size and slows every read
        np.savez(staged / job.name, kit=kit, generator=generator, **job.meta,
                 **{name: value.astype(np.float32) if value.ndim == 4 else value for name, value in arrays.items()})
    return staged, elapsed


def build(out, kit="sky130A", grid=FULL, workers=None, generator="alegainsizer tables", **selection):
    """Run every deck and write one .npz per deck into out; on any failure nothing is written."""
    library = ngspice.model_library(kit)
    work = jobs(library, grid, **selection)
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=".tables-", dir=out.parent))
    try:
        staged, elapsed = sweep(work, scratch, kit, generator, workers)
        if out.exists():
            shutil.rmtree(out)
        staged.rename(out)
    finally:
        shutil.rmtree(scratch, ignore_errors=True)
    return len(work), elapsed


def check_temp(temp):
    if not TEMPS[0] <= temp <= TEMPS[-1]:
        raise TableError(f"{temp:g} C lies outside {TEMPS[0]} to {TEMPS[-1]} C, the range of the device tables")


def folder_grid(folder):
    """The kit and the grid of the MOS tables already in a folder."""
    for path in sorted(Path(folder).glob("[np]fet_01v8_*.npz")):
        try:
            with np.load(path, allow_pickle=False) as data:
                return str(data["kit"]), Grid(*(tuple(float(value) for value in data[key])
                                                for key in ("vgs", "vds", "vsb", "lengths_um")))
        except (KeyError, ValueError, OSError, zipfile.BadZipFile) as error:
            raise TableError(f"{path}: not a readable table ({error})") from None
    raise TableError(f"{folder}: no MOS table to take the kit and the grid from; run `make tables` first")


def add(folder, device, corner, temp, workers=2):
    """Tables at a temperature that `make tables` does not sweep, built on first use by the same decks, with the
    kit and the grid of the folder's MOS tables: the nfet and the pfet together, or the resistor alone."""
    folder = Path(folder)
    check_temp(temp)
    if device in MOS:
        if corner not in CORNERS:
            raise TableError(f"no MOS corner {corner}; the kit's are {', '.join(CORNERS)}")
        selection = {"devices": MOS, "corners": (corner,), "resistors": ()}
    elif device == RESISTOR:
        if corner not in RESISTOR_CORNERS:
            raise TableError(f"no resistor corner {corner}; the tables have {', '.join(RESISTOR_CORNERS)}")
        selection = {"devices": (), "corners": (), "resistors": (corner,)}
    else:
        raise TableError(f"no table of {device}")
    with open(folder / ".lock", "w") as lock:
        # one process builds; the others wait and then find the table
        fcntl.flock(lock, fcntl.LOCK_EX)
        kit, grid = folder_grid(folder)
        work = [job for job in jobs(ngspice.model_library(kit), grid, temps=(temp,), pnp=False, **selection)
                if not (folder / job.name).is_file()]
        if not work:
            return []
        scratch = Path(tempfile.mkdtemp(prefix=".add-", dir=folder))
        try:
            staged, _ = sweep(work, scratch, kit, f"alegainsizer, on demand for {corner} at {temp:g} C", workers)
            for job in work:
                (staged / job.name).rename(folder / job.name)
        finally:
            shutil.rmtree(scratch, ignore_errors=True)
    return [job.name for job in work]


def main(argv=None):
    parser = argparse.ArgumentParser(prog="alegainsizer tables")
    parser.add_argument("--out", default="build/tables")
    parser.add_argument("--kit", default="sky130A")
    parser.add_argument("--jobs", type=int, default=None, help="parallel decks (default: one per core)")
    parser.add_argument("--fixture", action="store_true",
                        help="the small tt, 27 C grid that the unit tests sweep")
    args = parser.parse_args(argv)
    try:
        if args.fixture:
            count, elapsed = build(args.out, args.kit, FIXTURE, args.jobs, temps=(27,), corners=("tt",),
                                   pnp=False, resistors=("nom",), generator=FIXTURE_GENERATOR)
        else:
            count, elapsed = build(args.out, args.kit, FULL, args.jobs)
    except (ngspice.KitError, ngspice.SpiceError, TableError) as error:
        print(f"tables: {error}", file=sys.stderr)
        return 1
    print(f"tables: {count} decks in {elapsed:.1f} s on {args.jobs or ngspice.cores()} cores, written to {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
