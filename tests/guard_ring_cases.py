import sys

import klayout.db as db

DBU = 0.001
TAP = (65, 44)
PSDM = (94, 20)
NSDM = (93, 44)
DIFF = (65, 20)
POLY = (66, 20)
NWELL = (64, 20)
CAPM = (89, 44)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)
VIA = (68, 44)
MET2 = (69, 20)
MET2_LABEL = (69, 5)
VIA2 = (69, 44)
MET3 = (70, 20)
VIA3 = (70, 44)
MET4 = (71, 20)

# the centre line of the ring is 60 x 50 um, 220 um round, so a 0.5 um pitch closes exactly
CENTRE_WIDTH = 60.0
CENTRE_HEIGHT = 50.0
WIDTH = 0.6
CONTACT = 0.17
PITCH = 0.5
PSDM_ENCLOSURE = 0.125
OFFSET = (100.0, 200.0)
VIA_SIZE = 0.15
VIA_X = 40.0


def box(x1, y1, x2, y2):
    return db.Box(round(x1 / DBU), round(y1 / DBU), round(x2 / DBU), round(y2 / DBU))


def square(x, y, size):
    return box(x - size / 2, y - size / 2, x + size / 2, y + size / 2)


class Sheet:
    def __init__(self, layout, cell):
        self.layout = layout
        self.cell = cell

    def add(self, key, shape):
        self.cell.shapes(self.layout.layer(*key)).insert(shape)


def ring_sides(x0, y0, outer_width, outer_height, width, cut=None):
    """The four sides of a ring as rectangles, with an optional cut (start x, length) in the bottom side."""
    x1, y1 = x0 + outer_width, y0 + outer_height
    bottom = [(x0, x1)]
    if cut:
        start, length = cut
        bottom = [(x0, x0 + start), (x0 + start + length, x1)]
    sides = [box(left, y0, right, y0 + width) for left, right in bottom]
    sides.append(box(x0, y1 - width, x1, y1))
    sides.append(box(x0, y0 + width, x0 + width, y1 - width))
    sides.append(box(x1 - width, y0 + width, x1, y1 - width))
    return sides


def centre_point(x0, y0, width, position):
    """A point on the centre line, measured from the middle of the bottom side going anticlockwise."""
    half = width / 2
    left, bottom = x0 + half, y0 + half
    right, top = left + CENTRE_WIDTH, bottom + CENTRE_HEIGHT
    legs = [
        (CENTRE_WIDTH / 2, lambda d: (left + CENTRE_WIDTH / 2 + d, bottom)),
        (CENTRE_HEIGHT, lambda d: (right, bottom + d)),
        (CENTRE_WIDTH, lambda d: (right - d, top)),
        (CENTRE_HEIGHT, lambda d: (left, top - d)),
        (CENTRE_WIDTH / 2, lambda d: (left + d, bottom)),
    ]
    position %= 2 * (CENTRE_WIDTH + CENTRE_HEIGHT)
    for length, place in legs:
        if position <= length:
            return place(position)
        position -= length
    return legs[-1][1](legs[-1][0])


def positions(largest_gap=None):
    """Contact centres along the centre line at the pitch, or with one gap of exactly largest_gap before the start."""
    perimeter = 2 * (CENTRE_WIDTH + CENTRE_HEIGHT)
    if largest_gap is None:
        return [index * PITCH for index in range(round(perimeter / PITCH))]
    last = perimeter - (largest_gap + CONTACT)
    found = [index * PITCH for index in range(int(last / PITCH) + 1)]
    if last - found[-1] > 1e-9:
        found.append(last)
    return found


def draw_ring(sheet, contacts, x0=0.0, y0=0.0, width=WIDTH, tap_cut=None, met1_cut=None,
              licon_gap=None, mcon_gap=None):
    """A p-tap ring whose centre line is CENTRE_WIDTH x CENTRE_HEIGHT, lower left corner at (x0, y0)."""
    outer_width, outer_height = CENTRE_WIDTH + width, CENTRE_HEIGHT + width
    for side in ring_sides(x0, y0, outer_width, outer_height, width, tap_cut):
        sheet.add(TAP, side)
        sheet.add(LI1, side)
    for side in ring_sides(x0, y0, outer_width, outer_height, width, tap_cut or met1_cut):
        sheet.add(MET1, side)
    grow = PSDM_ENCLOSURE
    for side in ring_sides(x0 - grow, y0 - grow, outer_width + 2 * grow, outer_height + 2 * grow, width + 2 * grow):
        sheet.add(PSDM, side)

    # contacts stay off a cut in the layer below or above them
    def clear(x, cuts):
        return not any(cut and x0 + cut[0] - CONTACT / 2 < x < x0 + cut[0] + cut[1] + CONTACT / 2 for cut in cuts)

    bottom_y = y0 + width / 2
    for position in positions(licon_gap):
        x, y = centre_point(x0, y0, width, position)
        if y != bottom_y or clear(x, [tap_cut]):
            contacts.add(LICON, square(x, y, CONTACT))
    for position in positions(mcon_gap):
        x, y = centre_point(x0, y0, width, position)
        if y != bottom_y or clear(x, [tap_cut, met1_cut]):
            contacts.add(MCON, square(x, y, CONTACT))


