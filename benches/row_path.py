#!/usr/bin/env python3
# ============================================================================
# row_path.py -- row path bench driver, clock to far word-line end
# ============================================================================

import importlib.util
import os
import re
import resource
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

USAGE = """\
usage: row_path.py [--max-step STEP] [--rows REST MEASURED]   run benches/row_path.sp at the corner signoff names
       row_path.py post LOG                                    figures of a saved ngspice output
       row_path.py test                                        unit tests"""

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "row_path.sp"
CASES = ROOT / "tests" / "cases" / "row_path"

# A module named array would shadow Python's own, so the array driver is
# loaded from its path under another name.
_spec = importlib.util.spec_from_file_location("array_bench", ROOT / "benches" / "array.py")
array_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(array_bench)
BenchError = array_bench.BenchError

ROWS = array_bench.ROWS
ADDRESS_BITS = 4
PORTS = {
    "dff": "d clk q qb vdd vss".split(),
    "row_decoder16": ([f"a{bit}{suffix}" for bit in range(ADDRESS_BITS) for suffix in ("", "b")]
                      + ["en"] + [f"wl{row}" for row in range(ROWS)] + ["vdd", "vss"]),
}

# Latch nets of each flip-flop that the deck holds at the rest row
HELD_FLOP_NETS = ("m", "mb", "s")

# Rest and measured rows
# Every address bit flips between the two. With the extracted decoder at tt,
# this rise reached its word line last of the sixteen such pairs, and no
# other rest row made row 12 slower.
REST_ROW = 3
MEASURED_ROW = 12

DEFAULT_STEP = "1n"
TIME_OUT_S = 1800
CROSSINGS = ("clock_second", "clock_third", "port_rise", "far_rise_10", "far_rise_50", "far_rise_90",
             "far_fall_90", "far_fall_50", "far_fall_10")

# Each pair must occur in this order.
ORDER = (("clock_second", "port_rise"), ("port_rise", "far_rise_50"),
         ("clock_second", "far_rise_10"), ("far_rise_10", "far_rise_50"), ("far_rise_50", "far_rise_90"),
         ("far_rise_90", "clock_third"),
         ("clock_third", "far_fall_90"), ("far_fall_90", "far_fall_50"), ("far_fall_50", "far_fall_10"))


# ============================================================================
# Netlist
# ============================================================================
def subcircuit_ports(text):
    """Ports of every subcircuit in the netlist, by name."""
    found = {}
    for line in array_bench.logical_lines(text):
        tokens = line.split()
        if tokens[0].lower() == ".subckt" and len(tokens) > 1:
            if tokens[1] in found:
                raise BenchError(f"{tokens[1]} is defined twice")
            found[tokens[1]] = tokens[2:]
    return found


def subcircuit_nodes(text, cell):
    """Every node that an element of the subcircuit touches."""
    nodes, inside = set(), False
    for line in array_bench.logical_lines(text):
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            inside = tokens[1:2] == [cell]
        elif head.startswith(".ends"):
            inside = False
        elif inside:
            nodes.update(tokens[1:5] if head[0] == "x" else tokens[1:3])
    return nodes


def check_cells(text):
    found = subcircuit_ports(text)
    for cell, ports in PORTS.items():
        if cell not in found:
            raise BenchError(f"no .subckt {cell} in the netlist")
        if found[cell] != ports:
            raise BenchError(f"ports of {cell} differ from the bench's: {' '.join(found[cell])}")
    # A hold switch on a net the flip-flop lacks would make a new node and hold nothing.
    nodes = subcircuit_nodes(text, "dff")
    for net in HELD_FLOP_NETS:
        if net not in nodes:
            raise BenchError(f"dff has no net {net} for its hold switch")


def far_node(elements, row):
    """Far end of word line row, at the live column farthest from its port."""
    return array_bench.far_node(elements, word_line=f"wl{row}", row=row + 1,
                                column=array_bench.COLUMNS, side=array_bench.FAR_SIDE)


# ============================================================================
# Deck and run
# ============================================================================
def bits(row):
    return [(row >> bit) & 1 for bit in range(ADDRESS_BITS)]


