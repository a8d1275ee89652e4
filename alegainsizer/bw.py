"""Bandwidth of the bw bench, read from its ngspice log once its operating point is shown sound."""

import sys

from . import guard, post

NAMES = ("gain_1meg_db", "f3db_mhz")


class BwError(ValueError):
    pass


def compute(log):
    text = log.read_text()
    found = post.single_figures(text, NAMES, BwError)
    post.within_supply(log.parent / "op.raw", BwError)
    guard.check(text, BwError, ["op.raw"])
    return found


def main(argv=None):
    # signoff takes a figure that the post script prints in place of the deck's, so each is printed
    # exactly as read to keep the rows on the deck's own numbers
    return post.run("bw", argv, lambda log, corner: compute(log), (BwError,), form="")


if __name__ == "__main__":
    sys.exit(main())