def draw_devices(sheet):
    sheet.add(CAPM, box(10, 10, 40, 40))
    sheet.add(DIFF, box(45, 10, 52, 20))
    sheet.add(POLY, box(48, 9, 48.5, 21))
    sheet.add(NWELL, box(44, 25, 56, 40))
    sheet.add(TAP, box(46, 27, 48, 29))
    sheet.add(NSDM, box(45.875, 26.875, 48.125, 29.125))


def make_block(layout, name="vga_integrator", ring=True, **ring_options):
    cell = layout.create_cell(name)
    sheet = Sheet(layout, cell)
    draw_devices(sheet)
    if ring:
        contacts_cell = layout.create_cell(f"{name}_ring_contacts")
        cell.insert(db.CellInstArray(contacts_cell.cell_index(), db.Trans()))
        draw_ring(sheet, Sheet(layout, contacts_cell), **ring_options)
    return cell


def place(top, cell, at=OFFSET, magnification=1.0):
    trans = db.ICplxTrans(magnification, 0, False, round(at[0] / DBU), round(at[1] / DBU))
    top.insert(db.CellInstArray(cell.cell_index(), trans))


def strap(sheet, x, y, label_y, text="VSS", via=True):
    """A met2 strap from (x, label_y) up to a via at (x, y), labelled at its lower end."""
    if via:
        sheet.add(VIA, square(x, y, VIA_SIZE))
    sheet.add(MET2, box(x - 0.2, label_y - 0.5, x + 0.2, y + 0.2))
    sheet.cell.shapes(sheet.layout.layer(*MET2_LABEL)).insert(db.Text(text, round(x / DBU), round(label_y / DBU)))


def via_point(at=OFFSET, magnification=1.0, width=WIDTH):
    return at[0] + VIA_X * magnification, at[1] + width / 2 * magnification


def standard(layout, top, via=True, text="VSS", **ring_options):
    cell = make_block(layout, **ring_options)
    place(top, cell)
    x, y = via_point(width=ring_options.get("width", WIDTH))
    strap(Sheet(layout, top), x, y, OFFSET[1] - 14, text=text, via=via)
    return cell


def outer_ring(layout, top, inner_options, inner_via=True):
    cell = make_block(layout, **inner_options)
    place(top, cell)
    sheet = Sheet(layout, top)

    # the outer ring is drawn in TOP itself, 8 um out from the block, with the same strap crossing it
    outer = layout.create_cell("outer_contacts")
    top.insert(db.CellInstArray(outer.cell_index(), db.Trans()))
    x0, y0 = OFFSET[0] - 8, OFFSET[1] - 8
    draw_ring_sized(sheet, Sheet(layout, outer), x0, y0, CENTRE_WIDTH + 16, CENTRE_HEIGHT + 16)
    x, y = via_point()
    sheet.add(VIA, square(x, y0 + WIDTH / 2, VIA_SIZE))
    strap(sheet, x, y, OFFSET[1] - 14, via=inner_via and inner_options.get("ring", True))


def draw_ring_sized(sheet, contacts, x0, y0, centre_width, centre_height):
    outer_width, outer_height = centre_width + WIDTH, centre_height + WIDTH
    for side in ring_sides(x0, y0, outer_width, outer_height, WIDTH):
        for key in (TAP, LI1, MET1):
            sheet.add(key, side)
    grow = PSDM_ENCLOSURE
    for side in ring_sides(x0 - grow, y0 - grow, outer_width + 2 * grow, outer_height + 2 * grow, WIDTH + 2 * grow):
        sheet.add(PSDM, side)
    half = WIDTH / 2
    for count, (start, step) in ((round(centre_width / PITCH), ((x0 + half, y0 + half), (PITCH, 0))),
                                 (round(centre_height / PITCH), ((x0 + half + centre_width, y0 + half), (0, PITCH))),
                                 (round(centre_width / PITCH), ((x0 + half + centre_width, y0 + half + centre_height),
                                                                (-PITCH, 0))),
                                 (round(centre_height / PITCH), ((x0 + half, y0 + half + centre_height), (0, -PITCH)))):
        for index in range(count):
            x, y = start[0] + step[0] * index, start[1] + step[1] * index
            contacts.add(LICON, square(x, y, CONTACT))
            contacts.add(MCON, square(x, y, CONTACT))


