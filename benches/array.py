#!/usr/bin/env python3
# ============================================================================
# array.py -- array bench driver, load sums and Elmore delay
# ============================================================================

import math
import os
import re
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

USAGE = """\
usage: array.py [--max-step STEP]        run benches/array.sp at the corner signoff names
       array.py loads NETLIST [GATE_FF]  device and wire sums of bl15 and rbl, Elmore delay of wl8
       array.py test                     unit tests"""

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "array.sp"
CASES = ROOT / "tests" / "cases" / "array"

CELL = "array16x16"
ROWS = 16
COLUMNS = 16
PORTS = ([f"{line}{column}" for column in range(COLUMNS) for line in ("bl", "blb")]
         + ["rbl"] + [f"wl{row}" for row in range(ROWS)]
         + [f"rwl{row}" for row in range(4)] + ["vdd", "vss"])

# Read cell and far end
# Cell x9_16 sits on wl8 and bl15. Its access device on the qb side is the
# one farther from the word-line port, because blb15 lies right of bl15.
READ_ROW = 9
READ_COLUMN = 16
WORD_LINE = "wl8"
FAR_SIDE = "qb"

DEFAULT_STEP = "50p"
TIME_OUT_S = 1800
FIGURES = ("bl_cap_ff", "replica_cap_ff", "wl_delay_ps", "diff_10ps_mv", "diff_1ns_mv",
           "read_current_ua", "replica_current_ua")

# Each current must move by less than this over its last 100 ps.
DRIFTS = ("read_drift_pct", "replica_drift_pct")
DRIFT_MAX_PCT = 1.0

HELD = {0: "held_low", 1: "held_high"}

# The operating point must come from Newton's method alone.
FALLBACK = re.compile(r"starting dynamic gmin stepping|starting true gmin stepping|starting source stepping|"
                      r"transient op started", re.I)

FAILURE = re.compile(r"^\s*(error|fatal)\b|failed!|timestep too small|simulation\(s\) aborted|"
                     r"interrupted due to error|no such command|undefined parameter|"
                     r"unable to open|could not find|unknown (subckt|model)", re.I)
FIGURE_LINE = re.compile(r"^\s*(?:\w+\.)?([a-z_][a-z0-9_]*)\s*=\s*(\S+)\s*$", re.I)


class BenchError(Exception):
    pass


# ============================================================================
# Netlist
# ============================================================================
def read_text(path, what):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"{what} {path}: {error.strerror}")
    if not text.strip():
        raise BenchError(f"{what} {path} is empty")
    return text


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"continuation with nothing to continue: {raw}")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_array(text):
    """Ports and element lines of the array's subcircuit, each a token list."""
    ports = None
    elements = []
    ended = False
    for line in logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt" and tokens[1:2] == [CELL]:
            if ports is not None:
                raise BenchError(f"{CELL} is defined twice")
            ports = tokens[2:]
        elif ports is None or ended:
            continue
        elif head == ".ends":
            ended = True
        else:
            elements.append(tokens)
    if ports is None:
        raise BenchError(f"no .subckt {CELL} in the netlist")
    if not ended:
        raise BenchError(f".subckt {CELL} has no .ends")
    if ports != PORTS:
        raise BenchError(f"ports of {CELL} differ from the bench's: {' '.join(ports)}")
    for tokens in elements:
        kind = tokens[0][0].upper()
        minimum = {"X": 6, "R": 4, "C": 4}.get(kind)
        if minimum is None or len(tokens) < minimum:
            raise BenchError(f"unread line in {CELL}: {' '.join(tokens)}")
    if not any(tokens[0][0].upper() == "X" for tokens in elements):
        raise BenchError(f"{CELL} holds no device")
    return elements


def is_piece(node, net):
    return node == net or node.startswith(net + "__")


def value_of(text):
    """A SPICE number with an optional scale suffix."""
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"not a number: {text}")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3,
             "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}[match.group(2)]
    return float(match.group(1)) * scale


def devices(elements):
    """Drain, gate, source, body and the name=value sizes of every device."""
    found = []
    for tokens in elements:
        if tokens[0][0].upper() != "X":
            continue
        sizes = {}
        for token in tokens[6:]:
            if "=" in token:
                key, _, value = token.partition("=")
                sizes[key.lower()] = value_of(value)
        found.append((tokens[0], tokens[1:5], tokens[5], sizes))
    return found


