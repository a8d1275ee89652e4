"""A compact RC netlist of the top cell from Magic's resistance extraction."""

import heapq
import math
import re
from collections import defaultdict
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

# the first pass joins the pieces of a net linked through less than MERGE_OHMS, which merges the fingers
# of most devices but removes the supply rails' drops; its operating points give each finger's current.
# The second pass joins two pieces linked through less than SECOND_OHMS only where the drop between them,
# from those currents at both ends of the window, is at most LINK_VOLTS, and while every merged set spans
# at most SPREAD_VOLTS, so that a chain of n merged links leaves at most n LINK_VOLTS at DC
MERGE_OHMS = 60.0
SECOND_OHMS = 1000.0
LINK_VOLTS = 1e-5
SPREAD_VOLTS = 1e-3

# the dc bench's sources at the two ends of the control window, for the first pass's currents
OPERATING_POINTS = (0.25, 0.9)

# a link of the exact elimination weaker than this is dropped: at 1.8 V it carries under 1.8 pA, no more
# than the 1e12 Ohm shunt that the benches put on every node (rshunt)
DROP_OHMS = 1e12

FETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
RESISTOR = re.compile(r"^sky130_fd_pr__res_xhigh_po(_\d+p\d+)?$")

# the kit's parameter that scales each instance's mismatch with the repeat count; other devices are never
# merged, because ngspice ignores m on the res_xhigh_po subcircuits (two units in parallel as m = 2 draw
# one unit's current)
MULTIPLIER = {
    "sky130_fd_pr__nfet_01v8": "mult",
    "sky130_fd_pr__pfet_01v8": "mult",
    "sky130_fd_pr__cap_mim_m3_1": "mf",
}

# terminals that carry no DC current: gates, bodies and capacitor plates
PASSIVE = {
    "sky130_fd_pr__nfet_01v8": (1, 3),
    "sky130_fd_pr__pfet_01v8": (1, 3),
    "sky130_fd_pr__cap_mim_m3_1": (0, 1),
}

# terminals that may be exchanged without changing the device
SYMMETRIC = {
    "sky130_fd_pr__nfet_01v8": (0, 2),
    "sky130_fd_pr__pfet_01v8": (0, 2),
}
SWAPPED_PARAMETERS = (("ad", "as"), ("pd", "ps"))
# per-finger area and perimeter, averaged over merged fingers
AVERAGED = ("ad", "as", "pd", "ps")

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)


class ReduceError(ValueError):
    pass


def number(text, where):
    match = VALUE.match(text.strip())
    if not match:
        raise ReduceError(f"{where}: unreadable value {text!r}")
    value = float(match.group(1)) * SCALE[(match.group(2) or "").lower()]
    if not math.isfinite(value):
        raise ReduceError(f"{where}: value {text!r} is not finite")
    return value


def net_of(piece):
    """The net that a piece of Magic's resistance extraction belongs to (a_1_2.t3 -> a_1_2)."""
    return piece.split(".", 1)[0].rstrip("#")


@dataclass
class Device:
    name: str
    nodes: list
    model: str
    parameters: dict
    count: int = 1
    members: list = field(default_factory=list)


@dataclass
class Extraction:
    ports: list
    devices: list
    resistors: list
    pieces: dict = field(default_factory=dict)