# cases

def case_closed(layout, top):
    standard(layout, top)
    return {"width": WIDTH, "licon gap": PITCH - CONTACT, "mcon gap": PITCH - CONTACT}


def case_no_ring(layout, top):
    standard(layout, top, ring=False)


def case_gapped(layout, top):
    standard(layout, top, tap_cut=(10.0, 1.0))


def case_device_outside(layout, top):
    cell = standard(layout, top)
    Sheet(layout, cell).add(DIFF, box(-6, 10, -3, 14))


def case_inner_ring(layout, top):
    cell = standard(layout, top)
    sheet = Sheet(layout, cell)
    for side in ring_sides(43.5, 7.5, 10.5, 15.0, 0.3):
        sheet.add(TAP, side)
    for side in ring_sides(43.375, 7.375, 10.75, 15.25, 0.55):
        sheet.add(PSDM, side)


def case_not_joined(layout, top):
    standard(layout, top, via=False)


def case_joined_to_vdd(layout, top):
    standard(layout, top, text="VDD")
    strap(Sheet(layout, top), OFFSET[0] + 20, OFFSET[1] - 5, OFFSET[1] - 14, via=False)


def case_no_vss_label(layout, top):
    standard(layout, top, text="VDD")


def case_label_in_cell(layout, top):
    cell = standard(layout, top, text="VDD")
    cell.shapes(layout.layer(68, 5)).insert(db.Text("VSS", round(VIA_X / DBU), round(WIDTH / 2 / DBU)))


def case_outer_only(layout, top):
    outer_ring(layout, top, {"ring": False})


def case_outer_around_gapped(layout, top):
    outer_ring(layout, top, {"tap_cut": (10.0, 1.0)})


def case_outer_around_closed(layout, top):
    outer_ring(layout, top, {})


# both rings sit in one substrate, but only metal joins nets
def case_outer_joined_inner_not(layout, top):
    outer_ring(layout, top, {}, inner_via=False)


def case_tap_049(layout, top):
    standard(layout, top, width=0.49)
    return {"width": 0.49}


def case_tap_050(layout, top):
    standard(layout, top, width=0.5)
    return {"width": 0.5}


def case_licon_gap_205(layout, top):
    standard(layout, top, licon_gap=2.05)
    return {"licon gap": 2.05}


def case_licon_gap_195(layout, top):
    standard(layout, top, licon_gap=1.95)
    return {"licon gap": 1.95}


def case_mcon_gap_205(layout, top):
    standard(layout, top, mcon_gap=2.05)
    return {"mcon gap": 2.05}


def case_mcon_gap_195(layout, top):
    standard(layout, top, mcon_gap=1.95)
    return {"mcon gap": 1.95}


def case_met1_cut(layout, top):
    standard(layout, top, met1_cut=(10.0, 0.2))


def case_no_cell(layout, top):
    cell = make_block(layout, name="vga_output")
    place(top, cell)
    x, y = via_point()
    strap(Sheet(layout, top), x, y, OFFSET[1] - 14)


def two_blocks(layout, top, second_first, magnification=1.0, second_joined=True):
    """Two instances of one block, the second one magnified or left without its via, placed in either order."""
    cell = make_block(layout)
    second_at = (OFFSET[0] + 200, OFFSET[1])
    order = [(second_at, magnification), (OFFSET, 1.0)] if second_first else [(OFFSET, 1.0), (second_at, magnification)]
    sheet = Sheet(layout, top)
    for at, scale in order:
        place(top, cell, at, scale)
        x, y = via_point(at, scale)
        strap(sheet, x, y, at[1] - 14, via=(at == OFFSET or second_joined))


def case_two_closed(layout, top):
    two_blocks(layout, top, second_first=False)


def case_two_unjoined_last(layout, top):
    two_blocks(layout, top, second_first=False, second_joined=False)


def case_two_unjoined_first(layout, top):
    two_blocks(layout, top, second_first=True, second_joined=False)


# at seven times, the 0.33 um contact gaps of the block open to 2.31 um
def case_two_magnified_last(layout, top):
    two_blocks(layout, top, second_first=False, magnification=7.0)


def case_two_magnified_first(layout, top):
    two_blocks(layout, top, second_first=True, magnification=7.0)