def fill(template, header, netlist, rest, measured, far, stored, step):
    levels = ".param " + " ".join(f"rest{bit}={value}" for bit, value in enumerate(bits(rest)))
    levels += "\n.param " + " ".join(f"measured{bit}={value}" for bit, value in enumerate(bits(measured)))
    lines = [f"Shold_wl{row} wl{row} held_low hold 0 hold on" for row in range(ROWS)]
    fields = {"<header>": str(header), "<netlist>": str(netlist), "<levels>": levels,
              "<port>": f"wl{measured}", "<far>": far, "<lines>": "\n".join(lines),
              "<states>": "\n".join(array_bench.holds("xarray", stored)), "<step>": step}
    for field, value in fields.items():
        if field not in template:
            raise BenchError(f"the deck has no field {field}")
        template = template.replace(field, value)
    left = re.search(r"<[a-z]+>", template)
    if left:
        raise BenchError(f"the deck has an unknown field {left.group(0)}")
    return template


def run_ngspice(folder, deck, time_out=TIME_OUT_S):
    return array_bench.run_ngspice(folder, deck, time_out, name="row_path")


def usage_of_children():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime, used.ru_maxrss / 1024


# ============================================================================
# Figures
# ============================================================================
def figures(crossings):
    for earlier, later in ORDER:
        if not crossings[earlier] < crossings[later]:
            raise BenchError(f"{earlier} at {crossings[earlier]:.6g} s is not before "
                             f"{later} at {crossings[later]:.6g} s")
    return {
        "delay_ns": 1e9 * (crossings["far_rise_50"] - crossings["clock_second"]),
        "port_delay_ns": 1e9 * (crossings["port_rise"] - crossings["clock_second"]),
        "rise_ps": 1e12 * (crossings["far_rise_90"] - crossings["far_rise_10"]),
        "fall_ps": 1e12 * (crossings["far_fall_10"] - crossings["far_fall_90"]),
        "fall_delay_ns": 1e9 * (crossings["far_fall_50"] - crossings["clock_third"]),
    }


def bench(step, rest, measured):
    folder, header, netlist = array_bench.signoff_paths()
    text = array_bench.read_text(netlist, "netlist")
    check_cells(text)
    elements = array_bench.parse_array(text)
    deck = fill(array_bench.read_text(DECK, "deck"), header, netlist, rest, measured,
                far_node(elements, measured), array_bench.states(elements), step)
    output = run_ngspice(folder, deck)
    cpu, peak = usage_of_children()
    print(f"row_path: ngspice took {cpu:.1f} s of CPU time and {peak:.0f} MB at its peak", file=sys.stderr)
    return post(output)


def post(output):
    return figures(array_bench.parse_figures(output, CROSSINGS))


# ============================================================================
# Tests
# ============================================================================
FEMTOSECOND = 1e-15


def case(name):
    return array_bench.read_text(CASES / name, "case")


def good_crossings():
    return array_bench.parse_figures(case("good_output.txt"), CROSSINGS)


def holds(crossings):
    return all(crossings[earlier] < crossings[later] for earlier, later in ORDER)


def tight(pair, offset):
    """Good crossings with the pair apart by offset and every other pair still in order."""
    earlier, later = pair
    for moved, anchor, sign in ((earlier, later, -1), (later, earlier, 1)):
        crossings = good_crossings()
        crossings[moved] = crossings[anchor] + sign * FEMTOSECOND
        if holds(crossings):
            crossings[earlier] = crossings[later] - offset
            return crossings
    raise AssertionError(f"no single crossing brings {earlier} within 1 fs of {later}")


