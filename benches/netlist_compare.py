#!/usr/bin/env python3
# ============================================================================
# netlist_compare.py -- array bench on two netlists, within 2%
# ============================================================================

import hashlib
import importlib.util
import sys
import tempfile
import unittest
from pathlib import Path

# The array bench's readers and its once-printed-number check serve here too.
_spec = importlib.util.spec_from_file_location("array_bench", Path(__file__).resolve().parent / "array.py")
array_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(array_bench)
CompareError = array_bench.BenchError
read = array_bench.read_text

USAGE = """\
usage: netlist_compare.py REDUCED_RUN FULL_RUN   compare two array bench runs of signoff sim
       netlist_compare.py test                   unit tests"""

CELL = "array16x16"
LIMIT_PCT = 2.0

# diff_1ns_mv is a full swing at 16 rows, which no wire resistance moves.
COMPARED = ("bl_cap_ff", "replica_cap_ff", "wl_delay_ps", "diff_10ps_mv", "read_current_ua",
            "replica_current_ua")


# ============================================================================
# Runs
# ============================================================================
def read_run(folder):
    """Figures the bench printed and a digest of the array's netlist, from one run folder."""
    folder = Path(folder)
    figures = read_figures(read(folder / "command.log", "bench output"))
    return figures, digest(read(folder / "cells.spice", "netlist"))


def read_figures(text):
    printed = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        name = name.strip()
        if equals and name in COMPARED:
            printed.setdefault(name, []).append(value.strip())
    figures = {}
    for name in COMPARED:
        figures[name] = array_bench.one_number(name, printed.get(name, []))
        if figures[name] == 0:
            raise CompareError(f"{name} = 0 cannot be compared")
    return figures


def digest(text):
    """Hash of the array's subcircuit, so that two runs of one netlist are told apart from two netlists."""
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", CELL]]
    if len(starts) != 1:
        raise CompareError(f"the netlist defines {CELL} {len(starts)} times, expected once")
    body = []
    for line in lines[starts[0]:]:
        body.append(line.strip())
        if line.split()[:1] == [".ends"]:
            break
    else:
        raise CompareError(f".subckt {CELL} has no .ends")
    return hashlib.sha256("\n".join(body).encode()).hexdigest()


# ============================================================================
# Comparison
# ============================================================================
def deviations(reduced, full):
    return {name: 100 * (reduced[name] - full[name]) / abs(full[name]) for name in COMPARED}


def compare(reduced_run, full_run):
    reduced, reduced_digest = reduced_run
    full, full_digest = full_run
    if reduced_digest == full_digest:
        raise CompareError(f"both runs simulated the same {CELL} netlist, so nothing was compared")
    moved = deviations(reduced, full)
    worst = max(COMPARED, key=lambda name: (abs(moved[name]), name))
    lines = [f"{name:20s} {reduced[name]:12.6g} {full[name]:12.6g} {moved[name]:+8.3f}%" for name in COMPARED]
    failed = [name for name in COMPARED if not abs(moved[name]) <= LIMIT_PCT]
    return lines, worst, moved[worst], failed


def main(arguments):
    if arguments == ["test"]:
        program = unittest.main(argv=[sys.argv[0]], exit=False, verbosity=1)
        return 0 if program.result.wasSuccessful() else 1
    if len(arguments) != 2:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        lines, worst, moved, failed = compare(read_run(arguments[0]), read_run(arguments[1]))
    except CompareError as error:
        print(f"netlist_compare: {error}", file=sys.stderr)
        return 1
    print(f"{'figure':20s} {'reduced':>12s} {'full':>12s} {'moved':>9s}")
    print("\n".join(lines))
    print(f"largest move {worst} {moved:+.3f}%, limit {LIMIT_PCT:g}%")
    if failed:
        print(f"netlist_compare: FAIL, {', '.join(failed)} moved by more than {LIMIT_PCT:g}%")
        return 1
    print("netlist_compare: PASS")
    return 0


# ============================================================================
# Tests
# ============================================================================
FULL = {"bl_cap_ff": 19.0, "replica_cap_ff": 21.0, "wl_delay_ps": 3.3, "diff_10ps_mv": 100.0,
        "read_current_ua": 350.0, "replica_current_ua": 1300.0}
NETLIST = ".subckt array16x16 bl wl vdd vss\nX1 bl wl q vss sky130_fd_pr__nfet_01v8 w=1.08 l=0.15\n.ends\n"


def run(figures, digest_text="reduced"):
    return dict(figures), digest_text