def far_node(elements, word_line=WORD_LINE, row=READ_ROW, column=READ_COLUMN, side=FAR_SIDE):
    """Gate piece of the access device joining word_line to the far cell's storage net."""
    storage = f"xx{row}_{column}_{side}"
    gates = [terminals[1] for _, terminals, _, _ in devices(elements)
             if is_piece(terminals[1], word_line)
             and (is_piece(terminals[0], storage) or is_piece(terminals[2], storage))]
    if len(gates) != 1:
        raise BenchError(f"{len(gates)} devices have a gate on {word_line} and a source or drain "
                         f"on {storage}, where the far end needs exactly one")
    return gates[0]


def latches(elements):
    """Both storage nets of every cross-coupled pair of pull-downs, by base net name."""
    pulled = {}
    for _, (drain, gate, source, _), model, _ in devices(elements):
        if "nfet" not in model:
            continue
        for out, rail in ((drain, source), (source, drain)):
            if is_piece(rail, "vss") and not any(is_piece(node, supply) for node in (out, gate)
                                                  for supply in ("vss", "vdd")):
                pulled.setdefault(base_net(out), set()).add(base_net(gate))
    return sorted({tuple(sorted((net, other))) for net, gates in pulled.items() for other in gates
                   if net != other and net in pulled.get(other, ())})


def base_net(node):
    return node.split("__")[0]


def states(elements):
    """Stored value of every storage net, as a fraction of VDD.

    The live cells, the replica column and the replica cells are set by
    name. The dummy ring and the replica rows' cells in the live columns
    have no named nets, and a latch left to the operating point can sit
    near its metastable point and draw current through both inverters.
    Each such latch stores 1 on the net whose name sorts first.
    """
    wanted = {}
    for row in range(1, ROWS + 1):
        for column in range(1, COLUMNS + 1):
            read = (row, column) == (READ_ROW, READ_COLUMN)
            wanted[f"xx{row}_{column}_q"] = 0 if read else 1
            wanted[f"xx{row}_{column}_qb"] = 1 if read else 0
        wanted[f"xx{row}_{COLUMNS + 1}_qb"] = 0
    for row in range(ROWS + 2, ROWS + 6):
        wanted[f"xx{row}_{COLUMNS + 1}_q"] = 0
    nodes = {node for tokens in elements for node in tokens[1:3 if tokens[0][0].upper() in "RC" else 5]}
    missing = sorted(net for net in wanted if net not in nodes)
    if missing:
        raise BenchError(f"{len(missing)} storage nets are not in the netlist, first {missing[0]}")
    for first, second in latches(elements):
        if first in wanted or second in wanted:
            continue
        if first not in nodes or second not in nodes:
            raise BenchError(f"latch {first} {second} has no node of its base name")
        wanted[first], wanted[second] = 1, 0
    return wanted


# ============================================================================
# Deck and run
# ============================================================================
def holds(instance, stored):
    """A hold switch from every storage net of the instance to the rail it stores."""
    return [f"Shold_{net} {instance}.{net} {HELD[value]} hold 0 hold on" for net, value in sorted(stored.items())]


def fill(template, header, netlist, far, stored, step):
    fields = {"<header>": str(header), "<netlist>": str(netlist), "<far>": far,
              "<states>": "\n".join(holds("xdut", stored)), "<step>": step}
    for field, value in fields.items():
        if field not in template:
            raise BenchError(f"the deck has no field {field}")
        template = template.replace(field, value)
    left = re.search(r"<[a-z]+>", template)
    if left:
        raise BenchError(f"the deck has an unknown field {left.group(0)}")
    return template


def parse_figures(text, names=FIGURES + DRIFTS):
    for line in text.splitlines():
        if FAILURE.search(line):
            raise BenchError(f"ngspice: {line.strip()}")
        if FALLBACK.search(line):
            raise BenchError(f"the operating point fell back from Newton's method: {line.strip()}")
    values = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if match and match.group(1).lower() in names:
            values.setdefault(match.group(1).lower(), []).append(match.group(2))
    return {name: one_number(name, values.get(name, [])) for name in names}