class Netlist(unittest.TestCase):
    def test_cells(self):
        check_cells(case("cells.spice"))

    def test_cell_missing(self):
        text = case("cells.spice").replace(".subckt dff ", ".subckt dff_old ")
        with self.assertRaisesRegex(BenchError, "no .subckt dff in"):
            check_cells(text)

    def test_decoder_ports_in_other_order(self):
        text = case("cells.spice").replace(" a0 a0b a1 a1b ", " a0b a0 a1 a1b ", 1)
        with self.assertRaisesRegex(BenchError, "ports of row_decoder16"):
            check_cells(text)

    def test_flop_ports_in_other_order(self):
        text = case("cells.spice").replace("dff d clk q qb", "dff d clk qb q")
        with self.assertRaisesRegex(BenchError, "ports of dff"):
            check_cells(text)

    def test_flop_net_missing(self):
        for net in HELD_FLOP_NETS:
            text = case("cells.spice").replace(f" {net} ", " renamed ")
            with self.subTest(net=net):
                with self.assertRaisesRegex(BenchError, f"dff has no net {net} for its hold switch"):
                    check_cells(text)

    def test_cell_twice(self):
        text = case("cells.spice") + ".subckt dff d clk q qb vdd vss\n.ends dff\n"
        with self.assertRaisesRegex(BenchError, "dff is defined twice"):
            check_cells(text)

    def test_far_nodes(self):
        elements = array_bench.parse_array(case("cells.spice"))
        self.assertEqual(far_node(elements, 0), "wl0__label6xt5")
        self.assertEqual(far_node(elements, MEASURED_ROW), f"wl{MEASURED_ROW}__label{MEASURED_ROW + 6}xt5")
        self.assertEqual(far_node(elements, 15), "wl15__label21xt5")

    def test_far_node_missing(self):
        text = case("cells.spice").replace("xx6_16_qb__", "xx6_14_qb__")
        with self.assertRaisesRegex(BenchError, "0 devices have a gate on wl5"):
            far_node(array_bench.parse_array(text), 5)

    def test_garbled_array(self):
        text = case("cells.spice").replace(" vss__label0xt74 sky130_fd_pr__nfet_01v8 ad=0.1512 pd=1.36 as=0.243 "
                                           "ps=1.945 w=1.08 l=0.15", "", 1)
        with self.assertRaisesRegex(BenchError, "unread line in array16x16"):
            array_bench.parse_array(text)


class Deck(unittest.TestCase):
    def filled(self, rest=REST_ROW, measured=MEASURED_ROW):
        elements = array_bench.parse_array(array_bench.with_storage(case("cells.spice")))
        return fill(array_bench.read_text(DECK, "deck"), "h.spice", "n.spice", rest, measured,
                    far_node(elements, measured), array_bench.states(elements), DEFAULT_STEP)

    def test_fields_filled(self):
        deck = self.filled(rest=10, measured=5)
        self.assertIn(".param rest0=0 rest1=1 rest2=0 rest3=1", deck)
        self.assertIn(".param measured0=1 measured1=0 measured2=1 measured3=0", deck)
        self.assertIn("save v(clk) v(wl5) v(xarray.wl5__label11xt5)", deck)
        self.assertIn("when v(wl5)=$&half", deck)
        self.assertIn("Shold_xx9_16_qb xarray.xx9_16_qb held_high hold 0 hold on", deck)
        self.assertIn("Shold_wl15 wl15 held_low hold 0 hold on", deck)
        self.assertIn(f"tran 1p $&stop 0 {DEFAULT_STEP}", deck)
        self.assertNotRegex(deck, r"<[a-z]+>")

    def test_other_rows(self):
        deck = self.filled(rest=0, measured=15)
        self.assertIn(".param rest0=0 rest1=0 rest2=0 rest3=0", deck)
        self.assertIn(".param measured0=1 measured1=1 measured2=1 measured3=1", deck)
        self.assertIn("v(xarray.wl15__label21xt5)", deck)

    def test_bits(self):
        self.assertEqual(bits(0), [0, 0, 0, 0])
        self.assertEqual(bits(1), [1, 0, 0, 0])
        self.assertEqual(bits(8), [0, 0, 0, 1])
        self.assertEqual(bits(15), [1, 1, 1, 1])

    def test_unknown_field(self):
        with self.assertRaisesRegex(BenchError, "unknown field <corner>"):
            fill("<header> <netlist> <levels> <port> <far> <lines> <states> <step> <corner>", "h", "n", 10, 5,
                 "f", {}, "1n")

    def test_field_missing(self):
        with self.assertRaisesRegex(BenchError, "no field <port>"):
            fill("<header> <netlist> <levels> <far> <lines> <states> <step>", "h", "n", 10, 5, "f", {}, "1n")


