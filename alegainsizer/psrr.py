"""Supply rejection of the psrr bench, read from its ngspice log."""

import sys

from . import post

NAMES = ("diff_gain_db", "supply_p_db", "supply_n_db")


class PsrrError(ValueError):
    pass


def parse(text):
    """The differential gain and the supply gain to each output, in dB."""
    return post.single_figures(text, NAMES, PsrrError)


def figures(run):
    worse = max(run["supply_p_db"], run["supply_n_db"])
    return {"psrr_db": run["diff_gain_db"] - worse, "worse_supply_db": worse}


def compute(log):
    run = parse(log.read_text())
    post.within_supply(log.parent / "op.raw", PsrrError)
    return figures(run)


def main(argv=None):
    return post.run("psrr", argv, lambda log, corner: compute(log), (PsrrError,))


if __name__ == "__main__":
    sys.exit(main())