def one_number(name, printed):
    """The value of a figure that must be printed exactly once, as a finite number."""
    if len(printed) != 1:
        raise BenchError(f"{name} printed {len(printed)} times, expected once")
    try:
        number = float(printed[0])
    except ValueError:
        raise BenchError(f"{name} = {printed[0]} is not a number")
    if not math.isfinite(number):
        raise BenchError(f"{name} = {printed[0]} is not finite")
    return number


def check_settled(figures):
    for name in DRIFTS:
        drift = figures[name]
        if not abs(drift) < DRIFT_MAX_PCT:
            current = name.removesuffix("_drift_pct")
            raise BenchError(f"the {current} current moved by {drift:g}% over its last 100 ps, "
                             f"more than {DRIFT_MAX_PCT:g}%")


def run_ngspice(folder, deck, time_out=TIME_OUT_S, name="array"):
    path = Path(folder) / f"{name}.sp"
    path.write_text(deck)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                              text=True, timeout=time_out)
    except FileNotFoundError:
        raise BenchError("ngspice not found")
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice ran past {time_out} s")
    output = done.stdout + done.stderr
    (Path(folder) / f"{name}.log").write_text(output)
    if done.returncode != 0:
        first = next((line.strip() for line in output.splitlines() if FAILURE.search(line)), "no error line")
        raise BenchError(f"ngspice exited with {done.returncode}: {first}")
    return output


def signoff_paths():
    """Run folder, header and netlist that signoff names, the header checked readable."""
    folder = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (folder and header and netlist):
        raise BenchError("SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST must be set")
    read_text(header, "header")
    return folder, header, netlist


def bench(step):
    folder, header, netlist = signoff_paths()
    elements = parse_array(read_text(netlist, "netlist"))
    deck = fill(read_text(DECK, "deck"), header, netlist, far_node(elements), states(elements), step)
    figures = parse_figures(run_ngspice(folder, deck))
    check_settled(figures)
    return {name: figures[name] for name in FIGURES}


# ============================================================================
# Load sums and Elmore delay
# ============================================================================
def line_load(elements, net):
    """Access devices, junction area and perimeter, and wire capacitance of a bit line."""
    count, area, perimeter = 0, 0.0, 0.0
    for _, terminals, _, sizes in devices(elements):
        for terminal, area_key, perimeter_key in ((0, "ad", "pd"), (2, "as", "ps")):
            if is_piece(terminals[terminal], net):
                count += 1
                area += sizes[area_key]
                perimeter += sizes[perimeter_key]
    wire = sum(value_of(tokens[3]) for tokens in elements
               if tokens[0][0].upper() == "C" and is_piece(tokens[1], net) != is_piece(tokens[2], net))
    return count, area, perimeter, wire


def elmore(elements, net, far, gate_f):
    """First moment of the response at far to a step at the port net.

    The poly word line and its met1 strap form loops, so the tree walk is
    done as a nodal solve, G t = c, with the port held.
    """
    resistors = [(tokens[1], tokens[2], value_of(tokens[3])) for tokens in elements
                 if tokens[0][0].upper() == "R" and is_piece(tokens[1], net) and is_piece(tokens[2], net)]
    nodes = sorted({node for first, second, _ in resistors for node in (first, second)} - {net})
    if far not in nodes:
        raise BenchError(f"{far} is not joined to {net} by resistors")
    index = {node: position for position, node in enumerate(nodes)}
    size = len(nodes)
    conductance = [[0.0] * size for _ in range(size)]
    for first, second, ohms in resistors:
        for node, other in ((first, second), (second, first)):
            if node in index:
                conductance[index[node]][index[node]] += 1 / ohms
                if other in index:
                    conductance[index[node]][index[other]] -= 1 / ohms

    load = [0.0] * size
    wire = 0.0
    for tokens in elements:
        if tokens[0][0].upper() == "C" and is_piece(tokens[1], net) != is_piece(tokens[2], net):
            node = tokens[1] if is_piece(tokens[1], net) else tokens[2]
            wire += value_of(tokens[3])
            if node in index:
                load[index[node]] += value_of(tokens[3])
    gates = 0
    for _, terminals, _, _ in devices(elements):
        if is_piece(terminals[1], net):
            gates += 1
            if terminals[1] in index:
                load[index[terminals[1]]] += gate_f

    moment = solve(conductance, load)
    total_ohms = sum(ohms for _, _, ohms in resistors)
    return moment[index[far]], wire, gates, len(resistors), total_ohms


