#!/usr/bin/env python3
# ============================================================================
# reduce.py -- cheaper parasitic netlist of the extracted array
# ============================================================================

import importlib.util
import re
import sys
import tempfile
import unittest
from collections import defaultdict
from pathlib import Path

# The array bench's netlist readers serve here too. A module named array
# would shadow Python's own, so it is loaded from its path.
_spec = importlib.util.spec_from_file_location(
    "array_bench", Path(__file__).resolve().parent.parent / "benches" / "array.py")
array_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(array_bench)
ReduceError = array_bench.BenchError
value_of = array_bench.value_of
logical_lines = array_bench.logical_lines
read = array_bench.read_text

USAGE = """\
usage: reduce.py FULL OUT              high supply resistors cut, coupling capacitors grounded
       reduce.py leaves FULL OUT       high supply resistors cut, supply terminals hung as leaves
       reduce.py rename RAW FULL OUT   Magic's own rc netlist with the net names of FULL
       reduce.py check FULL OUT        largest change of a supply terminal's resistance to its port
       reduce.py test                  unit tests"""

CELL = "array16x16"
SUPPLIES = ("vdd", "vss")
GROUND = "vss"

# Supply resistors above this run through wells and diffusion beside a metal
# path. Each one dropped is added back if its two ends would part.
CUT_OHMS = 1e4

# A terminal joins the mesh when hanging it moves a mesh node's resistance to
# its port by more than this share.
TOLERANCE = 1e-2

LINE = re.compile(r"(r?bl|blb|r?wl)\d+$")
WORD_LINE = re.compile(r"r?wl\d+$")


# ============================================================================
# Netlist
# ============================================================================
def base(node):
    return node.split("__")[0]


def parse(text, cell=CELL):
    """Ports, devices, resistors and capacitors of the cell, each element a token list."""
    ports, devices, resistors, capacitors = None, [], [], []
    ended = False
    for line in logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if tokens[1:2] == [cell]:
                if ports is not None:
                    raise ReduceError(f"{cell} is defined twice")
                ports = tokens[2:]
            continue
        if ports is None or ended:
            continue
        if head.startswith(".ends"):
            ended = True
        elif head[0] == "x" and len(tokens) >= 6:
            devices.append(tokens)
        elif head[0] == "r" and len(tokens) == 4:
            resistors.append((tokens[1], tokens[2], value_of(tokens[3])))
        elif head[0] == "c" and len(tokens) == 4:
            capacitors.append((tokens[1], tokens[2], value_of(tokens[3])))
        else:
            raise ReduceError(f"unread line in {cell}: {line}")
    if ports is None:
        raise ReduceError(f"no .subckt {cell} in the netlist")
    if not ended:
        raise ReduceError(f".subckt {cell} has no .ends")
    for supply in SUPPLIES:
        if supply not in ports:
            raise ReduceError(f"{cell} has no port {supply}")
    return ports, devices, resistors, capacitors


# ============================================================================
# Supply mesh
# ============================================================================
def graph_of(resistors, net):
    graph = defaultdict(lambda: defaultdict(float))
    for first, second, ohms in resistors:
        if base(first) == net and base(second) == net and first != second:
            if not ohms > 0:
                raise ReduceError(f"resistor of {ohms} Ohm on {net}")
            graph[first][second] += 1 / ohms
            graph[second][first] += 1 / ohms
    return graph


def cut_high(graph, ohms=CUT_OHMS):
    """Drop resistors above ohms, and add back the lowest of them that rejoin parted pieces."""
    dropped = sorted((1 / siemens, node, other) for node in graph for other, siemens in graph[node].items()
                     if 1 / siemens > ohms and node < other)
    for _, node, other in dropped:
        del graph[node][other]
        del graph[other][node]
    parent = {}

    def root(node):
        while parent.get(node, node) != node:
            node = parent[node]
        return node

    for node in graph:
        for other in graph[node]:
            first, second = root(node), root(other)
            if first != second:
                parent[first] = second
    for resistance, node, other in dropped:
        if root(node) != root(other):
            parent[root(node)] = root(other)
            graph[node][other] += 1 / resistance
            graph[other][node] += 1 / resistance
    return len(dropped)