class Figures(unittest.TestCase):
    def test_good_output(self):
        result = post(case("good_output.txt"))
        self.assertAlmostEqual(result["delay_ns"], 0.668, places=9)
        self.assertAlmostEqual(result["port_delay_ns"], 0.664, places=9)
        self.assertAlmostEqual(result["rise_ps"], 160.0, places=6)
        self.assertAlmostEqual(result["fall_ps"], 108.0, places=6)
        self.assertAlmostEqual(result["fall_delay_ns"], 0.616, places=9)

    def test_order_edges(self):
        for earlier, later in ORDER:
            with self.subTest(earlier=earlier, later=later):
                figures(tight((earlier, later), FEMTOSECOND))
                for offset in (0, -FEMTOSECOND):
                    with self.assertRaisesRegex(BenchError, f"{earlier} at .* is not before {later} at"):
                        figures(tight((earlier, later), offset))

    def test_fall_before_rise(self):
        crossings = good_crossings()
        crossings["far_fall_90"], crossings["far_rise_90"] = crossings["far_rise_90"], crossings["far_fall_90"]
        with self.assertRaisesRegex(BenchError, "is not before"):
            figures(crossings)

    def test_crossing_missing(self):
        text = "\n".join(line for line in case("good_output.txt").splitlines() if "far_fall_10" not in line)
        with self.assertRaisesRegex(BenchError, "far_fall_10 printed 0 times"):
            post(text)

    def test_failed_measure(self):
        with self.assertRaisesRegex(BenchError, "out of interval"):
            post(case("failed_measure_output.txt"))

    def test_garbled(self):
        with self.assertRaisesRegex(BenchError, "far_rise_50 = 2.0930.00e-09 is not a number"):
            post(case("garbled_output.txt"))

    def test_cut_short(self):
        with self.assertRaisesRegex(BenchError, "port_rise printed 0 times"):
            post(case("cut_output.txt"))

    def test_empty(self):
        with self.assertRaisesRegex(BenchError, "clock_second printed 0 times"):
            post("")

    def test_not_finite(self):
        with self.assertRaisesRegex(BenchError, "not finite"):
            post(case("good_output.txt").replace("2.195000e-09", "inf"))

    def test_twice(self):
        with self.assertRaisesRegex(BenchError, "clock_third printed 2 times"):
            post(case("good_output.txt") + "clock_third         =  3.825000e-09\n")


class Options(unittest.TestCase):
    def test_defaults(self):
        self.assertEqual(options([]), (DEFAULT_STEP, REST_ROW, MEASURED_ROW))

    def test_step_and_rows(self):
        self.assertEqual(options(["--max-step", "10p", "--rows", "15", "0"]), ("10p", 15, 0))
        self.assertEqual(options(["--rows", "0", "15"]), (DEFAULT_STEP, 0, 15))

    def test_row_past_the_last(self):
        with self.assertRaisesRegex(BenchError, "row 16 is not one of 0 to 15"):
            options(["--rows", "16", "0"])
        with self.assertRaisesRegex(BenchError, "row -1 is not"):
            options(["--rows", "3", "-1"])

    def test_same_rows(self):
        with self.assertRaisesRegex(BenchError, "must differ"):
            options(["--rows", "7", "7"])

    def test_garbled_step(self):
        with self.assertRaisesRegex(BenchError, "not a number"):
            options(["--max-step", "fast"])

    def test_unknown(self):
        self.assertIsNone(options(["--corner", "tt"]))
        self.assertIsNone(options(["--rows", "3"]))