def solve(matrix, vector):
    size = len(vector)
    rows = [matrix[row][:] + [vector[row]] for row in range(size)]
    for column in range(size):
        pivot = max(range(column, size), key=lambda row: abs(rows[row][column]))
        if rows[pivot][column] == 0:
            raise BenchError("the word line's resistor network is not connected to its port")
        rows[column], rows[pivot] = rows[pivot], rows[column]
        for row in range(column + 1, size):
            factor = rows[row][column] / rows[column][column]
            if factor:
                for position in range(column, size + 1):
                    rows[row][position] -= factor * rows[column][position]
    result = [0.0] * size
    for row in reversed(range(size)):
        known = sum(rows[row][position] * result[position] for position in range(row + 1, size))
        result[row] = (rows[row][size] - known) / rows[row][row]
    return result


def loads(netlist, gate_ff):
    elements = parse_array(read_text(netlist, "netlist"))
    for net in ("bl15", "rbl"):
        count, area, perimeter, wire = line_load(elements, net)
        print(f"{net}: {count} access junctions, area {area:.4f} um2, perimeter {perimeter:.3f} um, "
              f"wire {wire * 1e15:.3f} fF")
    far = far_node(elements)
    delay, wire, gates, resistors, total = elmore(elements, WORD_LINE, far, gate_ff * 1e-15)
    print(f"{WORD_LINE}: far node {far}, {resistors} resistors ({total:.1f} Ohm in sum), "
          f"wire {wire * 1e15:.3f} fF, {gates} gates at {gate_ff} fF")
    print(f"{WORD_LINE}: Elmore delay {delay * 1e12:.3f} ps, 0.69 x Elmore {0.69 * delay * 1e12:.3f} ps")


# ============================================================================
# Tests
# ============================================================================
def with_storage(text):
    """The case netlist with a resistor on every storage net the bench sets."""
    nets = [f"xx{row}_{column}_{side}" for row in range(1, ROWS + 1)
            for column in range(1, COLUMNS + 1) for side in ("q", "qb")]
    nets += [f"xx{row}_{COLUMNS + 1}_qb" for row in range(1, ROWS + 1)]
    nets += [f"xx{row}_{COLUMNS + 1}_q" for row in range(ROWS + 2, ROWS + 6)]
    lines = [f"Rs{number} {net} vss 1e6" for number, net in enumerate(nets)]
    return text.replace(f".ends {CELL}", "\n".join(lines) + f"\n.ends {CELL}")


def case(name):
    return read_text(CASES / name, "case")