def port_resistance(graph, port):
    """DC resistance from every node to the port, every other node left open."""
    import numpy

    nodes = sorted(node for node in graph if node != port)
    if port not in graph:
        raise ReduceError(f"the mesh does not reach its port {port}")
    index = {node: position for position, node in enumerate(nodes)}
    laplacian = numpy.zeros((len(nodes), len(nodes)))
    for node, neighbours in graph.items():
        if node not in index:
            continue
        for other, siemens in neighbours.items():
            laplacian[index[node], index[node]] += siemens
            if other in index:
                laplacian[index[node], index[other]] -= siemens
    try:
        inverse = numpy.linalg.inv(laplacian) if nodes else laplacian
    except numpy.linalg.LinAlgError:
        raise ReduceError(f"part of the {port} mesh is not joined to its port")
    resistance = {node: inverse[index[node], index[node]] for node in nodes}
    resistance[port] = 0.0
    return resistance


def hang_terminals(graph, port, terminals, tolerance=TOLERANCE):
    """The mesh without device terminals, each terminal hung from it by one resistor.

    A terminal hangs from the mesh node of least resistance at the edge of
    its own region, by the difference of the two nodes' resistances to the
    port, so its own DC resistance to the port is kept. A terminal that
    carries current between mesh nodes stays in the mesh.
    """
    full = port_resistance(graph, port)
    inside = {node for node in graph if node not in terminals}
    inside.add(port)
    while True:
        mesh = {node: {other: siemens for other, siemens in graph[node].items() if other in inside}
                for node in inside}
        reached, stack = {port}, [port]
        while stack:
            for other in mesh[stack.pop()]:
                if other not in reached:
                    reached.add(other)
                    stack.append(other)
        mesh = {node: {other: siemens for other, siemens in neighbours.items() if other in reached}
                for node, neighbours in mesh.items() if node in reached}
        reduced = port_resistance(mesh, port)
        moved = [node for node in inside if node not in reached]
        moved += [node for node in mesh if reduced[node] - full[node] > tolerance * full[node] + 1e-6]
        if not moved:
            break
        for node in moved:
            inside |= set(graph[node])
    leaves = []
    for terminal in sorted(node for node in graph if node not in mesh):
        edge, stack, seen = set(), [terminal], {terminal}
        while stack:
            for other in graph[stack.pop()]:
                if other in mesh:
                    edge.add(other)
                elif other not in seen:
                    seen.add(other)
                    stack.append(other)
        hub = min(edge, key=lambda node: (reduced[node], node))
        hanging = full[terminal] - reduced[hub]
        if not hanging > 0:
            raise ReduceError(f"{terminal} lies {full[terminal]:.6g} Ohm from {port}, nearer than "
                              f"its mesh node {hub} at {reduced[hub]:.6g} Ohm")
        leaves.append((terminal, hub, hanging))
    return mesh, leaves


# ============================================================================
# Capacitors
# ============================================================================
def decouple(capacitors, ground=GROUND):
    """Every capacitor that touches no word line and joins no two array lines goes to ground.

    Both ends of such a coupling capacitor get its full value to ground, and
    an end on a supply is dropped, because the supply is the AC ground.
    """
    kept, grounded = [], defaultdict(float)
    for first, second, farads in capacitors:
        nets = (base(first), base(second))
        if any(WORD_LINE.match(net) for net in nets) or all(LINE.match(net) for net in nets):
            kept.append((first, second, farads))
            continue
        for node, net in zip((first, second), nets):
            if net not in SUPPLIES:
                grounded[node] += farads
    return kept + [(node, ground, farads) for node, farads in sorted(grounded.items())]