class Compare(unittest.TestCase):
    def moved(self, name, factor):
        reduced = dict(FULL)
        reduced[name] = FULL[name] * factor
        return compare(run(reduced), run(FULL, "full"))

    def test_inside_both_ways(self):
        for name in COMPARED:
            for factor in (1.0199, 0.9801):
                self.assertEqual(self.moved(name, factor)[3], [], f"{name} {factor}")

    def test_just_past_both_ways(self):
        for name in COMPARED:
            for factor in (1.0201, 0.9799):
                self.assertEqual(self.moved(name, factor)[3], [name], f"{name} {factor}")

    def test_negative_full_figure(self):
        full = dict(FULL, diff_10ps_mv=-100.0)
        reduced = dict(full, diff_10ps_mv=-103.0)
        lines, worst, moved, failed = compare(run(reduced), run(full, "full"))
        self.assertEqual((worst, failed), ("diff_10ps_mv", ["diff_10ps_mv"]))
        self.assertAlmostEqual(moved, -3.0)

    def test_worst_in_both_orders(self):
        reduced = dict(FULL, bl_cap_ff=19.0 * 1.01, wl_delay_ps=3.3 * 0.985)
        self.assertEqual(compare(run(reduced), run(FULL, "full"))[1], "wl_delay_ps")
        reduced = dict(FULL, bl_cap_ff=19.0 * 0.985, wl_delay_ps=3.3 * 1.01)
        self.assertEqual(compare(run(reduced), run(FULL, "full"))[1], "bl_cap_ff")

    def test_one_netlist_twice(self):
        with self.assertRaisesRegex(CompareError, "same array16x16 netlist"):
            compare(run(FULL, "same"), run(FULL, "same"))


class Reading(unittest.TestCase):
    def output(self, skip=None, extra=""):
        return "".join(f"{name} = {value}\n" for name, value in FULL.items() if name != skip) + extra

    def test_figures(self):
        self.assertEqual(read_figures(self.output() + "diff_1ns_mv = 1822\n"), FULL)

    def test_missing(self):
        with self.assertRaisesRegex(CompareError, "replica_current_ua printed 0 times"):
            read_figures(self.output(skip="replica_current_ua"))

    def test_twice(self):
        with self.assertRaisesRegex(CompareError, "bl_cap_ff printed 2 times"):
            read_figures(self.output(extra="bl_cap_ff = 19\n"))

    def test_garbled(self):
        with self.assertRaisesRegex(CompareError, "wl_delay_ps = 3.3.1 is not a number"):
            read_figures(self.output().replace("wl_delay_ps = 3.3", "wl_delay_ps = 3.3.1"))

    def test_not_finite_or_zero(self):
        for value, pattern in (("nan", "not finite"), ("inf", "not finite"), ("0", "cannot be compared")):
            with self.assertRaisesRegex(CompareError, pattern):
                read_figures(self.output().replace("wl_delay_ps = 3.3", f"wl_delay_ps = {value}"))

    def test_digest_ignores_what_lies_outside(self):
        self.assertEqual(digest("* one\n" + NETLIST), digest(".subckt dff d q\n.ends\n" + NETLIST))
        self.assertNotEqual(digest(NETLIST), digest(NETLIST.replace("w=1.08", "w=1.62")))

    def test_digest_refuses(self):
        with self.assertRaisesRegex(CompareError, "defines array16x16 0 times"):
            digest(".subckt dff d q\n.ends\n")
        with self.assertRaisesRegex(CompareError, "defines array16x16 2 times"):
            digest(NETLIST + NETLIST)
        with self.assertRaisesRegex(CompareError, "has no .ends"):
            digest(NETLIST.replace(".ends\n", ""))

    def test_run_folders(self):
        with tempfile.TemporaryDirectory() as top:
            for name, netlist in (("reduced", NETLIST.replace("w=1.08", "w=1.080")), ("full", NETLIST)):
                Path(top, name).mkdir()
                Path(top, name, "command.log").write_text(self.output())
                Path(top, name, "cells.spice").write_text(netlist)
            self.assertEqual(main([str(Path(top, "reduced")), str(Path(top, "full"))]), 0)
            self.assertEqual(main([str(Path(top, "full")), str(Path(top, "full"))]), 1)
            Path(top, "full", "command.log").unlink()
            self.assertEqual(main([str(Path(top, "reduced")), str(Path(top, "full"))]), 1)
            Path(top, "reduced", "cells.spice").write_text("")
            self.assertEqual(main([str(Path(top, "reduced")), str(Path(top, "reduced"))]), 1)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