class DriverRun:
    """Runs a bench driver as signoff would, in a scratch folder; SCRIPT and LOG name the driver
    and the log it must leave."""

    SCRIPT = __file__
    LOG = "row_path.log"

    def run_driver(self, arguments=(), netlist_text=None, header_text="* header\n.param vdd=1.8\n", path=None):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "header.spice").write_text(header_text)
            netlist = Path(folder, "cells.spice")
            if netlist_text is not None:
                netlist.write_text(netlist_text)
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_HEADER=str(Path(folder, "header.spice")),
                               SIGNOFF_NETLIST=str(netlist))
            if path is not None:
                environment["PATH"] = path
            done = subprocess.run([sys.executable, self.SCRIPT, *arguments], env=environment, capture_output=True,
                                  text=True, timeout=300, cwd=folder)
            logged = Path(folder, self.LOG).exists()
        return done, logged

    def assert_refused(self, done, pattern):
        self.assertEqual(done.returncode, 1)
        self.assertRegex(done.stderr, pattern)
        self.assertEqual(done.stdout, "")


class Run(DriverRun, unittest.TestCase):
    def test_failed_run(self):
        # The header holds no models, so ngspice refuses every device.
        done, logged = self.run_driver(netlist_text=array_bench.with_storage(case("cells.spice")))
        self.assert_refused(done, "row_path: ngspice")
        self.assertTrue(logged)

    def test_ngspice_not_found(self):
        done, logged = self.run_driver(netlist_text=array_bench.with_storage(case("cells.spice")),
                                       path="/nonexistent")
        self.assert_refused(done, "ngspice not found")

    def test_missing_netlist(self):
        done, logged = self.run_driver()
        self.assert_refused(done, "netlist .*cells.spice")
        self.assertFalse(logged)

    def test_storage_nets_missing(self):
        done, logged = self.run_driver(netlist_text=case("cells.spice"))
        self.assert_refused(done, "storage nets are not in the netlist")
        self.assertFalse(logged)

    def test_post_good(self):
        done, _ = self.run_driver(["post", str(CASES / "good_output.txt")])
        self.assertEqual(done.returncode, 0)
        self.assertEqual(done.stdout.split("\n")[0], "delay_ns = 0.668")

    def test_post_missing_output(self):
        done, _ = self.run_driver(["post", str(CASES / "not_there.txt")])
        self.assert_refused(done, "ngspice output .*not_there.txt: No such file")

    def test_post_empty_output(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt") as empty:
            done, _ = self.run_driver(["post", empty.name])
        self.assert_refused(done, "is empty")

    def test_post_garbled_output(self):
        done, _ = self.run_driver(["post", str(CASES / "garbled_output.txt")])
        self.assert_refused(done, "not a number")

    def test_usage(self):
        done, _ = self.run_driver(["--rows", "3"])
        self.assertEqual(done.returncode, 2)
        self.assertEqual(done.stdout, "")


# ============================================================================
# Main
# ============================================================================
def rows_of(arguments):
    rows = []
    for text in arguments:
        if not re.fullmatch(r"\d+", text) or int(text) >= ROWS:
            raise BenchError(f"row {text} is not one of 0 to {ROWS - 1}")
        rows.append(int(text))
    if rows[0] == rows[1]:
        raise BenchError("the rest row and the measured row must differ")
    return rows


def options(arguments):
    step, rest, measured = DEFAULT_STEP, REST_ROW, MEASURED_ROW
    left = list(arguments)
    while left:
        if left[0] == "--max-step" and len(left) >= 2:
            step = left[1]
            array_bench.value_of(step)
            left = left[2:]
        elif left[0] == "--rows" and len(left) >= 3:
            rest, measured = rows_of(left[1:3])
            left = left[3:]
        else:
            return None
    return step, rest, measured


def main(arguments):
    try:
        if arguments[:1] == ["test"]:
            program = unittest.main(argv=[sys.argv[0]], exit=False, verbosity=1)
            return 0 if program.result.wasSuccessful() else 1
        if arguments[:1] == ["post"] and len(arguments) == 2:
            result = post(array_bench.read_text(arguments[1], "ngspice output"))
        else:
            chosen = options(arguments)
            result = bench(*chosen) if chosen is not None else None
        if result is not None:
            for name, number in result.items():
                print(f"{name} = {number:.6g}")
            return 0
    except BenchError as error:
        print(f"row_path: {error}", file=sys.stderr)
        return 1
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