# ============================================================================
# Reduction
# ============================================================================
def reduce(text, hang=False, source="the full netlist"):
    ports, devices, resistors, capacitors = parse(text)
    for first, second, _ in resistors:
        nets = {base(first), base(second)}
        if len(nets) == 2 and nets & set(SUPPLIES):
            raise ReduceError(f"a resistor joins {first} to {second}, a supply to another net")
    terminals = {node for tokens in devices for node in tokens[1:5] if base(node) in SUPPLIES}
    lines = [f"* {CELL}, reduced by pex/reduce.py from {source}; generated, do not edit",
             f".subckt {CELL} {' '.join(ports)}"]
    lines += [" ".join(tokens) for tokens in devices]
    lines += [f"Rw{number} {first} {second} {ohms:.6g}" for number, (first, second, ohms)
              in enumerate(item for item in resistors if base(item[0]) not in SUPPLIES)]
    notes = []
    count = 0
    for supply in SUPPLIES:
        graph = graph_of(resistors, supply)
        nodes = len(graph)
        cut = cut_high(graph)
        mesh, leaves = hang_terminals(graph, supply, terminals) if hang else (graph, [])
        for node, neighbours in sorted(mesh.items()):
            for other, siemens in sorted(neighbours.items()):
                if node < other:
                    lines.append(f"Rm{count} {node} {other} {1 / siemens:.6g}")
                    count += 1
        for terminal, hub, ohms in leaves:
            lines.append(f"Rl{count} {terminal} {hub} {ohms:.6g}")
            count += 1
        notes.append(f"{supply}: {nodes} nodes, {cut} resistors above {CUT_OHMS:g} Ohm dropped"
                     + (f", {len(mesh)} mesh nodes, {len(leaves)} terminals hung" if hang else ""))
    kept = capacitors if hang else decouple(capacitors)
    notes.append(f"{len(capacitors)} capacitors in, {len(kept)} out")
    lines += [f"Cw{number} {first} {second} {farads:.6g}" for number, (first, second, farads) in enumerate(kept)]
    lines.append(f".ends {CELL}")
    return "\n".join(lines) + "\n", notes


def carrying(devices):
    """Supply terminals that a device's drain or source current flows through.

    Bodies, devices with drain and source both on supplies, and devices whose
    gate is tied off (an NMOS to vss, a PMOS to vdd) carry no current, so
    their resistance to the port moves no figure.
    """
    found = set()
    for tokens in devices:
        drain, gate, source = tokens[1:4]
        off = "vss" if "nfet" in tokens[5] else "vdd"
        if base(drain) in SUPPLIES and base(source) in SUPPLIES or base(gate) == off:
            continue
        found |= {node for node in (drain, source) if base(node) in SUPPLIES}
    return found


def check(full_text, reduced_text):
    """Largest relative change of a current-carrying supply terminal's DC resistance to its port."""
    full, reduced = parse(full_text), parse(reduced_text)
    terminals = carrying(full[1])
    changes = {}
    for supply in SUPPLIES:
        before = port_resistance(graph_of(full[2], supply), supply)
        after = port_resistance(graph_of(reduced[2], supply), supply)
        changes[supply] = max((abs(after[node] - before[node]) / before[node], node)
                              for node in terminals if base(node) == supply and before[node] > 0)
    return changes


def rename(raw_text, full_text):
    """Magic's flat rc netlist with the cell's name, port order and the net names of signoff's netlist."""
    ports, devices, resistors, capacitors = parse(full_text)
    names = {}
    for node in {node for tokens in devices for node in tokens[1:5]} | {
            node for item in resistors + capacitors for node in item[:2]}:
        if "__" in node:
            net, piece = node.split("__", 1)
            match = re.fullmatch(r"(.*?)([tn]\d+)", piece)
            if not match:
                raise ReduceError(f"piece {piece} of {net} is not a Magic node name")
            if names.setdefault(match.group(1), net) != net:
                raise ReduceError(f"Magic's net {match.group(1)} is both {names[match.group(1)]} and {net}")
    raw = [line.split() for line in logical_lines(raw_text)]
    present = {node for tokens in raw if tokens[0][0].lower() in "xrc"
               for node in tokens[1:5 if tokens[0][0].lower() == "x" else 3]}
    bare = {node for node in present if "." not in node}
    stand_in = {}
    for node in sorted(present):
        magic = node.split(".")[0]
        if "." in node and magic in names and magic not in bare:
            stand_in.setdefault(magic, node)
    stand_in = {node: names[magic] for magic, node in stand_in.items()}

    def named(node):
        if node in stand_in:
            return stand_in[node]
        if "." in node:
            magic, suffix = node.split(".", 1)
            return f"{names.get(magic, magic)}__{magic}{suffix}"
        return names.get(node, node)

    lines = [f"* {CELL}, Magic's rc extraction renamed by pex/reduce.py; generated, do not edit"]
    for tokens in raw:
        head = tokens[0].lower()
        if head == ".subckt":
            if sorted(named(node) for node in tokens[2:]) != sorted(ports):
                raise ReduceError("Magic's ports are not the cell's ports")
            lines.append(f".subckt {CELL} {' '.join(ports)}")
        elif head.startswith(".ends"):
            lines.append(f".ends {CELL}")
        elif head[0] in "xrc":
            count = 5 if head[0] == "x" else 3
            lines.append(" ".join([tokens[0]] + [named(node) for node in tokens[1:count]] + tokens[count:]))
        else:
            raise ReduceError(f"unread line in Magic's netlist: {' '.join(tokens)}")
    return "\n".join(lines) + "\n"