def case_nested(layout, top):
    cell = make_block(layout)
    wrapper = layout.create_cell("vga_core")
    wrapper.insert(db.CellInstArray(cell.cell_index(), db.Trans(db.Trans.R90, round(20 / DBU), round(30 / DBU))))
    outer = db.Trans(db.Trans.M0, round(300 / DBU), round(400 / DBU))
    top.insert(db.CellInstArray(wrapper.cell_index(), outer))
    total = db.DCplxTrans(outer.to_dtype(DBU)) * db.DCplxTrans(db.DTrans(db.DTrans.R90, 20, 30))
    via = total * db.DPoint(VIA_X, WIDTH / 2)
    sheet = Sheet(layout, top)
    sheet.add(VIA, square(via.x, via.y, VIA_SIZE))
    sheet.add(MET2, box(via.x - 0.2, via.y - 0.2, via.x + 20, via.y + 0.2))
    top.shapes(layout.layer(*MET2_LABEL)).insert(db.Text("VSS", round((via.x + 19.8) / DBU), round(via.y / DBU)))


def case_two_tops(layout, top):
    standard(layout, top)
    layout.create_cell("stray")


def case_no_cells(layout, top):
    layout.delete_cell(top.cell_index())


def case_stress(layout, top):
    """A block with 44 MIM units and their via3 arrays, 20,000 contacts inside the ring and a long VSS path."""
    cell = layout.create_cell("vga_integrator")
    sheet = Sheet(layout, cell)
    unit = layout.create_cell("mim_unit")
    unit_sheet = Sheet(layout, unit)
    unit_sheet.add(MET3, box(-1, -1, 21, 21))
    unit_sheet.add(CAPM, box(0, 0, 20, 20))
    unit_sheet.add(MET4, box(0.5, 0.5, 19.5, 19.5))
    for row in range(20):
        for column in range(20):
            unit_sheet.add(VIA3, square(1 + column * 0.9 + 0.5, 1 + row * 0.9 + 0.5, 0.2))
    for index in range(44):
        column, row = index % 11, index // 11
        cell.insert(db.CellInstArray(unit.cell_index(), db.Trans(round((10 + column * 25) / DBU),
                                                                 round((10 + row * 25) / DBU))))

    # a device area above the caps, each diff square with a licon and an mcon beside it
    contacts = layout.create_cell("device_contacts")
    contacts_sheet = Sheet(layout, contacts)
    for index in range(10000):
        column, row = index % 250, index // 250
        x, y = 5 + column * 1.1, 112 + row * 0.8
        contacts_sheet.add(LICON, square(x, y, CONTACT))
        contacts_sheet.add(MCON, square(x + 0.4, y, CONTACT))
        contacts_sheet.add(DIFF, box(x - 0.2, y - 0.2, x + 0.2, y + 0.2))
    cell.insert(db.CellInstArray(contacts.cell_index(), db.Trans()))

    contacts_ring = layout.create_cell("stress_ring_contacts")
    cell.insert(db.CellInstArray(contacts_ring.cell_index(), db.Trans()))
    draw_ring_sized(sheet, Sheet(layout, contacts_ring), 0.0, 0.0, 290.0, 150.0)

    place(top, cell)
    top_sheet = Sheet(layout, top)
    x, y = OFFSET[0] + 40, OFFSET[1] + WIDTH / 2
    top_sheet.add(VIA, square(x, y, VIA_SIZE))
    top_sheet.add(MET2, box(x - 0.2, y - 0.2, OFFSET[0] + 45.5, y + 0.2))
    top_sheet.add(MET2, box(OFFSET[0] + 45.1, y - 0.2, OFFSET[0] + 45.5, OFFSET[1] + 11))
    top_sheet.add(VIA2, square(OFFSET[0] + 45.3, OFFSET[1] + 10.5, 0.2))
    top.shapes(layout.layer(71, 5)).insert(db.Text("VSS", round((OFFSET[0] + 45) / DBU), round((OFFSET[1] + 20) / DBU)))


CASES = {name[len("case_"):]: function for name, function in sorted(globals().items()) if name.startswith("case_")}


def main(argv):
    if len(argv) != 3 or argv[1] not in CASES:
        print(f"usage: guard_ring_cases.py CASE OUT.gds, CASE one of {', '.join(CASES)}", file=sys.stderr)
        return 2
    layout = db.Layout()
    layout.dbu = DBU
    top = layout.create_cell("TOP")
    drawn = CASES[argv[1]](layout, top) or {}
    layout.write(argv[2])
    for name, value in drawn.items():
        print(f"drawn {name} {value:.3f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