class Finder(unittest.TestCase):
    def test_found_once(self):
        self.assertEqual(far_node(parse_array(case("found_once.spice"))), "wl8__label14xt5")

    def test_missing(self):
        with self.assertRaisesRegex(BenchError, "0 devices"):
            far_node(parse_array(case("missing.spice")))

    def test_found_twice(self):
        with self.assertRaisesRegex(BenchError, "2 devices"):
            far_node(parse_array(case("found_twice.spice")))

    def test_other_side_column_and_row(self):
        elements = parse_array(case("found_once.spice"))
        self.assertEqual(far_node(elements, side="q"), "wl8__label14xt4")
        self.assertEqual(far_node(elements, column=15), "wl8__label14xt7")
        self.assertEqual(far_node(elements, word_line="wl9", row=10), "wl9__label15xt5")
        with self.assertRaisesRegex(BenchError, "0 devices"):
            far_node(elements, word_line="wl9")

    def test_pieces(self):
        self.assertTrue(is_piece("wl8__label14xt5", "wl8"))
        self.assertTrue(is_piece("wl8", "wl8"))
        self.assertFalse(is_piece("wl80", "wl8"))
        self.assertFalse(is_piece("xx9_16_qb", "xx9_16_q"))

    def test_garbled_netlist(self):
        with self.assertRaisesRegex(BenchError, "unread line"):
            parse_array(case("garbled.spice"))

    def test_missing_netlist(self):
        with self.assertRaisesRegex(BenchError, "No such file"):
            parse_array(case("not_there.spice"))

    def test_empty_netlist(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "empty.spice").write_text("\n")
            with self.assertRaisesRegex(BenchError, "empty"):
                read_text(Path(folder, "empty.spice"), "netlist")

    def test_other_cell(self):
        with self.assertRaisesRegex(BenchError, "no .subckt array16x16"):
            parse_array(case("found_once.spice").replace("array16x16", "array8x8"))

    def test_ports_in_other_order(self):
        with self.assertRaisesRegex(BenchError, "ports"):
            parse_array(case("found_once.spice").replace(" rwl3 vdd vss", " rwl3 vss vdd", 1))

    def test_no_ends(self):
        with self.assertRaisesRegex(BenchError, "no .ends"):
            parse_array(case("found_once.spice").replace(".ends", "*"))

    def test_storage_nets_missing(self):
        with self.assertRaisesRegex(BenchError, "storage nets are not in the netlist"):
            states(parse_array(case("found_once.spice")))

    def test_latch_found_once(self):
        pair = [["X10", "net_a__p1", "net_b", "vss__label0xt1", "vss", "sky130_fd_pr__nfet_01v8", "w=1.62"],
                ["X11", "vss__label0xt2", "net_a", "net_b__p3", "vss", "sky130_fd_pr__nfet_01v8", "w=1.62"]]
        self.assertEqual(latches(pair), [("net_a", "net_b")])
        self.assertEqual(latches(list(reversed(pair))), [("net_a", "net_b")])

    def test_latch_needs_both_pull_downs(self):
        half = [["X10", "net_a", "net_b", "vss", "vss", "sky130_fd_pr__nfet_01v8", "w=1.62"],
                ["X11", "net_b", "net_a", "vdd", "vdd", "sky130_fd_pr__pfet_01v8", "w=0.42"]]
        self.assertEqual(latches(half), [])
        tied = [["X10", "vdd", "net_b", "vss", "vss", "sky130_fd_pr__nfet_01v8", "w=1.62"],
                ["X11", "net_b", "vdd", "vss", "vss", "sky130_fd_pr__nfet_01v8", "w=1.62"]]
        self.assertEqual(latches(tied), [])

    def test_unnamed_latch_is_set(self):
        extra = ("X90 net_b__p1 net_a vss vss sky130_fd_pr__nfet_01v8 w=1.62 l=0.15\n"
                 "X91 net_a__p2 net_b__p4 vss vss sky130_fd_pr__nfet_01v8 w=1.62 l=0.15\n"
                 "R90 net_a net_a__p2 10\nR91 net_b net_b__p1 10\n")
        text = with_storage(case("found_once.spice")).replace(".ends", extra + ".ends")
        stored = states(parse_array(text))
        self.assertEqual((stored["net_a"], stored["net_b"]), (1, 0))
        self.assertEqual(stored["xx9_16_q"], 0)

    def test_unnamed_latch_without_base_node(self):
        extra = ("X90 net_b__p1 net_a__p3 vss vss sky130_fd_pr__nfet_01v8 w=1.62 l=0.15\n"
                 "X91 net_a__p2 net_b__p4 vss vss sky130_fd_pr__nfet_01v8 w=1.62 l=0.15\n")
        text = with_storage(case("found_once.spice")).replace(".ends", extra + ".ends")
        with self.assertRaisesRegex(BenchError, "latch net_a net_b has no node"):
            states(parse_array(text))

    def test_states(self):
        stored = states(parse_array(with_storage(case("found_once.spice"))))
        self.assertEqual((stored["xx9_16_q"], stored["xx9_16_qb"]), (0, 1))
        self.assertEqual((stored["xx9_15_q"], stored["xx9_15_qb"]), (1, 0))
        self.assertEqual((stored["xx10_16_q"], stored["xx10_16_qb"]), (1, 0))
        self.assertEqual(stored["xx1_17_qb"], 0)
        self.assertEqual(stored["xx21_17_q"], 0)
        self.assertEqual(len(stored), 2 * ROWS * COLUMNS + ROWS + 4)


