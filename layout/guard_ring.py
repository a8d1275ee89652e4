import argparse
import math
import os
import sys

import klayout.db as db

TAP = (65, 44)
PSDM = (94, 20)
LICON = (66, 44)
LI1 = (67, 20)
MCON = (67, 44)
MET1 = (68, 20)

DEVICE_LAYERS = [
    ("diff", (65, 20)),
    ("poly", (66, 20)),
    ("nwell", (64, 20)),
    ("capm", (89, 44)),
    ("poly resistor", (66, 13)),
    ("rpm", (79, 20)),
    ("tap", TAP),
]

# each conductor touches only its neighbours in this list
STACK = [
    ("li1", (67, 20)),
    ("mcon", (67, 44)),
    ("met1", (68, 20)),
    ("via", (68, 44)),
    ("met2", (69, 20)),
    ("via2", (69, 44)),
    ("met3", (70, 20)),
    ("via3", (70, 44)),
    ("met4", (71, 20)),
]
LABEL_LAYERS = {"li1": 67, "met1": 68, "met2": 69, "met3": 70, "met4": 71}
LABEL_DATATYPES = (5, 16)

MIN_WIDTH = 0.5
MAX_GAP = 2.0


class Refusal(Exception):
    pass


def neighbours(name):
    names = [entry[0] for entry in STACK]
    index = names.index(name)
    return names[max(index - 1, 0):index] + names[index + 1:index + 2]


def first_polygon(region):
    return min(region.each(), key=lambda polygon: (polygon.bbox().left, polygon.bbox().bottom))


def hull(polygon):
    return db.Polygon(list(polygon.each_point_hull()))


def holes(polygon):
    inside = db.Region()
    for index in range(polygon.holes()):
        inside.insert(db.Polygon(list(polygon.each_point_hole(index))))
    return inside


class Loop:
    """A closed polyline with positions measured as length along it."""

    def __init__(self, points):
        self.segments = []
        length = 0.0
        for index, start in enumerate(points):
            end = points[(index + 1) % len(points)]
            dx, dy = end.x - start.x, end.y - start.y
            span = math.hypot(dx, dy)
            if span > 0:
                self.segments.append((start.x, start.y, dx / span, dy / span, span, length))
                length += span
        self.length = length

    def locate(self, x, y):
        best = None
        for x0, y0, ux, uy, span, offset in self.segments:
            along = min(max((x - x0) * ux + (y - y0) * uy, 0.0), span)
            distance = math.hypot(x0 + ux * along - x, y0 + uy * along - y)
            if best is None or distance < best[0]:
                best = (distance, offset + along, ux, uy)
        return best[1:]

    def point(self, position):
        position %= self.length
        for x0, y0, ux, uy, span, offset in self.segments:
            if position <= offset + span:
                along = position - offset
                return x0 + ux * along, y0 + uy * along
        x0, y0 = self.segments[0][:2]
        return x0, y0