def main(arguments):
    try:
        if arguments == ["test"]:
            program = unittest.main(argv=[sys.argv[0]], exit=False, verbosity=1)
            return 0 if program.result.wasSuccessful() else 1
        if arguments[:1] == ["rename"] and len(arguments) == 4:
            write(arguments[3], rename(read(arguments[1], "Magic's netlist"), read(arguments[2], "full netlist")))
            return 0
        if arguments[:1] == ["check"] and len(arguments) == 3:
            changes = check(read(arguments[1], "full netlist"), read(arguments[2], "reduced netlist"))
            for supply, (change, node) in changes.items():
                print(f"{supply}: largest change {100 * change:.4f}% at {node}")
            return 0
        hang = arguments[:1] == ["leaves"]
        if len(arguments) == 2 + hang and not arguments[hang].startswith("-"):
            source, target = arguments[hang:]
            text, notes = reduce(read(source, "full netlist"), hang=hang, source=Path(source).name)
            write(target, text)
            print("\n".join(notes))
            return 0
    except ReduceError as error:
        print(f"reduce: {error}", file=sys.stderr)
        return 1
    print(USAGE, file=sys.stderr)
    return 2


def write(path, text):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(text)


# ============================================================================
# Tests
# ============================================================================
def net_graph(edges):
    graph = defaultdict(lambda: defaultdict(float))
    for first, second, ohms in edges:
        graph[first][second] += 1 / ohms
        graph[second][first] += 1 / ohms
    return graph


class Mesh(unittest.TestCase):
    def test_ladder(self):
        graph = net_graph([("vss", "vss__a", 100), ("vss__a", "vss__b", 200), ("vss", "vss__b", 300)])
        # b: 300 in parallel with 300, a: 100 in parallel with 500
        resistance = port_resistance(graph, "vss")
        self.assertAlmostEqual(resistance["vss__b"], 150.0)
        self.assertAlmostEqual(resistance["vss__a"], 100 * 500 / 600)

    def test_cut_keeps_a_lone_path(self):
        graph = net_graph([("vss", "vss__a", 100), ("vss__a", "vss__b", 1), ("vss", "vss__b", 20e3),
                           ("vss", "vss__c", 20e3)])
        self.assertEqual(cut_high(graph), 2)
        self.assertNotIn("vss__b", graph["vss"])
        self.assertAlmostEqual(1 / graph["vss"]["vss__c"], 20e3)

    def test_cut_limit(self):
        graph = net_graph([("vss", "vss__a", 100), ("vss", "vss__a", 10e3), ("vss__a", "vss__b", 1),
                           ("vss", "vss__b", 10.001e3)])
        cut_high(graph)
        self.assertIn("vss__a", graph["vss"])
        self.assertNotIn("vss__b", graph["vss"])
        self.assertAlmostEqual(1 / graph["vss"]["vss__a"], 100 * 10e3 / 10.1e3)

    def test_terminals_keep_their_resistance(self):
        edges = [("vss", "vss__n1", 1), ("vss__n1", "vss__n2", 1), ("vss__n1", "vss__t1", 100),
                 ("vss__n2", "vss__t2", 100), ("vss__t1", "vss__t2", 50), ("vss__n2", "vss__t3", 80)]
        graph = net_graph(edges)
        full = port_resistance(graph, "vss")
        mesh, leaves = hang_terminals(graph, "vss", {"vss__t1", "vss__t2", "vss__t3"}, tolerance=1)
        self.assertEqual(sorted(mesh), ["vss", "vss__n1", "vss__n2"])
        rebuilt = net_graph([(node, other, 1 / siemens) for node in mesh for other, siemens in mesh[node].items()
                             if node < other] + leaves)
        after = port_resistance(rebuilt, "vss")
        for terminal in ("vss__t1", "vss__t2", "vss__t3"):
            self.assertAlmostEqual(after[terminal], full[terminal], places=9)

    def test_terminal_on_the_path_stays(self):
        # n2 reaches the port only through t1, so t1 carries mesh current
        edges = [("vss", "vss__t1", 10), ("vss__t1", "vss__n2", 10), ("vss__n2", "vss__t2", 100),
                 ("vss", "vss__t3", 30)]
        graph = net_graph(edges)
        mesh, leaves = hang_terminals(graph, "vss", {"vss__t1", "vss__t2", "vss__t3"})
        self.assertIn("vss__t1", mesh)
        self.assertEqual([(terminal, hub) for terminal, hub, _ in leaves if terminal == "vss__t3"],
                         [("vss__t3", "vss")])
        rebuilt = net_graph([(node, other, 1 / siemens) for node in mesh for other, siemens in mesh[node].items()
                             if node < other] + leaves)
        after = port_resistance(rebuilt, "vss")
        for terminal, ohms in (("vss__t1", 10), ("vss__t2", 120), ("vss__t3", 30)):
            self.assertAlmostEqual(after[terminal], ohms)

    def test_part_not_joined(self):
        graph = net_graph([("vss", "vss__a", 10), ("vss__b", "vss__c", 10)])
        with self.assertRaisesRegex(ReduceError, "not joined to its port"):
            port_resistance(graph, "vss")