class Deck(unittest.TestCase):
    def test_fields_filled(self):
        elements = parse_array(with_storage(case("found_once.spice")))
        deck = fill(read_text(DECK, "deck"), "h.spice", "n.spice", far_node(elements), states(elements), "50p")
        self.assertIn("v(xdut.wl8__label14xt5)", deck)
        self.assertIn("Shold_xx9_16_q xdut.xx9_16_q held_low hold 0 hold on", deck)
        self.assertIn("Shold_xx9_16_qb xdut.xx9_16_qb held_high hold 0 hold on", deck)
        self.assertNotIn(".ic v(xdut.", deck)
        self.assertIn("tran 1p $&rwl_at 0 50p", deck)
        self.assertNotRegex(deck, r"<[a-z]+>")

    def test_unknown_field(self):
        with self.assertRaisesRegex(BenchError, "unknown field <corner>"):
            fill("<header> <netlist> <far> <states> <step> <corner>", "h", "n", "f", {}, "50p")

    def test_field_missing(self):
        with self.assertRaisesRegex(BenchError, "no field <step>"):
            fill("<header> <netlist> <far> <states>", "h", "n", "f", {}, "50p")


class Figures(unittest.TestCase):
    def test_good_log(self):
        figures = parse_figures(case("good_output.txt"))
        self.assertEqual(figures["bl_cap_ff"], 21.5)
        self.assertEqual(figures["wl_delay_ps"], 8.5)
        self.assertEqual(figures["read_current_ua"], 61.25)
        self.assertEqual(figures["diff_1ns_mv"], 1510.0)
        check_settled(figures)

    def test_figure_missing(self):
        text = "\n".join(line for line in case("good_output.txt").splitlines() if "wl_delay_ps" not in line)
        with self.assertRaisesRegex(BenchError, "wl_delay_ps printed 0 times"):
            parse_figures(text)

    def test_figure_twice(self):
        with self.assertRaisesRegex(BenchError, "bl_cap_ff printed 2 times"):
            parse_figures(case("good_output.txt") + "\nbl_cap_ff = 22\n")

    def test_figure_garbled(self):
        with self.assertRaisesRegex(BenchError, "not a number"):
            parse_figures(case("good_output.txt").replace("wl_delay_ps = 8.5", "wl_delay_ps = 8.5.2"))

    def test_figure_not_finite(self):
        with self.assertRaisesRegex(BenchError, "not finite"):
            parse_figures(case("good_output.txt").replace("wl_delay_ps = 8.5", "wl_delay_ps = nan"))

    def test_failed_measure(self):
        text = case("good_output.txt") + "\n meas tran wl_far when v(xdut.wl8__label14xt5)=0.9 rise=1 failed!\n"
        with self.assertRaisesRegex(BenchError, "failed!"):
            parse_figures(text)

    def test_gmin_stepping(self):
        text = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
        with self.assertRaisesRegex(BenchError, "fell back from Newton's method: Note: Starting dynamic gmin"):
            parse_figures(text + case("good_output.txt"))

    def test_source_stepping_and_transient_op(self):
        for note in ("Note: Starting source stepping", "Note: Transient op started"):
            with self.assertRaisesRegex(BenchError, "fell back from Newton's method"):
                parse_figures(case("good_output.txt") + "\n" + note + "\n")

    def test_error_line(self):
        with self.assertRaisesRegex(BenchError, "Timestep too small"):
            parse_figures(case("good_output.txt") + "\ndoAnalyses: TRAN:  Timestep too small; time = 1e-09\n")

    def test_drift_at_the_limit(self):
        for drift in (0.99, -0.99):
            check_settled({"read_drift_pct": drift, "replica_drift_pct": drift})
        for drift in (1.01, -1.01, 1.0):
            with self.assertRaisesRegex(BenchError, "read current moved by"):
                check_settled({"read_drift_pct": drift, "replica_drift_pct": 0.5})
            with self.assertRaisesRegex(BenchError, "replica current moved by"):
                check_settled({"read_drift_pct": 0.5, "replica_drift_pct": drift})

    def test_new_figures(self):
        figures = parse_figures(case("good_output.txt"))
        self.assertEqual(figures["diff_10ps_mv"], 42.5)
        self.assertEqual(figures["replica_current_ua"], 245.0)

    def test_replica_drift_missing(self):
        text = "\n".join(line for line in case("good_output.txt").splitlines()
                         if not line.startswith("replica_drift_pct"))
        with self.assertRaisesRegex(BenchError, "replica_drift_pct printed 0 times"):
            parse_figures(text)


