"""Hdl21 generator of the offset loop alone (vga_offset_loop), the schematic of its layout's LVS."""

import sys

from gain_cell import write
from vga import loop_module, read_record


def main(argv):
    return write(argv, "offset_loop", loop_module, read_record)


if __name__ == "__main__":
    sys.exit(main(sys.argv))
