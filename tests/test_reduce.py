import math
import re
import shutil

import numpy as np
import pytest

from alegainsizer import ngspice, reduce

NFET = "sky130_fd_pr__nfet_01v8"
PORTS = "VDD VSS INP INN OUTP OUTN VCTRL VREF"


def finger(name, d, g, s, b, w=2, l=0.5):
    return f"{name} {d} {g} {s} {b} {NFET} ad=0.58 pd=4.58 as=0.58 ps=4.58 w={w} l={l}"


def rc_text(devices, resistors, ports=PORTS):
    lines = ["* NGSPICE file created from vga.ext - technology: sky130A", "", f".subckt vga {ports}"]
    lines += devices
    lines += [f"R{index} {first} {second} {ohms!r}" for index, (first, second, ohms) in enumerate(resistors)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def pieces_text(pieces):
    lines = ["scale 1000 1 500000"]
    lines += [f'rnode "{name}" 0 {capacitance} {x} {y} 0' for name, (capacitance, x, y) in pieces.items()]
    return "\n".join(lines) + "\n"


def c_text(capacitors):
    lines = ["* NGSPICE file created from vga.ext - technology: sky130A", f".subckt vga {PORTS}"]
    lines += [f"C{index} {first} {second} {farad}" for index, (first, second, farad) in enumerate(capacitors)]
    lines.append(".ends")
    return "\n".join(lines) + "\n"


def reduced(devices, resistors, capacitors=(), pieces=None, merge_ohms=reduce.MERGE_OHMS):
    extraction = reduce.read_resistance_netlist(rc_text(devices, resistors))
    found = reduce.read_pieces(pieces_text(pieces or {"VSS": (1.0, 0, 0)}))
    return reduce.reduce(extraction, list(capacitors), found, PORTS.split(), merge_ohms)


def resistance(result, first, second):
    """Resistance between two named nodes of a reduced network, every other node left open."""
    nodes = sorted({name for link in result.resistors for name in link[:2]})
    index = {name: position for position, name in enumerate(nodes)}
    matrix = np.zeros((len(nodes), len(nodes)))
    for a, b, ohms in result.resistors:
        i, j = index[a], index[b]
        matrix[i, i] += 1 / ohms
        matrix[j, j] += 1 / ohms
        matrix[i, j] -= 1 / ohms
        matrix[j, i] -= 1 / ohms
    ground = index[second]
    keep = [position for position in range(len(nodes)) if position != ground]
    current = np.zeros(len(keep))
    current[keep.index(index[first])] = 1.0
    return float(np.linalg.solve(matrix[np.ix_(keep, keep)], current)[keep.index(index[first])])


def link(result, first, second):
    for a, b, ohms in result.resistors:
        if {a, b} == {first, second}:
            return ohms
    raise AssertionError(f"no link between {first} and {second}")


# well above the merge bound, so that only the elimination acts
UNIT = 10 * reduce.MERGE_OHMS


def net_nodes(result, net):
    return sorted(name for name in result.names.values() if reduce.net_of(name.split("__")[0]) == net)


# devices hold the end pieces; the pieces between them are eliminated exactly

def test_ladder_between_two_terminals():
    chain = [("OUTP", "OUTP.n1", 3.0 * UNIT), ("OUTP.n1", "OUTP.n2", 5.0 * UNIT), ("OUTP.n2", "OUTP.n3", 7.5 * UNIT),
             ("OUTP.n3", "OUTP.t2", 11.0 * UNIT)]
    result = reduced([finger("X0", "OUTP", "INP", "VSS", "VSS"), finger("X1", "OUTP.t2", "INN", "VSS", "VSS")],
                     chain)
    assert net_nodes(result, "OUTP") == ["OUTP", "OUTP__1"]
    assert math.isclose(link(result, "OUTP", "OUTP__1"), 26.5 * UNIT, rel_tol=1e-9)


def test_rung_ladder_matches_the_schur_complement():
    # rails OUTP - n1 - n2 - n3 - t2 with every inner node tied to a third terminal t3 through a rung
    rail = [("OUTP", "OUTP.n1", 2.0 * UNIT), ("OUTP.n1", "OUTP.n2", 3.0 * UNIT), ("OUTP.n2", "OUTP.n3", 4.0 * UNIT),
            ("OUTP.n3", "OUTP.t2", 5.0 * UNIT)]
    rungs = [("OUTP.n1", "OUTP.t3", 20.0 * UNIT), ("OUTP.n2", "OUTP.t3", 30.0 * UNIT),
             ("OUTP.n3", "OUTP.t3", 40.0 * UNIT)]
    devices = [finger("X0", "OUTP", "INP", "VSS", "VSS"), finger("X1", "OUTP.t2", "INN", "VSS", "VSS"),
               finger("X2", "OUTP.t3", "VREF", "VSS", "VSS", w=3)]
    result = reduced(devices, rail + rungs)
    assert len(net_nodes(result, "OUTP")) == 3

    # the exact resistance from OUTP to t2 with t3 open, from the full conductance matrix
    nodes = ["OUTP", "OUTP.t2", "OUTP.t3", "OUTP.n1", "OUTP.n2", "OUTP.n3"]
    index = {name: position for position, name in enumerate(nodes)}
    matrix = np.zeros((6, 6))
    for a, b, ohms in rail + rungs:
        i, j = index[a], index[b]
        matrix[i, i] += 1 / ohms
        matrix[j, j] += 1 / ohms
        matrix[i, j] -= 1 / ohms
        matrix[j, i] -= 1 / ohms
    keep = [0, 2, 3, 4, 5]
    current = np.zeros(5)
    current[0] = 1.0
    expected = np.linalg.solve(matrix[np.ix_(keep, keep)], current)[0]
    far = result.names[next(device for device in result.devices if device.name == "X1").nodes[0]]
    assert math.isclose(resistance(result, "OUTP", far), expected, rel_tol=1e-9)


def test_star_becomes_its_delta():
    arms = {"OUTP": 10.0 * UNIT, "OUTP.t2": 20.0 * UNIT, "OUTP.t3": 40.0 * UNIT}
    devices = [finger("X0", "OUTP", "INP", "VSS", "VSS"), finger("X1", "OUTP.t2", "INN", "VSS", "VSS", w=3),
               finger("X2", "OUTP.t3", "VREF", "VSS", "VSS", w=4)]
    result = reduced(devices, [(piece, "OUTP.n1", ohms) for piece, ohms in arms.items()])
    assert len(net_nodes(result, "OUTP")) == 3
    assert result.counts["resistors"] == 3
    ra, rb, rc = arms.values()
    total = ra * rb + rb * rc + rc * ra
    by_device = {device.name: result.names[device.nodes[0]] for device in result.devices}
    first, second, third = (by_device[name] for name in ("X0", "X1", "X2"))
    assert math.isclose(link(result, first, second), total / rc, rel_tol=1e-9)
    assert math.isclose(link(result, second, third), total / ra, rel_tol=1e-9)
    assert math.isclose(link(result, first, third), total / rb, rel_tol=1e-9)


# the merge bound

@pytest.mark.parametrize("ohms, merged", [(reduce.MERGE_OHMS * 0.999, True), (reduce.MERGE_OHMS * 1.001, False)])
def test_merge_bound(ohms, merged):
    devices = [finger("X0", "OUTP", "INP", "VSS", "VSS"), finger("X1", "OUTP.t2", "INN", "VSS", "VSS", w=3)]
    result = reduced(devices, [("OUTP", "OUTP.t2", ohms)])
    assert (net_nodes(result, "OUTP") == ["OUTP"]) is merged
    assert (result.counts["resistors"] == 0) is merged
    assert math.isclose(result.counts["largest_merged_ohms"], ohms if merged else 0.0, rel_tol=1e-12)


@pytest.mark.parametrize("scale, kept", [(0.99, True), (1.01, False)])
def test_a_link_weaker_than_the_drop_bound_is_dropped(scale, kept):
    # two equal arms through one eliminated piece give a link of twice their resistance
    arm = scale * reduce.DROP_OHMS / 2
    devices = [finger("X0", "OUTP", "INP", "VSS", "VSS"), finger("X1", "OUTP.t2", "INN", "VSS", "VSS", w=3)]
    result = reduced(devices, [("OUTP", "OUTP.n1", arm), ("OUTP.n1", "OUTP.t2", arm)])
    assert result.counts["dropped_links"] == (0 if kept else 1)
    assert result.counts["resistors"] == (1 if kept else 0)
    if kept:
        assert math.isclose(result.resistors[0][2], 2 * arm, rel_tol=1e-9)


@pytest.mark.parametrize("spread, merged", [(0.999, True), (1.001, False)])
def test_a_merge_waits_on_the_drop_across_it(spread, merged):
    # the link is well under the resistance bound, so only the drop of the first pass decides
    devices = [finger("X0", "OUTP", "INP", "VSS", "VSS"), finger("X1", "OUTP.t2", "INN", "VSS", "VSS", w=3)]
    extraction = reduce.read_resistance_netlist(rc_text(devices, [("OUTP", "OUTP.t2", reduce.MERGE_OHMS / 2)]))
    drops = {piece: [0.0, 0.0] for piece in ("OUTP", "OUTP.t2", "INP", "INN", "VSS", "VDD", "OUTN", "VCTRL", "VREF")}
    drops["OUTP.t2"] = [0.0, spread * reduce.LINK_VOLTS]
    result = reduce.reduce(extraction, [], {}, PORTS.split(), drops=drops)
    assert (net_nodes(result, "OUTP") == ["OUTP"]) is merged


def test_a_merged_set_keeps_its_span_under_the_bound():
    # three pieces in a row, each link's drop within its bound and 0.6 of the span bound: two join, one stays
    step = 0.6 * reduce.SPREAD_VOLTS
    devices = [finger("X0", "OUTP", "INP", "VSS", "VSS"), finger("X1", "OUTP.t2", "INN", "VSS", "VSS", w=3),
               finger("X2", "OUTP.t3", "VREF", "VSS", "VSS", w=4)]
    links = [("OUTP", "OUTP.t2", 1.0), ("OUTP.t2", "OUTP.t3", 1.0)]
    extraction = reduce.read_resistance_netlist(rc_text(devices, links))
    drops = {piece: [0.0] for piece in ("INP", "INN", "VSS", "VDD", "OUTN", "VCTRL", "VREF")}
    drops.update({"OUTP": [0.0], "OUTP.t2": [step], "OUTP.t3": [2 * step]})
    result = reduce.reduce(extraction, [], {}, PORTS.split(), drops=drops, link_volts=step)
    assert len(net_nodes(result, "OUTP")) == 2
    assert result.counts["widest_span_volts"] == pytest.approx(step)


def test_drops_along_a_chain():
    # 10 uA leaves the far end's drain through 3 and 5 Ohm to the label piece
    devices = [finger("X0", "OUTP.t2", "INP", "VSS", "VSS")]
    extraction = reduce.read_resistance_netlist(rc_text(devices, [("OUTP", "OUTP.n1", 3.0),
                                                                  ("OUTP.n1", "OUTP.t2", 5.0)]))
    currents = {"X0": [{0: 10e-6, 2: -10e-6}]}
    drops = reduce.piece_drops(extraction, currents)
    assert drops["OUTP"] == [0.0]
    assert drops["OUTP.n1"][0] == pytest.approx(-30e-6, rel=1e-9)
    assert drops["OUTP.t2"][0] == pytest.approx(-80e-6, rel=1e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_a_merged_current_is_shared_with_each_finger_sense(order):
    devices = [f"X0 OUTP VREF VSS VSS {NFET} w=2 l=0.5", f"X1 VSS VREF OUTP VSS {NFET} w=2 l=0.5"][::order]
    extraction = reduce.read_resistance_netlist(rc_text(devices, []))
    first = reduce.reduce(extraction, [], {}, PORTS.split())
    (merged,) = first.devices
    currents = reduce.finger_currents(first, extraction, [{merged.name: 8e-6}])
    drain = first.names[merged.nodes[0]]
    for finger in extraction.devices:
        into_own_drain = currents[finger.name][0][0]
        own_drain = finger.nodes[0]
        assert abs(into_own_drain) == pytest.approx(4e-6)
        assert (into_own_drain > 0) is (own_drain == drain)


def test_a_device_without_a_current_fails():
    extraction = reduce.read_resistance_netlist(rc_text([finger("X0", "OUTP", "INP", "VSS", "VSS")], []))
    with pytest.raises(reduce.ReduceError, match="no current"):
        reduce.piece_drops(extraction, {})


def test_a_link_between_two_nets_fails():
    with pytest.raises(reduce.ReduceError, match="joins"):
        reduced([finger("X0", "OUTP", "INP", "VSS", "VSS")], [("OUTP", "OUTN", 5.0)])


# fingers

def pair_devices(first_drain, second_drain):
    return [finger("X0", first_drain, "INP", "VSS", "VSS"), finger("X1", second_drain, "INP", "VSS", "VSS")]


@pytest.mark.parametrize("order", [1, -1])
def test_fingers_on_the_same_nodes_merge_with_mult(order):
    devices = pair_devices("OUTP", "OUTP.t2")[::order]
    result = reduced(devices, [("OUTP", "OUTP.t2", reduce.MERGE_OHMS / 10)])
    assert len(result.devices) == 1
    text = reduce.write(result)
    line = next(line for line in text.splitlines() if line.startswith("X"))
    assert " m=2 " in line + " " and line.endswith("mult=2")


@pytest.mark.parametrize("order", [1, -1])
def test_fingers_on_different_nodes_stay_apart(order):
    devices = pair_devices("OUTP", "OUTP.t2")[::order]
    result = reduced(devices, [("OUTP", "OUTP.t2", reduce.MERGE_OHMS * 10)])
    assert len(result.devices) == 2
    assert "m=" not in reduce.write(result)


def test_fingers_with_drain_and_source_exchanged_merge_with_their_areas():
    devices = [f"X0 OUTP VREF VSS VSS {NFET} ad=1 pd=4 as=0.5 ps=3 w=2 l=0.5",
               f"X1 VSS VREF OUTP VSS {NFET} ad=0.5 pd=3 as=1 ps=4 w=2 l=0.5"]
    result = reduced(devices, [])
    assert len(result.devices) == 1
    device = result.devices[0]
    assert device.count == 2
    drain = result.names[device.nodes[0]]
    area = device.parameters["ad"] if drain == "OUTP" else device.parameters["as"]
    assert area == pytest.approx(1.0)


def test_unequal_finger_areas_are_averaged():
    devices = [f"X0 OUTP VREF VSS VSS {NFET} ad=1 pd=4 as=0 ps=0 w=2 l=0.5",
               f"X1 OUTP VREF VSS VSS {NFET} ad=1 pd=4 as=1 ps=4 w=2 l=0.5"]
    device = reduced(devices, []).devices[0]
    assert device.parameters["as"] == pytest.approx(0.5)
    assert device.parameters["ps"] == pytest.approx(2.0)


def test_resistor_units_in_parallel_stay_apart():
    devices = [finger("X0", "OUTP", "INP", "VSS", "VSS"),
               "X1 OUTP VREF VSS sky130_fd_pr__res_xhigh_po_0p69 l=3.8",
               "X2 OUTP VREF VSS sky130_fd_pr__res_xhigh_po_0p69 l=3.8"]
    result = reduced(devices, [])
    assert len(result.devices) == 3


def test_a_gate_branch_is_merged_and_a_drain_branch_kept():
    # each gate piece hangs from the poly by one link and carries no DC current; the drain pieces hang the same way
    devices = [finger("X0", "OUTP.t1", "INP.t1", "VSS", "VSS"), finger("X1", "OUTP.t2", "INP.t2", "VSS", "VSS")]
    ohms = 10.0 * reduce.MERGE_OHMS
    resistors = [("INP.t1", "INP.n1", ohms), ("INP.t2", "INP.n1", ohms), ("INP.n1", "INP", ohms),
                 ("OUTP.t1", "OUTP.n1", ohms), ("OUTP.t2", "OUTP.n1", ohms), ("OUTP.n1", "OUTP", ohms)]
    result = reduced(devices, resistors)
    gates = {result.names[device.nodes[1]] for device in result.devices}
    drains = {result.names[device.nodes[0]] for device in result.devices}
    assert gates == {"INP"}
    assert len(drains) == 2
    assert result.counts["largest_stripped_ohms"] == pytest.approx(ohms)


# labels and ports

def test_ports_follow_the_schematic_and_labels_keep_their_names():
    devices = [finger("X0", "OUTP.t1", "INP", "VSS", "VSS"), finger("X1", "OUTP.t2", "INN", "VSS", "VSS", w=3)]
    resistors = [("OUTP.t1", "OUTP.n1", 4.0 * reduce.MERGE_OHMS), ("OUTP.n1", "OUTP", 4.0 * reduce.MERGE_OHMS),
                 ("OUTP.n1", "OUTP.t2", 4.0 * reduce.MERGE_OHMS)]
    text = reduce.write(reduced(devices, resistors))
    assert f".subckt vga {PORTS}\n" in text
    assert re.search(r"^R\d+ OUTP OUTP__\d ", text, re.MULTILINE)


def test_a_missing_port_label_fails():
    with pytest.raises(reduce.ReduceError, match="no label"):
        extraction = reduce.read_resistance_netlist(rc_text([finger("X0", "OUTP", "INP", "VSS", "VSS")], [],
                                                            ports="VDD VSS INP"))
        reduce.reduce(extraction, [], {}, PORTS.split())


def test_a_label_without_pieces_still_gives_a_netlist():
    # a short in the layout names the joined net after one of its labels, and the other is left a port alone
    devices = [finger("X0", "OUTP", "INP", "VSS", "VSS")]
    result = reduced(devices, [("OUTP", "OUTP.n1", 0.5 * reduce.MERGE_OHMS)])
    text = reduce.write(result)
    assert f".subckt vga {PORTS}\n" in text
    assert "OUTN" in result.names.values()


def test_a_shorted_label_is_tied_to_its_net():
    devices = [finger("X0", "OUTP", "INP", "VSS", "VSS")]
    extraction = reduce.read_resistance_netlist(rc_text(devices, [("OUTP", "OUTP.n1", 0.25)]))
    result = reduce.reduce(extraction, [], {}, PORTS.split(), shorted=[("OUTP", "OUTN")])
    assert link(result, "OUTP", "OUTN") == pytest.approx(0.25)
    assert result.counts["shorted"] == ["OUTP-OUTN"]


@pytest.mark.parametrize("text", ["OUTP\n", "OUTP OUTN VDD\n"])
def test_a_garbled_list_of_shorted_ports_fails(text):
    with pytest.raises(reduce.ReduceError, match="not two labels"):
        reduce.read_shorted(text)


def test_a_shorted_label_that_is_no_port_fails():
    extraction = reduce.read_resistance_netlist(rc_text([finger("X0", "OUTP", "INP", "VSS", "VSS")], []))
    with pytest.raises(reduce.ReduceError, match="no port"):
        reduce.reduce(extraction, [], {}, PORTS.split(), shorted=[("OUTP", "a_1_2")])


# capacitance

def test_capacitance_total_is_kept():
    devices = [finger("X0", "OUTP.t1", "INP", "VSS", "VSS"), finger("X1", "OUTP.t2", "INN", "VSS", "VSS", w=3)]
    ohms = 10.0 * reduce.MERGE_OHMS
    resistors = [("OUTP.t1", "OUTP.n1", ohms), ("OUTP.n1", "OUTP.t2", ohms / 2), ("OUTP.n1", "OUTP", ohms)]
    pieces = {"OUTP.t1": (1.0, 0, 0), "OUTP.n1": (2.0, 10, 0), "OUTP.t2": (3.0, 20, 0), "OUTP": (0.0, 10, 5),
              "VSS": (1.0, 0, 0), "INP": (1.0, 0, 0)}
    capacitors = [("OUTP", "VSS", 6e-15), ("OUTP", "INP", 1.5e-15), ("INN", "VREF", 0.25e-15)]
    result = reduced(devices, resistors, capacitors, pieces)
    total = sum(farad for _, _, farad in result.capacitors)
    assert total == pytest.approx(7.75e-15, rel=1e-12)
    # n1 goes to X1's piece, its strongest link, so X1's node holds 5 of OUTP's 6 units of area capacitance
    by_device = {device.name: result.names[device.nodes[0]] for device in result.devices}
    to_ground = {tuple(sorted((a, b))): farad for a, b, farad in result.capacitors}
    assert to_ground[tuple(sorted((by_device["X1"], "VSS")))] == pytest.approx(5e-15, rel=1e-9)
    assert to_ground[tuple(sorted((by_device["X0"], "VSS")))] == pytest.approx(1e-15, rel=1e-9)


def test_a_piece_of_metal_on_its_own_keeps_its_capacitance():
    # an opened layout leaves a net of two pieces that no device touches
    devices = [finger("X0", "OUTP", "INP", "VSS", "VSS")]
    resistors = [("a_1_2", "a_1_2.n1", 2.0 * UNIT)]
    pieces = {"a_1_2": (1.0, 0, 0), "a_1_2.n1": (1.0, 5, 0), "VSS": (1.0, 0, 0)}
    result = reduced(devices, resistors, [("a_1_2", "VSS", 2e-15)], pieces)
    assert sum(farad for _, _, farad in result.capacitors) == pytest.approx(2e-15)
    assert "a_1_2" in reduce.write(result)


def test_a_capacitor_on_an_unknown_net_fails():
    with pytest.raises(reduce.ReduceError, match="lacks"):
        reduced([finger("X0", "OUTP", "INP", "VSS", "VSS")], [], [("OUTP", "a_1_2", 1e-15)])


# inputs that must fail

@pytest.mark.parametrize("which", ["rc", "c", "pieces", "schematic"])
def test_missing_and_empty_inputs_fail(tmp_path, which):
    files = {
        "rc": rc_text([finger("X0", "OUTP", "INP", "VSS", "VSS")], []),
        "c": c_text([("OUTP", "VSS", 1e-15)]),
        "pieces": pieces_text({"OUTP": (1.0, 0, 0)}),
        "schematic": f".subckt vga {PORTS}\n.ends\n",
    }
    paths = {name: tmp_path / f"{name}.txt" for name in files}
    for name, text in files.items():
        paths[name].write_text(text)
    arguments = [paths[name] for name in ("rc", "c", "pieces", "schematic")] + [tmp_path / "out.spice"]
    reduce.run(*arguments)
    assert (tmp_path / "out.spice").read_text().startswith("* vga")

    paths[which].unlink()
    with pytest.raises(reduce.ReduceError, match="missing"):
        reduce.run(*arguments)
    paths[which].write_text("\n")
    with pytest.raises(reduce.ReduceError, match="empty"):
        reduce.run(*arguments)


@pytest.mark.parametrize("text, problem", [
    (f".subckt vga {PORTS}\nR0 OUTP OUTP.n1 abc\n.ends\n", "unreadable value"),
    (f".subckt vga {PORTS}\nR0 OUTP\n.ends\n", "without two nodes"),
    (f".subckt vga {PORTS}\n{NFET}\n.ends\n", "unknown element"),
    (f".subckt vga {PORTS}\nX0 OUTP INP VSS VSS {NFET} w=2 l=0.5\n", "no .ends"),
    ("X0 OUTP INP VSS VSS nfet w=2 l=0.5\n", "no .subckt"),
    (f".subckt vga {PORTS}\nR0 OUTP OUTP.n1 5\n.ends\n", "no device"),
    (f".subckt vga {PORTS}\nX0 OUTP INP VSS VSS {NFET} w=2 l=0.5\nR0 OUTP OUTP.n1 -5\n.ends\n", "Ohm"),
])
def test_a_garbled_rc_netlist_fails(text, problem):
    with pytest.raises(reduce.ReduceError, match=re.escape(problem)):
        reduce.read_resistance_netlist(text)


@pytest.mark.parametrize("text", ['rnode "OUTP.n1" 0 abc 1 2 0\n', 'rnode OUTP.n1 0 1 2\n', "scale 1000 1 500000\n"])
def test_a_garbled_pieces_file_fails(text):
    with pytest.raises(reduce.ReduceError):
        reduce.read_pieces(text)


def test_a_garbled_c_netlist_fails():
    with pytest.raises(reduce.ReduceError, match="unreadable value"):
        reduce.read_capacitance_netlist(f".subckt vga {PORTS}\nC0 OUTP VSS 1q\n.ends\n")
    with pytest.raises(reduce.ReduceError, match="no .subckt"):
        reduce.read_capacitance_netlist("C0 OUTP VSS 1f\n")


# mismatch of merged fingers and of resistor units in ngspice

SPICE = shutil.which("ngspice") is not None


def mismatch_deck(samples):
    library = ngspice.model_library()
    lines = ["* spread of a merged pair of fingers against two fingers", f".lib {library} tt_mm"]
    for index in range(samples):
        lines.append(f"vp{index} dp{index} 0 1.8")
        lines += [f"xa{index} dp{index} g 0 0 {NFET} w=2 l=0.5", f"xb{index} dp{index} g 0 0 {NFET} w=2 l=0.5"]
        lines.append(f"vm{index} dm{index} 0 1.8")
        lines.append(f"xm{index} dm{index} g 0 0 {NFET} w=2 l=0.5 m=2 mult=2")
    lines += ["vg g 0 0.8", ".option seed=1", ".control", "op"]
    lines += [f"print i(vp{index}) i(vm{index})" for index in range(samples)]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


@pytest.mark.skipif(not SPICE, reason="ngspice is not installed")
def test_merged_pair_draws_the_spread_of_two_fingers(tmp_path):
    samples = 100
    output = ngspice.run(tmp_path, mismatch_deck(samples))
    pair = [float(value) for value in re.findall(r"^i\(vp\d+\) = (\S+)", output, re.MULTILINE)]
    merged = [float(value) for value in re.findall(r"^i\(vm\d+\) = (\S+)", output, re.MULTILINE)]
    assert len(pair) == len(merged) == samples
    spread_pair = np.std(pair, ddof=1) / abs(np.mean(pair))
    spread_merged = np.std(merged, ddof=1) / abs(np.mean(merged))
    # two estimates of one sigma from 100 samples differ by about 10% rms; 30% is three times that
    assert spread_merged == pytest.approx(spread_pair, rel=0.3)
    # without mult the merged pair would draw one finger's spread, sqrt(2) wider
    assert spread_merged < spread_pair * 1.2


@pytest.mark.skipif(not SPICE, reason="ngspice is not installed")
def test_ngspice_ignores_m_on_a_resistor_unit(tmp_path):
    library = ngspice.model_library()
    deck = "\n".join([
        "* m on the res_xhigh_po subcircuit", f".lib {library} tt",
        "v1 a 0 1", "x1 a 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=3.8 m=2 mult=2",
        "v2 b 0 1", "x2 b 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=3.8",
        "x3 b 0 0 sky130_fd_pr__res_xhigh_po_0p69 l=3.8",
        ".control", "op", "print i(v1) i(v2)", ".endc", ".end"]) + "\n"
    output = ngspice.run(tmp_path, deck)
    single = float(re.search(r"^i\(v1\) = (\S+)", output, re.MULTILINE).group(1))
    double = float(re.search(r"^i\(v2\) = (\S+)", output, re.MULTILINE).group(1))
    # print keeps six digits
    assert single == pytest.approx(double / 2, rel=1e-5)
