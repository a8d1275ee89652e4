"""False operating points of the gain and psrr benches in mismatch samples at tt, kept as test cases.

Rebuilds the design of a commit (its generators and sizing record), runs that
commit's bench, which solves a point again only on the supply current, through
signoff sim at tt for samples 1 to N, and writes the log of sample N and the
operating point of its false point (as name, value text) into
tests/cases/gain_false_state. In sample 35 the false state lies behind a sound
operating point: point 25 is solved again on its supply current, and the ac
analysis that follows solves its own operating point and lands on a false one
again. The psrr case walks VCTRL up from the bottom of
the window, as the gain bench does, and stops at the gain bench's false point
instead of the top of the window.

    .venv/bin/python benches/probes/gain_false_state.py [CASE ...]
"""

import shutil
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from alegainsizer import ngspice  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
CASES = ROOT / "tests" / "cases" / "gain_false_state"

# case: bench, commit of the design, commit of the bench, sample, point
RUNS = {
    "0a1260b_sample_26": ("gain", "0a1260b", "0a1260b", 26, 4),
    "73f2342_sample_23": ("gain", "73f2342", "73f2342", 23, 9),
    "73f2342_sample_35": ("gain", "73f2342", "73f2342", 35, 25),
    "psrr_0a1260b_sample_26": ("psrr", "0a1260b", "73f2342", 26, None),
}
WALK = """foreach vc 0.25 0.271667 0.293333 0.315
  alter vctrl dc = $vc
  op
  ac lin 1 1e6 1e6
  destroy all
end
alter vctrl dc = 0.336667

"""


def show(commit, path):
    return subprocess.run(["git", "show", f"{commit}:{path}"], cwd=ROOT, check=True, capture_output=True,
                          text=True).stdout


def generators(commit):
    listing = subprocess.run(["git", "ls-tree", "--name-only", commit, "generators/"], cwd=ROOT, check=True,
                             capture_output=True, text=True).stdout
    return [Path(path).name for path in listing.split() if path.endswith(".py")]


def bench_deck(bench, commit):
    text = show(commit, f"benches/{bench}.sp")
    if bench == "psrr":
        mark = "* operating point, for the post script's check"
        if mark not in text:
            raise SystemExit(f"benches/psrr.sp of {commit} has no line {mark!r} to walk VCTRL before")
        text = text.replace(mark, WALK + mark)
    return text


def build(case, bench, commit, deck_commit):
    folder = ROOT / "build" / "probe" / "gain_false_state" / case
    shutil.rmtree(folder, ignore_errors=True)
    (folder / "generators").mkdir(parents=True)
    (folder / "vga.sizing.json").write_text(show(commit, "design/vga.sizing.json"))
    (folder / f"{bench}.sp").write_text(bench_deck(bench, deck_commit))
    for name in generators(commit):
        (folder / "generators" / name).write_text(show(commit, f"generators/{name}"))
    for cell in ("gain_cell", "vga"):
        subprocess.run([str(ROOT / ".venv-hdl" / "bin" / "python"), f"{cell}.py", str(folder / "vga.sizing.json"),
                        str(folder / f"{cell}.spice")], cwd=folder / "generators", check=True)
    return folder


def simulate(case, bench, commit, deck_commit, sample):
    folder = build(case, bench, commit, deck_commit)
    relative = folder.relative_to(ROOT)
    name = f"gain_false_state_{case}"
    (folder / "probe.toml").write_text("\n".join([
        'include = "signoff/vga.limits.toml"', f'name = "{name}"', "",
        "[spice]", 'options = "rshunt=1e12 itl1=500 gminsteps=0"', "",
        "[[cell]]", 'name = "gain_cell"', 'layout = ""', f'schematic = "{relative}/gain_cell.spice"',
        'parasitics = "rc"', "",
        "[[cell]]", 'name = "vga"', 'layout = ""', f'schematic = "{relative}/vga.spice"', 'parasitics = "rc"', "",
        "[[bench]]", f'name = "{bench}"', f'deck = "{relative}/{bench}.sp"', ""]))

    # the bench has no post script here, so signoff sim exits 1 for the rows it leaves unmeasured
    subprocess.run(["signoff", "sim", f"{relative}/probe.toml", bench, "--schematic", "--corner", "tt",
                    "--samples", str(sample)], cwd=ROOT)
    return ROOT / "build" / "signoff" / f"{name}.sim.{bench}" / "spec" / bench / f"tt_sample_{sample}"


def keep(case):
    bench, commit, deck_commit, sample, point = RUNS[case]
    run = simulate(case, bench, commit, deck_commit, sample)
    walked = " with VCTRL walked to 0.336667 V" if bench == "psrr" else ""
    note = (f"written by benches/probes/gain_false_state.py from the {bench} bench of commit {deck_commit}{walked} "
            f"at tt, sample {sample}, on the design of commit {commit}")
    CASES.mkdir(parents=True, exist_ok=True)
    (CASES / f"{case}_run.txt").write_text(f"* {note}\n" + (run / "run.log").read_text())
    raw, listing = (f"op_{point}.raw", f"{case}_op_{point}.txt") if point is not None else ("op.raw", f"{case}_op.txt")
    vectors = ngspice.read_raw(run / raw)
    lines = [f"# {raw}, {note}"] + [f"{name} {values[0]:.10g}" for name, values in vectors.items()]
    (CASES / listing).write_text("\n".join(lines) + "\n")
    print(f"written {CASES / case}_*")


def main(argv=None):
    cases = (sys.argv[1:] if argv is None else argv) or list(RUNS)
    unknown = [case for case in cases if case not in RUNS]
    if unknown:
        print(f"no case {', '.join(unknown)}; the cases are {', '.join(RUNS)}", file=sys.stderr)
        return 2
    for case in cases:
        keep(case)
    return 0


if __name__ == "__main__":
    sys.exit(main())