class Capacitors(unittest.TestCase):
    def test_decouple(self):
        capacitors = [("xx1_1_q", "bl3__a1", 1e-15), ("wl3__b", "xx1_1_q", 2e-15), ("bl3__a1", "blb3__a2", 3e-15),
                      ("xx1_1_q__p", "vdd__t4", 4e-15), ("wl3__b", "vdd__t5", 5e-15), ("xx1_1_q", "xx1_1_qb", 6e-15)]
        result = decouple(capacitors)
        self.assertEqual(result[:3], [("wl3__b", "xx1_1_q", 2e-15), ("bl3__a1", "blb3__a2", 3e-15),
                                      ("wl3__b", "vdd__t5", 5e-15)])
        grounded = {node: farads for node, ground, farads in result[3:]}
        self.assertEqual({ground for _, ground, _ in result[3:]}, {"vss"})
        self.assertAlmostEqual(grounded["xx1_1_q"], 7e-15)
        self.assertAlmostEqual(grounded["bl3__a1"], 1e-15)
        self.assertAlmostEqual(grounded["xx1_1_q__p"], 4e-15)
        self.assertAlmostEqual(grounded["xx1_1_qb"], 6e-15)
        self.assertNotIn("vdd__t4", grounded)


SMALL = """* a small array
.subckt array16x16 bl0 wl0 vdd vss
X0 bl0__a1 wl0__b1 q__c1 vss__t1 sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
X1 q__c1 qb vss__t2 vss__t1 sky130_fd_pr__nfet_01v8 w=1.62 l=0.15
X2 q qb vdd__t3 vdd__t3 sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
R0 bl0 bl0__a1 10
R1 wl0 wl0__b1 20
R2 q q__c1 5
R3 vss vss__n1 1
R4 vss__n1 vss__t1 100
R5 vss__n1 vss__t2 120
R6 vss__t1 vss__t2 40
R7 vss vss__t2 3e13
R8 vdd vdd__t3 50
C0 q__c1 bl0__a1 1f
C1 wl0__b1 q 2f
.ends array16x16
"""