class Run(unittest.TestCase):
    def run_bench(self, netlist_text, header_text="* header\n.param vdd=1.8\n", path=None):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "header.spice").write_text(header_text)
            netlist = Path(folder, "cells.spice")
            if netlist_text is not None:
                netlist.write_text(netlist_text)
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_HEADER=str(Path(folder, "header.spice")),
                               SIGNOFF_NETLIST=str(netlist))
            if path is not None:
                environment["PATH"] = path
            done = subprocess.run([sys.executable, __file__], env=environment, capture_output=True,
                                  text=True, timeout=300)
            logged = Path(folder, "array.log").exists()
        return done, logged

    def test_failed_run_exits_non_zero(self):
        # The header holds no models, so ngspice refuses every device.
        done, logged = self.run_bench(with_storage(case("found_once.spice")))
        self.assertNotEqual(done.returncode, 0)
        self.assertTrue(logged)
        self.assertRegex(done.stderr, "array: ngspice")
        self.assertNotIn("=", done.stdout)

    def test_ngspice_not_found(self):
        done, logged = self.run_bench(with_storage(case("found_once.spice")), path="/nonexistent")
        self.assertNotEqual(done.returncode, 0)
        self.assertRegex(done.stderr, "ngspice not found")

    def test_missing_netlist_exits_non_zero(self):
        done, logged = self.run_bench(None)
        self.assertNotEqual(done.returncode, 0)
        self.assertFalse(logged)
        self.assertRegex(done.stderr, "netlist .*cells.spice")

    def test_garbled_netlist_exits_non_zero(self):
        done, logged = self.run_bench(case("garbled.spice"))
        self.assertNotEqual(done.returncode, 0)
        self.assertFalse(logged)
        self.assertRegex(done.stderr, "unread line")


class Elmore(unittest.TestCase):
    def test_ladder(self):
        # t(b) = 100 Ohm * 3 fF + 200 Ohm * 2 fF = 700 fs
        elements = [["R1", "wl8", "wl8__a", "100"], ["R2", "wl8__a", "wl8__b", "200"],
                    ["C1", "wl8__a", "vss", "1f"], ["C2", "wl8__b", "vss", "2e-15"]]
        self.assertAlmostEqual(elmore(elements, "wl8", "wl8__b", 0)[0] * 1e15, 700, places=6)

    def test_gate_load(self):
        elements = [["R1", "wl8", "wl8__a", "100"],
                    ["X1", "bl", "wl8__a", "q", "vss", "sky130_fd_pr__nfet_01v8", "w=1.08", "l=0.15"]]
        self.assertAlmostEqual(elmore(elements, "wl8", "wl8__a", 2e-15)[0] * 1e15, 200, places=6)

    def test_loop(self):
        elements = [["R1", "wl8", "wl8__a", "100"], ["R2", "wl8", "wl8__a", "100"],
                    ["C1", "wl8__a", "vss", "1f"]]
        self.assertAlmostEqual(elmore(elements, "wl8", "wl8__a", 0)[0] * 1e15, 50, places=6)

    def test_far_node_not_joined(self):
        elements = [["R1", "wl8", "wl8__a", "100"], ["C1", "wl8__b", "vss", "1f"]]
        with self.assertRaisesRegex(BenchError, "not joined"):
            elmore(elements, "wl8", "wl8__b", 0)

    def test_case_netlist(self):
        elements = parse_array(case("found_once.spice"))
        count, area, perimeter, wire = line_load(elements, "bl15")
        self.assertEqual(count, 1)
        self.assertAlmostEqual(area, 0.3078)
        self.assertAlmostEqual(perimeter, 2.73)
        self.assertAlmostEqual(wire, 2.83525e-17)


# ============================================================================
# Main
# ============================================================================
def main(arguments):
    try:
        if arguments[:1] == ["test"]:
            program = unittest.main(argv=[sys.argv[0]], exit=False, verbosity=1)
            return 0 if program.result.wasSuccessful() else 1
        if arguments[:1] == ["loads"] and len(arguments) in (2, 3):
            loads(arguments[1], float(arguments[2]) if len(arguments) == 3 else 0.0)
            return 0
        if arguments == [] or (arguments[:1] == ["--max-step"] and len(arguments) == 2):
            step = arguments[1] if arguments else DEFAULT_STEP
            value_of(step)
            for name, number in bench(step).items():
                print(f"{name} = {number:.6g}")
            return 0
    except BenchError as error:
        print(f"array: {error}", file=sys.stderr)
        return 1
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