def spice_lines(text, where):
    """Logical lines of a SPICE file, continuations joined and comments dropped."""
    lines = []
    for number_, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ReduceError(f"{where}:{number_}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:].strip())
            continue
        lines.append((number_, line))
    return lines


def read_resistance_netlist(text, where="the RC netlist"):
    """Ports, devices and resistors of the netlist that ext2spice writes after extresist.

    Its capacitors are left out, because extresist counts the coupling twice."""
    lines = spice_lines(text, where)
    ports, devices, resistors = None, [], []
    ended = False
    for line_number, line in lines:
        words = line.split()
        head = words[0].lower()
        here = f"{where}:{line_number}"
        if head == ".subckt":
            if ports is not None:
                raise ReduceError(f"{here}: a second .subckt")
            if len(words) < 2:
                raise ReduceError(f"{here}: .subckt without a name")
            ports = [net_of(word) for word in words[2:]]
        elif head == ".ends":
            ended = True
        elif head.startswith("x"):
            positional = [word for word in words[1:] if "=" not in word]
            if len(positional) < 2:
                raise ReduceError(f"{here}: device without nodes and model: {line!r}")
            parameters = {}
            for word in words[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    parameters[key.lower()] = number(value, here)
            devices.append(Device(words[0], positional[:-1], positional[-1], parameters))
        elif head.startswith("r"):
            if len(words) < 4:
                raise ReduceError(f"{here}: resistor without two nodes and a value: {line!r}")
            value = number(words[3], here)
            if value <= 0:
                raise ReduceError(f"{here}: resistor of {value:g} Ohm")
            resistors.append((words[1], words[2], value))
        elif head.startswith("c"):
            continue
        elif head.startswith("."):
            continue
        else:
            raise ReduceError(f"{here}: unknown element {line!r}")
    if ports is None:
        raise ReduceError(f"{where}: no .subckt")
    if not ended:
        raise ReduceError(f"{where}: no .ends")
    if not devices:
        raise ReduceError(f"{where}: no device")
    return Extraction(ports, devices, resistors)


def read_capacitance_netlist(text, where="the C netlist"):
    """(net, net, farad) of every capacitor of the netlist written without resistance."""
    capacitors = []
    found_subckt = False
    for line_number, line in spice_lines(text, where):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            found_subckt = True
        elif head.startswith("c"):
            if len(words) < 4:
                raise ReduceError(f"{where}:{line_number}: capacitor without two nodes and a value: {line!r}")
            value = number(words[3], f"{where}:{line_number}")
            if value < 0:
                raise ReduceError(f"{where}:{line_number}: capacitor of {value:g} F")
            capacitors.append((net_of(words[1]), net_of(words[2]), value))
    if not found_subckt:
        raise ReduceError(f"{where}: no .subckt")
    return capacitors


RNODE = re.compile(r'^rnode\s+"([^"]+)"\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)')


def read_pieces(text, where="the .res.ext file"):
    """{piece: (area capacitance, x, y)} from the rnode lines of Magic's .res.ext."""
    pieces = {}
    for line_number, line in enumerate(text.splitlines(), 1):
        if not line.startswith("rnode"):
            continue
        match = RNODE.match(line)
        if not match:
            raise ReduceError(f"{where}:{line_number}: unreadable rnode line {line!r}")
        try:
            capacitance, x, y = float(match.group(3)), float(match.group(4)), float(match.group(5))
        except ValueError:
            raise ReduceError(f"{where}:{line_number}: unreadable rnode line {line!r}") from None
        if not all(math.isfinite(v) for v in (capacitance, x, y)):
            raise ReduceError(f"{where}:{line_number}: rnode line with a bad value {line!r}")
        pieces[match.group(1)] = (capacitance, x, y)
    if not pieces:
        raise ReduceError(f"{where}: no rnode line")
    return pieces


class Joins:
    """Union-find over pieces; largest_ohms is the largest link merged by resistance, widest_volts the widest
    span of the first pass's drops over a set merged by them."""

    def __init__(self):
        self.parent = {}
        self.largest_ohms = 0.0
        self.widest_volts = 0.0

    def add(self, piece):
        if piece not in self.parent:
            self.parent[piece] = piece

    def find(self, piece):
        root = piece
        while self.parent[root] != root:
            root = self.parent[root]
        while self.parent[piece] != root:
            self.parent[piece], piece = root, self.parent[piece]
        return root

    def join(self, first, second, ohms=0.0):
        """Join the sets of two pieces under the first's root."""
        first_root, second_root = self.find(first), self.find(second)
        if first_root == second_root:
            return first_root
        self.parent[second_root] = first_root
        self.largest_ohms = max(self.largest_ohms, ohms)
        return first_root


@dataclass
class Result:
    ports: list
    names: dict
    devices: list
    resistors: list
    capacitors: list
    counts: dict


def merge(extraction, merge_ohms, ties=frozenset(), drops=None, spread_volts=SPREAD_VOLTS, link_volts=LINK_VOLTS):
    """Join the pieces linked through less than merge_ohms; a link between two nets fails.

    Without drops, a piece that holds an end of a device that is never merged (either end of a resistor
    unit) keeps its links, since they lie in series with the unit. With drops ({piece: volts at each
    operating point}), links are taken from the smallest drop up, and a link joins two sets only while
    the drop across the link is at most link_volts and the drops over the joined set span at most
    spread_volts, at every operating point."""
    fixed = {piece for device in extraction.devices if device.model not in MULTIPLIER for piece in device.nodes[:2]}
    if drops is not None:
        fixed = set()
    joins = Joins()
    for device in extraction.devices:
        for piece in device.nodes:
            joins.add(piece)
    for first, second, _ in extraction.resistors:
        joins.add(first)
        joins.add(second)
    for port in extraction.ports:
        joins.add(port)
    for first, second, ohms in extraction.resistors:
        if net_of(first) != net_of(second) and (net_of(first), net_of(second)) not in ties:
            raise ReduceError(f"a resistor joins {first} of one net to {second} of another")

    # a tie between shorted labels stays a resistor, so that each label keeps its own node
    candidates = [(first, second, ohms) for first, second, ohms in extraction.resistors
                  if ohms < merge_ohms and first not in fixed and second not in fixed and net_of(first) == net_of(second)]
    if drops is None:
        for first, second, ohms in candidates:
            joins.join(first, second, ohms)
        return joins

    def drop(piece):
        if piece not in drops:
            raise ReduceError(f"no drop for the piece {piece}")
        return drops[piece]

    span = {}
    candidates.sort(key=lambda link: (max(abs(a - b) for a, b in zip(drop(link[0]), drop(link[1]))), link[:2]))
    for first, second, ohms in candidates:
        one, other = joins.find(first), joins.find(second)
        if one == other:
            continue
        if any(abs(a - b) > link_volts for a, b in zip(drop(first), drop(second))):
            continue
        low_one, high_one = span.get(one, (drop(first), drop(first)))
        low_other, high_other = span.get(other, (drop(second), drop(second)))
        low = [min(a, b) for a, b in zip(low_one, low_other)]
        high = [max(a, b) for a, b in zip(high_one, high_other)]
        if any(top - bottom > spread_volts for bottom, top in zip(low, high)):
            continue
        root = joins.join(first, second, ohms)
        span.pop(one, None)
        span.pop(other, None)
        span[root] = (low, high)
        joins.widest_volts = max(joins.widest_volts, *(top - bottom for bottom, top in zip(low, high)))
    return joins


def strip(links, joins, active):
    """Merge every piece that hangs from one link and touches no DC terminal into its neighbour, over and over.

    Such a link carries no DC current, so the merge is exact at DC. active holds the nodes with a drain,
    a source, a resistor end or a label. Returns the largest resistance merged."""
    largest = 0.0
    queue = [node for node, neighbours in links.items() if len(neighbours) == 1 and node not in active]
    while queue:
        node = queue.pop()
        if node not in links or len(links[node]) != 1 or node in active:
            continue
        (neighbour, conductance), = links.pop(node).items()
        del links[neighbour][node]
        largest = max(largest, 1.0 / conductance)
        joins.join(neighbour, node)
        if len(links[neighbour]) == 1 and neighbour not in active:
            queue.append(neighbour)
    return largest


def eliminate(links, kept):
    """Eliminate, star to mesh, every node outside kept whose removal does not add links.

    links maps each node to {neighbour: conductance}. Returns {eliminated node: node it hands its
    capacitance to}, the neighbour of largest conductance when it went, and the number of links that
    came out weaker than DROP_OHMS and were dropped."""
    handed = {}
    dropped = 0

    def added(node):
        neighbours = list(links[node])
        new = 0
        for i, first in enumerate(neighbours):
            row = links[first]
            for second in neighbours[i + 1:]:
                if second not in row:
                    new += 1
        return new - len(neighbours)

    queue = [(len(links[node]), node) for node in links if node not in kept]
    heapq.heapify(queue)
    while queue:
        degree, node = heapq.heappop(queue)
        if node in handed or node not in links or degree != len(links[node]):
            continue
        # a piece of metal on its own keeps its node, to carry its capacitance
        if degree == 0 or (degree > 3 and added(node) > 0):
            continue
        neighbours = links.pop(node)
        total = sum(neighbours.values())
        names = list(neighbours)
        for neighbour in names:
            del links[neighbour][node]
        for i, first in enumerate(names):
            for second in names[i + 1:]:
                conductance = neighbours[first] * neighbours[second] / total
                if second not in links[first] and conductance * DROP_OHMS < 1.0:
                    dropped += 1
                    continue
                links[first][second] = links[first].get(second, 0.0) + conductance
                links[second][first] = links[second].get(first, 0.0) + conductance
        handed[node] = max(names, key=lambda name: (neighbours[name], name))
        for neighbour in names:
            if neighbour not in kept:
                heapq.heappush(queue, (len(links[neighbour]), neighbour))
    return handed, dropped


def device_key(device, model_nodes):
    """What two devices must share to be one instance, and whether this one's symmetric ends were swapped."""
    nodes = list(model_nodes)
    swapped = False
    pair = SYMMETRIC.get(device.model)
    if pair and nodes[pair[0]] > nodes[pair[1]]:
        nodes[pair[0]], nodes[pair[1]] = nodes[pair[1]], nodes[pair[0]]
        swapped = True
    shape = tuple(sorted((key, value) for key, value in device.parameters.items()
                         if key not in AVERAGED and key not in ("m", "mult", "mf")))
    return (device.model, tuple(nodes), shape), swapped


def merge_devices(devices, node_of):
    """Devices on the same nodes with the same model and size, as one instance with m = N."""
    groups = {}
    order = []
    for device in devices:
        if any(key in device.parameters for key in ("m", "mult", "mf")):
            raise ReduceError(f"{device.name} already carries a repeat count")
        nodes = [node_of(piece) for piece in device.nodes]
        key, swapped = device_key(device, nodes)
        if device.model not in MULTIPLIER:
            key += (device.name,)
        parameters = dict(device.parameters)
        if swapped:
            for first, second in SWAPPED_PARAMETERS:
                parameters[first], parameters[second] = parameters.get(second, 0.0), parameters.get(first, 0.0)
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append((device, parameters, swapped))
    merged = []
    for key in order:
        members = groups[key]
        model, nodes = key[:2]
        first = members[0][1]
        parameters = {}
        for name in first:
            values = [parameters_.get(name, 0.0) for _, parameters_, _ in members]
            parameters[name] = sum(values) / len(values) if name in AVERAGED else first[name]
        merged.append(Device(members[0][0].name, list(nodes), model, parameters, len(members),
                             [(device.name, swapped) for device, _, swapped in members]))
    return merged


def read_shorted(text, where="the list of shorted ports"):
    """Pairs of labels that Magic found shorted, one pair a line."""
    pairs = []
    for line_number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise ReduceError(f"{where}:{line_number}: not two labels: {line!r}")
        if tuple(words) not in pairs:
            pairs.append(tuple(words))
    return pairs


def tie_shorted(extraction, shorted):
    """Tie each label of a shorted pair that no element names to the other, by the extraction's least resistance.

    Magic names the joined net after one of the labels and leaves the other a port of nothing."""
    used = {piece for device in extraction.devices for piece in device.nodes}
    used |= {piece for first, second, _ in extraction.resistors for piece in (first, second)}
    least = min((ohms for _, _, ohms in extraction.resistors), default=1e-3)
    for first, second in shorted:
        for label in (first, second):
            if label not in extraction.ports:
                raise ReduceError(f"the shorted label {label} is no port of the extraction")
        for lone, other in ((first, second), (second, first)):
            if lone not in used and other in used:
                extraction.resistors.append((lone, other, least))
                used.add(lone)


def reduce(extraction, capacitors, pieces, port_order, merge_ohms=MERGE_OHMS, shorted=(), drops=None,
           spread_volts=SPREAD_VOLTS, link_volts=LINK_VOLTS):
    """The compact network: merged pieces, eliminated nodes, merged devices, spread capacitance."""
    missing = [port for port in port_order if port not in extraction.ports]
    if missing:
        raise ReduceError(f"the extraction has no label for the ports {', '.join(missing)}")
    tie_shorted(extraction, shorted)
    ties = {pair for first, second in shorted for pair in ((first, second), (second, first))}
    joins = merge(extraction, merge_ohms, ties, drops, spread_volts, link_volts)

    # links between merged nodes, parallel links summed
    links = defaultdict(dict)
    for first, second, ohms in extraction.resistors:
        first, second = joins.find(first), joins.find(second)
        if first == second:
            continue
        links[first][second] = links[first].get(second, 0.0) + 1.0 / ohms
        links[second][first] = links[second].get(first, 0.0) + 1.0 / ohms
    for piece in joins.parent:
        links.setdefault(joins.find(piece), {})

    # devices, ports and labels hold their nodes
    labels = set(extraction.ports)
    active = {joins.find(label) for label in labels}
    for device in extraction.devices:
        passive = PASSIVE.get(device.model, ())
        active |= {joins.find(piece) for index, piece in enumerate(device.nodes) if index not in passive}
    stripped = strip(links, joins, active)
    kept = {joins.find(piece) for device in extraction.devices for piece in device.nodes}
    kept |= {joins.find(label) for label in labels}
    handed, dropped = eliminate(links, kept)

    result = finish(extraction, capacitors, pieces, port_order, joins, links, handed, shorted)
    result.counts.update({"largest_stripped_ohms": stripped, "dropped_links": dropped})
    return result


def finish(extraction, capacitors, pieces, port_order, joins, links, handed, shorted):
    """Names, merged devices, resistors and capacitors of a reduced network."""
    labels = set(extraction.ports)

    def node_of(piece):
        node = joins.find(piece)
        while node in handed:
            node = handed[node]
        return node

    # names: a label's net on its own piece, its other nodes NET__1, NET__2 and so on
    names = {}
    for label in labels:
        node = node_of(label)
        if node in names and names[node] != label:
            raise ReduceError(f"labels {names[node]} and {label} share one node")
        names[node] = label
    counters = defaultdict(int)
    for node in sorted(links, key=lambda node: (net_of(node), node)):
        if node in names:
            continue
        net = net_of(node)
        counters[net] += 1
        names[node] = f"{net}__{counters[net]}"

    devices = merge_devices(extraction.devices, node_of)
    resistors = []
    for first in sorted(links, key=names.get):
        for second, conductance in sorted(links[first].items(), key=lambda item: names[item[0]]):
            if names[first] < names[second]:
                resistors.append((names[first], names[second], 1.0 / conductance))

    supplies = {net_of(device.nodes[3]) for device in extraction.devices if device.model in FETS}
    capacitance = spread_capacitance(capacitors, pieces, joins, node_of, names, supplies)
    counts = {
        "largest_merged_ohms": joins.largest_ohms,
        "widest_span_volts": joins.widest_volts,
        "pieces": len(joins.parent),
        "input_resistors": len(extraction.resistors),
        "input_devices": len(extraction.devices),
        "nodes": len(links),
        "resistors": len(resistors),
        "devices": len(devices),
        "capacitors": len(capacitance),
        "shorted": [f"{first}-{second}" for first, second in shorted],
    }
    return Result(list(port_order), names, devices, resistors, capacitance, counts)


def piece_drops(extraction, currents):
    """{piece: [volts at each operating point]} along every net, from the currents that the devices draw.

    currents maps a device to [{terminal index: amperes into the device there}] for each operating point.
    Each net is solved on its own, every connected part of it from its label piece or its first piece,
    so only differences within a part mean anything."""
    from scipy.sparse import coo_matrix
    from scipy.sparse.csgraph import connected_components
    from scipy.sparse.linalg import spsolve

    count = len(next(iter(currents.values()))) if currents else 0
    by_net = defaultdict(set)
    for device in extraction.devices:
        for piece in device.nodes:
            by_net[net_of(piece)].add(piece)
    for first, second, _ in extraction.resistors:
        by_net[net_of(first)].add(first)
        by_net[net_of(second)].add(second)
    for port in extraction.ports:
        by_net[net_of(port)].add(port)
    links = defaultdict(list)
    for first, second, ohms in extraction.resistors:
        if net_of(first) == net_of(second):
            links[net_of(first)].append((first, second, 1.0 / ohms))
    injected = defaultdict(lambda: [0.0] * count)
    for device in extraction.devices:
        if device.name not in currents:
            raise ReduceError(f"no current for the device {device.name}")
        for point, terminals in enumerate(currents[device.name]):
            for index, amperes in terminals.items():
                injected[device.nodes[index]][point] -= amperes

    drops = {}
    for net, members in by_net.items():
        order = sorted(members, key=lambda piece: (piece != net, piece))
        index = {piece: position for position, piece in enumerate(order)}
        size = len(order)
        if not links[net]:
            drops.update({piece: [0.0] * count for piece in order})
            continue
        rows, cols, values = [], [], []
        for first, second, conductance in links[net]:
            i, j = index[first], index[second]
            rows += [i, j, i, j]
            cols += [i, j, j, i]
            values += [conductance, conductance, -conductance, -conductance]
        matrix = coo_matrix((values, (rows, cols)), shape=(size, size)).tocsr()
        parts, label = connected_components(matrix, directed=False)
        grounded = {}
        for position in range(size):
            grounded.setdefault(label[position], position)
        free = np.array([position for position in range(size) if grounded[label[position]] != position])
        volts = np.zeros((size, count))
        if free.size:
            reduced = matrix[free][:, free].tocsc()
            for point in range(count):
                current = np.array([injected[order[position]][point] if order[position] in injected else 0.0
                                    for position in free])
                solution = spsolve(reduced, current)
                volts[free, point] = np.atleast_1d(solution)
        for position, piece in enumerate(order):
            drops[piece] = list(volts[position])
    return drops


def spread_capacitance(capacitors, pieces, joins, node_of, names, supplies):
    """Each net's capacitance over its nodes by their share of its area capacitance.

    A capacitor to a supply (a net that holds MOS bodies) is split over the nodes of its other net by their
    shares, and one between two other nets over the nodes of the net that has fewer; each part goes to the
    nearest node of the far net."""
    weight = defaultdict(float)
    moment = defaultdict(lambda: [0.0, 0.0, 0.0])
    by_net = defaultdict(set)
    for piece in joins.parent:
        node = node_of(piece)
        by_net[net_of(piece)].add(node)
        if piece in pieces:
            capacitance, x, y = pieces[piece]
            # Magic gives a piece now and then a small negative share; it then takes none
            weight[node] += max(capacitance, 0.0)
            moment[node][0] += 1.0
            moment[node][1] += x
            moment[node][2] += y

    def place(node):
        count, x, y = moment[node]
        return (x / count, y / count) if count else (0.0, 0.0)

    def shares(net):
        nodes = sorted(by_net[net], key=names.get)
        total = sum(weight[node] for node in nodes)
        if total > 0:
            return [(node, weight[node] / total) for node in nodes if weight[node] > 0]
        return [(node, 1.0 / len(nodes)) for node in nodes]

    result = defaultdict(float)
    for first, second, farad in capacitors:
        for net in (first, second):
            if net not in by_net:
                raise ReduceError(f"a capacitor names the net {net}, which the RC extraction lacks")
        if (first in supplies) != (second in supplies):
            near, far = (second, first) if first in supplies else (first, second)
        elif len(by_net[first]) <= len(by_net[second]):
            near, far = first, second
        else:
            near, far = second, first
        others = sorted(by_net[far], key=names.get)
        places = np.array([place(other) for other in others])
        for node, share in shares(near):
            distance = ((places - np.array(place(node))) ** 2).sum(axis=1)
            other = others[int(np.argmin(distance))]
            if other != node:
                result[tuple(sorted((names[node], names[other])))] += farad * share
    return sorted((first, second, farad) for (first, second), farad in result.items())


def format_value(value):
    return f"{value:.6g}"


def write(result, title="vga"):
    """The reduced network as one .subckt with the schematic's port order."""
    lines = [f"* {title}, Magic's RC extraction reduced by alegainsizer reduce (generated, not edited)"]
    if result.counts.get("first_pass_only"):
        lines.append(f"* merged by resistance alone: {result.counts['first_pass_only']}")
    lines.append(f".subckt {title} {' '.join(result.ports)}")
    for device in result.devices:
        nodes = " ".join(result.names[node] for node in device.nodes)
        parameters = " ".join(f"{key}={format_value(value)}" for key, value in device.parameters.items())
        if device.count > 1:
            multiplier = MULTIPLIER.get(device.model)
            if multiplier is None:
                raise ReduceError(f"{device.name}: no repeat parameter known for {device.model}")
            parameters += f" m={device.count} {multiplier}={device.count}"
        lines.append(f"{device.name} {nodes} {device.model} {parameters}".rstrip())
    for index, (first, second, ohms) in enumerate(result.resistors):
        lines.append(f"R{index} {first} {second} {format_value(ohms)}")
    for index, (first, second, farad) in enumerate(result.capacitors):
        lines.append(f"C{index} {first} {second} {format_value(farad)}")
    lines.append(f".ends {title}")
    return "\n".join(lines) + "\n"


def schematic_ports(text, cell, where="the schematic"):
    """Port order of a .subckt of the schematic netlist."""
    for _, line in spice_lines(text, where):
        words = line.split()
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            return words[2:]
    raise ReduceError(f"{where}: no .subckt {cell}")


def read_file(path, what):
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ReduceError(f"{what} {path} is missing") from None
    if not text.strip():
        raise ReduceError(f"{what} {path} is empty")
    return text


CURRENTS_DECK = """* currents of the first reduction at both ends of the window, for the drops along each net (alegainsizer reduce)
{models}
.option rshunt=1e12 itl1=500 gminsteps=0
.include {netlist}
vdd VDD 0 {vdd}
vref VREF 0 {vref}
vctrl VCTRL 0 {low}
vinp INP 0 {vcm}
vinn INN 0 {vcm}
cloadp OUTP 0 1p
cloadn OUTN 0 1p
xdut VDD 0 INP INN OUTP OUTN VCTRL VREF {cell}
.nodeset v(xdut.out1p)={vcm} v(xdut.out1n)={vcm} v(xdut.out2p)={vcm} v(xdut.out2n)={vcm} v(OUTP)={vcm} v(OUTN)={vcm}
+ v(xdut.xxloop_ainp)={vcm} v(xdut.xxloop_ainn)={vcm} v(xdut.xxloop_aoutp)=1.14 v(xdut.xxloop_aoutn)=1.14
.control
{points}
.endc
.end
"""


def probes(devices):
    """{device: the ngspice vector of its current} for the MOS fingers' drains and the resistor units."""
    found = {}
    for device in devices:
        name = device.name.lower()
        if device.model in FETS:
            found[device.name] = f"@m.xdut.{name}.m{device.model}[id]"
        elif RESISTOR.match(device.model):
            found[device.name] = f"@r.xdut.{name}.x0.rend1[i]"
    return found


def first_currents(result, netlist, folder, vdd=1.8, vcm=1.2, vref=1.2, cell="vga"):
    """[{instance: amperes}] of the first reduction at each operating point, with every node inside the supply."""
    from . import ngspice, post

    vectors = probes(result.devices)
    points = []
    for index, vctrl in enumerate(OPERATING_POINTS):
        points += [f"alter vctrl dc = {vctrl}", "op", f"write point_{index}.raw", f'echo "point = {index}"']
        points += [f"print {vector}" for vector in vectors.values()]
    deck = CURRENTS_DECK.format(models="\n".join(ngspice.corner_models("tt")), netlist=Path(netlist).resolve(),
                                vdd=vdd, vref=vref, vcm=vcm, low=OPERATING_POINTS[0], cell=cell,
                                points="\n".join(points))
    try:
        output = ngspice.run(folder, deck, "currents.sp")
    except ngspice.SpiceError as problem:
        raise ReduceError(f"the first reduction's operating point failed: {problem}") from None
    found = []
    for index in range(len(OPERATING_POINTS)):
        problem = post.outside_supply(Path(folder) / f"point_{index}.raw", ReduceError)
        if problem:
            raise ReduceError(f"the first reduction's operating point is false: {problem}")
        part = output.split(f"point = {index}", 1)
        if len(part) != 2:
            raise ReduceError(f"{folder}: no currents of point {index}")
        values = {}
        for name, vector in vectors.items():
            match = re.search(rf"^{re.escape(vector)} = (\S+)", part[1], re.MULTILINE | re.IGNORECASE)
            if not match:
                raise ReduceError(f"{folder}: no {vector} at point {index}")
            values[name] = number(match.group(1), f"{folder}: {vector}")
        found.append(values)
    return found


def finger_currents(result, extraction, instance_currents):
    """{finger: [{terminal: amperes into it}]}: each merged instance's drain current shared by its fingers."""
    owner = {}
    for device in result.devices:
        for name, swapped in device.members or [(device.name, False)]:
            owner[name] = (device, swapped)
    found = {}
    for finger in extraction.devices:
        device, swapped = owner[finger.name]
        points = []
        for values in instance_currents:
            if finger.model in FETS:
                share = values[device.name] / device.count
                points.append({0: -share, 2: share} if swapped else {0: share, 2: -share})
            elif RESISTOR.match(finger.model):
                points.append({0: values[device.name], 1: -values[device.name]})
            elif finger.model in MULTIPLIER:
                points.append({})
            else:
                raise ReduceError(f"{finger.name}: no current known for {finger.model}")
        found[finger.name] = points
    return found


def run(rc_path, c_path, res_ext_path, schematic_path, out_path, cell="vga", merge_ohms=MERGE_OHMS, shorted_path=None,
        second_ohms=SECOND_OHMS, spread_volts=SPREAD_VOLTS, link_volts=LINK_VOLTS):
    extraction = read_resistance_netlist(read_file(rc_path, "the RC netlist"), str(rc_path))
    capacitors = read_capacitance_netlist(read_file(c_path, "the C netlist"), str(c_path))
    pieces = read_pieces(read_file(res_ext_path, "the .res.ext file"), str(res_ext_path))
    ports = schematic_ports(read_file(schematic_path, "the schematic"), cell, str(schematic_path))
    shorted = read_shorted(Path(shorted_path).read_text(), str(shorted_path)) if shorted_path else []

    # the first pass merges by resistance alone; its operating points give the currents whose drops
    # along each net decide the second pass's merges
    first = reduce(extraction, capacitors, pieces, ports, merge_ohms, shorted)
    folder = Path(out_path).parent / f"{Path(out_path).stem}.first"
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{cell}.spice").write_text(write(first, cell))
    try:
        instance_currents = first_currents(first, folder / f"{cell}.spice", folder, cell=cell)
    except ReduceError as problem:
        # a layout with a fault has no sound operating point, and still needs a netlist
        first.counts["first_devices"] = first.counts["devices"]
        first.counts["first_pass_only"] = str(problem)
        result = first
    else:
        drops = piece_drops(extraction, finger_currents(first, extraction, instance_currents))
        result = reduce(extraction, capacitors, pieces, ports, second_ohms, shorted, drops, spread_volts, link_volts)
        result.counts["first_devices"] = first.counts["devices"]
    Path(out_path).parent.mkdir(parents=True, exist_ok=True)
    Path(out_path).write_text(write(result, cell))
    total = sum(farad for _, _, farad in capacitors)
    kept = sum(farad for _, _, farad in result.capacitors)
    return result, total, kept
