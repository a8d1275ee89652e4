"""Supply rejection of the psrr bench, read from its ngspice log."""

import sys

from . import guard, post

NAMES = ("diff_gain_db", "supply_p_db", "supply_n_db")


class PsrrError(ValueError):
    pass


def parse(text):
    """The differential gain and the supply gain to each output, in dB."""
    return post.single_figures(text, NAMES, PsrrError)


def retries(text):
    """1 where the bench solved its operating point a second time, then 1 where the supply current and 1 where its
    test of the labelled nets sent it back."""
    names = ("retried", "retried_supply", "retried_nets")
    found = {name: [value for _, value in post.figure_lines(text, (name,), PsrrError)] for name in names}
    for name, values in found.items():
        if values not in ([], [1]):
            raise PsrrError(f"{name} printed as {values}; the bench prints it once, as 1, or not at all")
    for name in names[1:]:
        if found[name] and not found["retried"]:
            raise PsrrError(f"{name} without retried")
    return tuple(len(found[name]) for name in names)


def figures(run):
    worse = max(run["supply_p_db"], run["supply_n_db"])
    return {"psrr_db": run["diff_gain_db"] - worse, "worse_supply_db": worse}


def compute(log):
    text = log.read_text()
    run = parse(text)
    every, supply, nets = retries(text)
    post.within_supply(log.parent / "op.raw", PsrrError)
    guard.check(text, PsrrError, ["op.raw"])
    return {**figures(run), "retries": every, "supply_retries": supply, "net_retries": nets}


def main(argv=None):
    return post.run("psrr", argv, lambda log, corner: compute(log), (PsrrError,))


if __name__ == "__main__":
    sys.exit(main())