class Check:
    def __init__(self, path, cell_name, net):
        self.net = net
        self.cell_name = cell_name
        self.layout = self.load(path)
        self.dbu = self.layout.dbu
        tops = list(self.layout.top_cells())
        if not tops:
            raise Refusal(f"no top cell in {path}")
        if len(tops) > 1:
            raise Refusal(f"{len(tops)} top cells in {path} ({', '.join(sorted(cell.name for cell in tops))}), "
                          "exactly one is needed")
        self.top = tops[0]
        self.cell = self.layout.cell(cell_name)
        if self.cell is None:
            raise Refusal(f"no cell {cell_name} in {path}")
        self.placements = self.find_placements()
        if not self.placements:
            raise Refusal(f"no instance of {cell_name} below top cell {self.top.name}")
        self.labels = self.read_labels()
        if not any(text.string == net for entries in self.labels.values() for _, texts in entries
                   for text in texts.each()):
            raise Refusal(f"no {net} label in top cell {self.top.name}")
        self.flat = {}
        self.own = {}

    @staticmethod
    def load(path):
        if not os.path.isfile(path):
            raise Refusal(f"no such file {path}")
        if os.path.getsize(path) == 0:
            raise Refusal(f"{path} is empty")
        layout = db.Layout()
        try:
            layout.read(path)
        except RuntimeError as error:
            raise Refusal(f"cannot read {path}: {str(error).strip()}")
        return layout

    def find_placements(self):
        if self.top.cell_index() == self.cell.cell_index():
            return [db.ICplxTrans()]
        target = self.cell.cell_index()
        callers = set(self.cell.caller_cells())
        found = []

        def walk(cell, trans):
            for instance in cell.each_inst():
                child = instance.cell_index
                if child != target and child not in callers:
                    continue
                for step in instance.cell_inst.each_cplx_trans():
                    if child == target:
                        found.append(trans * step)
                    else:
                        walk(self.layout.cell(child), trans * step)

        walk(self.top, db.ICplxTrans())
        return found

    def read_labels(self):
        labels = {}
        for metal, number in LABEL_LAYERS.items():
            for datatype in LABEL_DATATYPES:
                index = self.layout.find_layer(number, datatype)
                if index is None:
                    continue
                texts = db.Texts()
                for shape in self.top.shapes(index).each(db.Shapes.STexts):
                    texts.insert(shape.text)
                if not texts.is_empty():
                    labels.setdefault(metal, []).append((f"{number}/{datatype}", texts))
        return labels

    def region(self, cell, key):
        index = self.layout.find_layer(*key)
        if index is None:
            return db.Region()
        return db.Region(db.RecursiveShapeIterator(self.layout, cell, index))

    def flattened(self, name):
        if name not in self.flat:
            self.flat[name] = self.region(self.top, dict(STACK)[name]).merged()
        return self.flat[name]

    def own_shapes(self, key, trans):
        # kept unmerged so that shapes can be counted and contacts measured one by one
        if key not in self.own:
            self.own[key] = self.region(self.cell, key)
        shapes = self.own[key].transformed(trans)
        shapes.merged_semantics = False
        return shapes

    def um(self, value):
        return f"{value * self.dbu:.2f}"

    def where(self, x, y):
        return f"({x * self.dbu:.2f}, {y * self.dbu:.2f})"

    def centre(self, box):
        return self.where((box.left + box.right) / 2, (box.bottom + box.top) / 2)

    # one instance

    def judge(self, trans):
        failures = []
        place = f"{self.cell_name} at {self.where(trans.disp.x, trans.disp.y)}"

        ptap = (self.own_shapes(TAP, trans).merged() & self.own_shapes(PSDM, trans).merged()).merged()
        rings = [polygon for polygon in ptap.each() if polygon.holes() > 0]
        if not rings:
            return [f"no closed ptap ring in {place}"], None
        ring = max(rings, key=lambda polygon: hull(polygon).area())
        ring_region = db.Region(ring)

        width, narrow = self.narrowest(ring_region, ring)
        if width < round(MIN_WIDTH / self.dbu):
            failures.append(f"ring tap {self.um(width)} um wide at {narrow}, under {MIN_WIDTH} um")

        devices, outside = self.enclosed(ring, ring_region, trans)
        failures += outside

        loop_points = self.centre_line(ring, width)
        loop = Loop(loop_points)
        centre_edges = db.Edges(db.Polygon(loop_points))
        gaps = {}
        for name, key in (("licon", LICON), ("mcon", MCON)):
            contacts = self.own_shapes(key, trans).overlapping(ring_region)
            gap, position = self.largest_gap(contacts, loop)
            gaps[name] = gap
            if gap is None:
                failures.append(f"no {name} on the ring")
            elif gap > round(MAX_GAP / self.dbu):
                failures.append(f"{name} gap of {self.um(gap)} um at {position}, over {MAX_GAP:g} um")

        straps = {}
        for name, key in (("li1", LI1), ("met1", MET1)):
            metal = self.own_shapes(key, trans).merged()
            straps[name], problem = self.closed_over(metal, centre_edges)
            if problem:
                failures.append(f"{name} over the ring is not closed ({problem})")

        seed = straps["met1"]
        if seed is None:
            seed = self.own_shapes(MET1, trans).merged().overlapping(ring_region)
        if seed.is_empty():
            failures.append("no met1 over the ring")
            path = None
        else:
            path, reached = self.trace(self.flattened("met1").overlapping(seed))
            if path is None:
                others = f" (it reaches {', '.join(sorted(reached))})" if reached else ""
                failures.append(f"the ring's net does not reach a {self.net} label of top cell "
                                f"{self.top.name} through metal{others}")

        if failures:
            return [f"{place}: {failure}" for failure in failures], None
        counts = ", ".join(f"{name} {count}" for name, count in devices.items() if count)
        summary = (f"{place}: ring {self.um(width)} um wide, largest licon gap {self.um(gaps['licon'])} um, "
                   f"largest mcon gap {self.um(gaps['mcon'])} um, encloses {sum(devices.values())} device shapes "
                   f"({counts or 'none'}), li1 and met1 rings closed, joined to {self.net}: {path}")
        return [], summary

    def narrowest(self, ring_region, ring):
        # width pairs across the hole also show up, but they are always wider than the ring itself
        limit = round(1.0 / self.dbu)
        size = max(ring.bbox().width(), ring.bbox().height())
        while True:
            pairs = list(ring_region.width_check(limit).each())
            if pairs or limit > size:
                break
            limit *= 2
        if not pairs:
            return size, self.centre(ring.bbox())
        pair = min(pairs, key=lambda entry: entry.distance())
        return pair.distance(), self.centre(pair.bbox())

    def enclosed(self, ring, ring_region, trans):
        inside = holes(ring)
        counts = {}
        failures = []
        for name, key in DEVICE_LAYERS:
            shapes = self.own_shapes(key, trans)
            if key == TAP:
                shapes = shapes.merged() - ring_region
                shapes.merged_semantics = False
            counts[name] = shapes.count()
            outside = shapes.not_inside(inside)
            if not outside.is_empty():
                worst = first_polygon(outside)
                extra = f" ({outside.count()} {name} shapes in all)" if outside.count() > 1 else ""
                failures.append(f"{name} at {self.centre(worst.bbox())} lies outside the ring{extra}")
        return counts, failures

    def centre_line(self, ring, width):
        shrunk = db.Region(hull(ring)).sized(-(width // 2))
        if shrunk.is_empty():
            return list(ring.each_point_hull())
        return list(max(shrunk.each(), key=lambda polygon: polygon.area()).each_point_hull())

    def largest_gap(self, contacts, loop):
        entries = []
        for polygon in contacts.each():
            box = polygon.bbox()
            position, ux, uy = loop.locate((box.left + box.right) / 2, (box.bottom + box.top) / 2)
            entries.append((position, (abs(ux) * box.width() + abs(uy) * box.height()) / 2))
        if not entries:
            return None, None
        entries.sort()
        largest, where = -1.0, None
        for index, (position, half) in enumerate(entries):
            following, following_half = entries[(index + 1) % len(entries)]
            if index + 1 == len(entries):
                following += loop.length
            gap = max(following - following_half - position - half, 0.0)
            if gap > largest:
                largest = gap
                where = self.where(*loop.point((position + half + following - following_half) / 2))
        return largest, where

    def closed_over(self, metal, centre_edges):
        for polygon in metal.interacting(centre_edges).each():
            piece = db.Region(polygon)
            if centre_edges.outside_part(piece).is_empty():
                return piece, None
        uncovered = centre_edges.outside_part(metal)
        if uncovered.is_empty():
            return None, "it is made of separate pieces"
        return None, f"break at {self.centre(first_edge(uncovered))}"

    def trace(self, seed):
        reached = {"met1": seed.dup()}
        waves = [{"met1": seed}]
        others = set()
        while waves[-1]:
            frontier = waves[-1]
            for metal, part in frontier.items():
                for layer_name, texts in self.labels.get(metal, []):
                    for text in texts.interacting(part).each():
                        if text.string == self.net:
                            return self.path(waves, metal, part, text, layer_name), others
                        others.add(text.string)

            wave = {}
            for name, _ in STACK:
                touching = [frontier[other] for other in neighbours(name) if other in frontier]
                if not touching:
                    continue
                adjacent = touching[0] if len(touching) == 1 else touching[0] + touching[1]
                found = self.flattened(name).overlapping(adjacent)
                if name in reached:
                    found = found.not_in(reached[name])
                if not found.is_empty():
                    wave[name] = found
                    reached[name] = reached[name] + found if name in reached else found.dup()
            waves.append(wave)
        return None, others

    def path(self, waves, metal, part, text, layer_name):
        point = text.trans.disp
        spot = db.Region(db.Box(point.x - 1, point.y - 1, point.x + 1, point.y + 1))
        polygon = first_polygon(part.interacting(spot))
        steps = [f"{self.net} ({layer_name}) at {self.where(point.x, point.y)}", metal]
        name = metal

        # every shape of a wave was reached from a neighbour in the wave before it
        for index in range(len(waves) - 2, -1, -1):
            for other in neighbours(name):
                part = waves[index].get(other)
                hit = None if part is None else part.overlapping(db.Region(polygon))
                if hit is not None and not hit.is_empty():
                    polygon, name = first_polygon(hit), other
                    steps.append(name)
                    break
        steps[-1] = f"ring {steps[-1]}"
        return " -> ".join(reversed(steps))


def first_edge(edges):
    return min((edge.bbox() for edge in edges.each()), key=lambda box: (box.left, box.bottom))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="guard_ring")
    parser.add_argument("gds")
    parser.add_argument("--cell", default="vga_integrator")
    parser.add_argument("--net", default="VSS")
    options = parser.parse_args(argv)

    try:
        check = Check(options.gds, options.cell, options.net)
        failed = False
        for trans in check.placements:
            failures, summary = check.judge(trans)
            for failure in failures:
                print(f"guard_ring: FAIL: {failure}")
            if summary:
                print(f"guard_ring: {summary}")
            failed = failed or bool(failures)
    except Refusal as error:
        print(f"guard_ring: FAIL: {error}")
        return 2
    except Exception as error:
        print(f"guard_ring: FAIL: {type(error).__name__}: {error}")
        return 2

    if failed:
        return 1
    print("guard_ring: PASS")
    return 0


if __name__ == "__main__":
    sys.exit(main())
