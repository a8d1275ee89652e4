"""Hdl21 generator of the bias and the controller as one cell (vga_control), the schematic of its layout's LVS."""

import sys

from gain_cell import write
from vga import control_module, read_record


def main(argv):
    return write(argv, "control", control_module, read_record)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