class Files(unittest.TestCase):
    def test_small(self):
        text, notes = reduce(SMALL)
        ports, devices, resistors, capacitors = parse(text)
        self.assertEqual(ports, ["bl0", "wl0", "vdd", "vss"])
        self.assertEqual([tokens[:5] for tokens in devices], [tokens[:5] for tokens in parse(SMALL)[1]])
        self.assertIn(("bl0", "bl0__a1", 10.0), resistors)
        self.assertFalse([item for item in resistors if item[2] > CUT_OHMS])
        self.assertIn(("wl0__b1", "q", 2e-15), capacitors)
        self.assertIn(("q__c1", "vss", 1e-15), capacitors)
        before = port_resistance(graph_of(parse(SMALL)[2], "vss"), "vss")
        after = port_resistance(graph_of(resistors, "vss"), "vss")
        for terminal in ("vss__t1", "vss__t2"):
            self.assertAlmostEqual(after[terminal] / before[terminal], 1, places=5)
        self.assertEqual(notes[1], "vss: 4 nodes, 1 resistors above 10000 Ohm dropped")

    def test_leaves_keep_capacitors(self):
        text, notes = reduce(SMALL, hang=True)
        self.assertIn(("q__c1", "bl0__a1", 1e-15), parse(text)[3])
        self.assertIn("terminals hung", notes[1])

    def test_carrying(self):
        devices = parse(SMALL)[1]
        self.assertEqual(carrying(devices), {"vss__t2", "vdd__t3"})
        tied_off = [["X5", "q", "vdd__t7", "vdd__t8", "vdd", "sky130_fd_pr__pfet_01v8"],
                    ["X6", "q", "vss__t9", "vss__t10", "vss", "sky130_fd_pr__nfet_01v8"]]
        self.assertEqual(carrying(tied_off), set())

    def test_check(self):
        text, _ = reduce(SMALL)
        changes = check(SMALL, text)
        self.assertLess(changes["vss"][0], 1e-5)
        self.assertEqual(changes["vdd"][0], 0)
        moved = check(SMALL, text.replace(" vss__n1 vss__t1 100", " vss__n1 vss__t1 110"))
        self.assertGreater(moved["vss"][0], 0.01)

    def test_garbled(self):
        for old, new, pattern in (("R8 vdd vdd__t3 50", "L8 vdd vdd__t3 5n", "unread line"),
                                  ("R8 vdd vdd__t3 50", "R8 vdd vdd__t3 5x0", "not a number"),
                                  (".ends array16x16", "", "no .ends"),
                                  ("array16x16 bl0", "array8x8 bl0", "no .subckt"),
                                  ("wl0 vdd vss", "wl0 vdd", "no port vss"),
                                  ("R8 vdd vdd__t3 50", "R8 vdd vdd__t3 0", "resistor of 0.0 Ohm"),
                                  ("R8 vdd vdd__t3 50", "R8 vdd q__c1 50", "a supply to another net")):
            with self.subTest(new=new):
                with self.assertRaisesRegex(ReduceError, pattern):
                    reduce(SMALL.replace(old, new, 1))

    def test_missing_file(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(main([str(Path(folder, "none.spice")), str(Path(folder, "out.spice"))]), 1)
            Path(folder, "empty.spice").write_text("\n")
            self.assertEqual(main([str(Path(folder, "empty.spice")), str(Path(folder, "out.spice"))]), 1)
            self.assertFalse(Path(folder, "out.spice").exists())

    def test_rename(self):
        raw = """* Magic
.subckt flat label1x label2x label3x label4x
X0 label1x.t0 label2x.t1 a_10_20.t2 label4x.t3 sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
R0 label4x label4x.t3 2.5
R1 a_10_20.t2 a_10_20.n0 1.5
C0 a_10_20.n0 label4x 1f
.ends
"""
        full = """.subckt array16x16 bl0 wl0 vdd vss
X0 bl0__label1xt0 wl0__label2xt1 q__a_10_20t2 vss__label4xt3 sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
R0 bl0 bl0__label1xt0 1
R1 wl0 wl0__label2xt1 1
R2 vdd vdd__label3xt0 1
R3 vss vss__label4xt3 1
.ends array16x16
"""
        text = rename(raw, full)
        self.assertIn(".subckt array16x16 bl0 wl0 vdd vss", text)
        self.assertIn("X0 bl0 wl0 q__a_10_20t2 vss__label4xt3", text)
        self.assertIn("R1 q__a_10_20t2 q 1.5", text)
        self.assertIn("R0 vss vss__label4xt3 2.5", text)
        with self.assertRaisesRegex(ReduceError, "not the cell's ports"):
            rename(raw.replace("label3x label4x", "label3x label5x", 1), full)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
