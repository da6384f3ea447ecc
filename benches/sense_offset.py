#!/usr/bin/env python3
# ============================================================================
# sense_offset.py -- sense amplifier offset from the bisection log
# ============================================================================

import importlib.util
import io
import math
import os
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path

USAGE = """\
usage: sense_offset.py [DIR]   offset_mv and abs_offset_mv of the run in DIR (default $SIGNOFF_DIR)
       sense_offset.py test    unit tests"""

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sense_offset"

# benches/array.py by path, because a module named array would shadow Python's own
_spec = importlib.util.spec_from_file_location("array_bench", ROOT / "benches" / "array.py")
array_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(array_bench)

BenchError = array_bench.BenchError

STEPS = "sense_offset_steps.txt"
RUN_LOG = "run.log"
HEADER = ["diff_mv", "decision"]

# Search, in mV
LOW_MV = -300.0
HIGH_MV = 300.0
HALVINGS = 12
EVALUATIONS = HALVINGS + 2

# ngspice writes the differential with six significant digits.
PRINTED_TOLERANCE_MV = 1e-3


# ============================================================================
# Log
# ============================================================================
def read_steps(text):
    """Differential and decision (True for dout high) of every evaluation."""
    lines = text.splitlines()
    if not lines:
        raise BenchError(f"{STEPS} is empty")
    if lines[0].split() != HEADER:
        raise BenchError(f"{STEPS} does not begin with '{' '.join(HEADER)}': {lines[0]!r}")
    steps = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        if len(fields) == 2 and fields[1] == "unresolved":
            raise BenchError(f"line {number}: the latch reached no decision at {fields[0]} mV")
        if len(fields) != 2 or fields[1] not in ("0", "1"):
            raise BenchError(f"line {number} is not 'diff_mv decision': {line!r}")
        try:
            value = float(fields[0])
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise BenchError(f"line {number} holds no differential: {line!r}")
        steps.append((value, fields[1] == "1"))
    return steps


def offset_of(steps):
    """Middle of the final bracket, once the steps are shown to be the search.

    Both ends come first, then every step lies in the middle of the bracket
    that the earlier decisions leave. The bracket is kept from the exact
    middles, so the rounding of the printed values does not build up.
    """
    low, high = LOW_MV, HIGH_MV
    for index, (value, dout_high) in enumerate(steps):
        if index >= EVALUATIONS:
            raise BenchError(f"{len(steps)} evaluations, where the search makes {EVALUATIONS}")
        if index == 0:
            expected = LOW_MV
        elif index == 1:
            expected = HIGH_MV
        else:
            expected = (low + high) / 2
        if abs(value - expected) > PRINTED_TOLERANCE_MV:
            raise BenchError(f"evaluation {index + 1} is at {value:g} mV, where the search "
                             f"puts it at {expected:.6f} mV")
        if index == 0 and dout_high:
            raise BenchError(f"dout is high at the low end, {LOW_MV:g} mV")
        if index == 1 and not dout_high:
            raise BenchError(f"dout is low at the high end, {HIGH_MV:g} mV")
        if index >= 2:
            if dout_high:
                high = expected
            else:
                low = expected
    if len(steps) < EVALUATIONS:
        raise BenchError(f"the log stops after {len(steps)} of {EVALUATIONS} evaluations")
    if low == LOW_MV or high == HIGH_MV:
        raise BenchError(f"the final bracket {low:.4f} to {high:.4f} mV touches an end of the search")
    return (low + high) / 2


def check_run_log(text):
    """A failed or fallen-back ngspice run, as the array bench reads them."""
    for line in text.splitlines():
        if array_bench.FAILURE.search(line):
            raise BenchError(f"ngspice: {line.strip()}")
        if array_bench.FALLBACK.search(line):
            raise BenchError(f"the operating point fell back from Newton's method: {line.strip()}")


def figures(folder):
    folder = Path(folder)
    check_run_log(array_bench.read_text(folder / RUN_LOG, "run log"))
    try:
        text = (folder / STEPS).read_text()
    except OSError as error:
        raise BenchError(f"{folder / STEPS}: {error.strerror}")
    offset = offset_of(read_steps(text))
    return {"offset_mv": offset, "abs_offset_mv": abs(offset)}


def main(arguments):
    if arguments == ["test"]:
        program = unittest.main(argv=[sys.argv[0]], exit=False)
        return 0 if program.result.wasSuccessful() else 1
    if len(arguments) > 1 or arguments[:1] in (["-h"], ["--help"]):
        print(USAGE, file=sys.stderr)
        return 2
    folder = arguments[0] if arguments else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("sense_offset: SIGNOFF_DIR is not set and no folder was given", file=sys.stderr)
        return 2
    try:
        values = figures(folder)
    except BenchError as error:
        print(f"sense_offset: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.4f}")
    return 0


# ============================================================================
# Tests
# ============================================================================
# A case file holds a SOURCE line and then the log or run log as written.
def case(name):
    lines = (CASES / name).read_text().splitlines(keepends=True)
    if not lines or not lines[0].startswith("SOURCE "):
        raise AssertionError(f"case {name} has no SOURCE line")
    return "".join(lines[1:])


def case_offset(name):
    return offset_of(read_steps(case(name)))


def edited(name, change):
    """The case's log with the line of each index replaced, or dropped for None."""
    lines = case(name).splitlines()
    for index, line in change.items():
        lines[index] = line
    return "\n".join(line for line in lines if line is not None) + "\n"


def grid_middle(cell):
    """Middle of the cell-th of the 4096 final brackets."""
    return LOW_MV + (cell + 0.5) * (HIGH_MV - LOW_MV) / 2 ** HALVINGS


class Search(unittest.TestCase):
    def test_sample(self):
        self.assertAlmostEqual(case_offset("sample.txt"), 3.442383, places=5)

    def test_largest_sample(self):
        self.assertAlmostEqual(case_offset("largest.txt"), -10.913086, places=5)

    def test_inside_plus_120(self):
        self.assertAlmostEqual(case_offset("inside_plus_120.txt"), grid_middle(2866), places=9)
        self.assertLess(case_offset("inside_plus_120.txt"), 120)

    def test_past_plus_120(self):
        self.assertAlmostEqual(case_offset("past_plus_120.txt"), grid_middle(2867), places=9)
        self.assertGreater(case_offset("past_plus_120.txt"), 120)

    def test_inside_minus_120(self):
        self.assertAlmostEqual(case_offset("inside_minus_120.txt"), grid_middle(1229), places=9)
        self.assertGreater(case_offset("inside_minus_120.txt"), -120)

    def test_past_minus_120(self):
        self.assertAlmostEqual(case_offset("past_minus_120.txt"), grid_middle(1228), places=9)
        self.assertLess(case_offset("past_minus_120.txt"), -120)

    def test_inside_high_end(self):
        self.assertAlmostEqual(case_offset("inside_high_end.txt"), grid_middle(4094), places=9)

    def test_inside_low_end(self):
        self.assertAlmostEqual(case_offset("inside_low_end.txt"), grid_middle(1), places=9)

    def test_pinned_high(self):
        with self.assertRaisesRegex(BenchError, "touches an end"):
            case_offset("pinned_high.txt")

    def test_pinned_low(self):
        with self.assertRaisesRegex(BenchError, "touches an end"):
            case_offset("pinned_low.txt")

    def test_wrong_high_end(self):
        with self.assertRaisesRegex(BenchError, "low at the high end"):
            case_offset("wrong_high_end.txt")

    def test_wrong_low_end(self):
        with self.assertRaisesRegex(BenchError, "high at the low end"):
            case_offset("wrong_low_end.txt")

    def test_unresolved(self):
        with self.assertRaisesRegex(BenchError, "no decision"):
            case_offset("unresolved.txt")

    def test_one_short(self):
        with self.assertRaisesRegex(BenchError, "stops after 13 of 14"):
            offset_of(read_steps(edited("sample.txt", {14: None})))

    def test_one_extra(self):
        with self.assertRaisesRegex(BenchError, "15 evaluations"):
            offset_of(read_steps(case("sample.txt") + "3.44238 1\n"))

    def test_truncated_line(self):
        with self.assertRaisesRegex(BenchError, "line 15 is not"):
            read_steps(edited("sample.txt", {14: "3.36"}))

    def test_steps_swapped(self):
        lines = case("sample.txt").splitlines()
        with self.assertRaisesRegex(BenchError, "evaluation 5 is at"):
            offset_of(read_steps(edited("sample.txt", {5: lines[6], 6: lines[5]})))

    def test_ends_swapped(self):
        lines = case("sample.txt").splitlines()
        with self.assertRaisesRegex(BenchError, "evaluation 1 is at"):
            offset_of(read_steps(edited("sample.txt", {1: lines[2], 2: lines[1]})))

    def test_step_inside_tolerance(self):
        self.assertAlmostEqual(offset_of(read_steps(edited("sample.txt", {7: "18.7509 1"}))),
                               3.442383, places=5)

    def test_step_past_tolerance(self):
        with self.assertRaisesRegex(BenchError, "evaluation 7 is at"):
            offset_of(read_steps(edited("sample.txt", {7: "18.7511 1"})))

    def test_garbled_number(self):
        with self.assertRaisesRegex(BenchError, "no differential"):
            read_steps(edited("sample.txt", {4: "1S0 1"}))

    def test_not_finite(self):
        with self.assertRaisesRegex(BenchError, "no differential"):
            read_steps(edited("sample.txt", {4: "nan 1"}))

    def test_garbled_decision(self):
        with self.assertRaisesRegex(BenchError, "line 5 is not"):
            read_steps(edited("sample.txt", {4: "150 high"}))

    def test_header_missing(self):
        with self.assertRaisesRegex(BenchError, "does not begin"):
            read_steps(edited("sample.txt", {0: None}))

    def test_empty(self):
        with self.assertRaisesRegex(BenchError, "is empty"):
            read_steps("")

    def test_header_only(self):
        with self.assertRaisesRegex(BenchError, "stops after 0 of 14"):
            offset_of(read_steps("diff_mv decision\n"))


class RunLog(unittest.TestCase):
    def test_clean(self):
        check_run_log(case("run_log.txt"))

    def test_gmin_stepping(self):
        with self.assertRaisesRegex(BenchError, "fell back"):
            check_run_log(case("run_log.txt") + "Warning: singular matrix:  check node xdut.q\n"
                          "Note: Starting dynamic gmin stepping\n")

    def test_source_stepping(self):
        with self.assertRaisesRegex(BenchError, "fell back"):
            check_run_log(case("run_log.txt") + "Note: Starting source stepping\n")

    def test_error_line(self):
        with self.assertRaisesRegex(BenchError, "ngspice"):
            check_run_log(case("run_log.txt") + "Error: no such vector v(dout)\n")

    def test_timestep_too_small(self):
        with self.assertRaisesRegex(BenchError, "ngspice"):
            check_run_log(case("run_log.txt") + "doAnalyses: TRAN:  Timestep too small\n")


class Main(unittest.TestCase):
    def setUp(self):
        self.folder = Path(tempfile.mkdtemp())
        (self.folder / STEPS).write_text(case("sample.txt"))
        (self.folder / RUN_LOG).write_text(case("run_log.txt"))

    def tearDown(self):
        shutil.rmtree(self.folder)

    def run_main(self, arguments):
        output = io.StringIO()
        with redirect_stdout(output), redirect_stderr(io.StringIO()):
            status = main(arguments)
        return status, output.getvalue()

    def test_figures(self):
        status, output = self.run_main([str(self.folder)])
        self.assertEqual(status, 0)
        self.assertEqual(output, "offset_mv = 3.4424\nabs_offset_mv = 3.4424\n")

    def test_negative_offset(self):
        (self.folder / STEPS).write_text(case("inside_minus_120.txt"))
        status, output = self.run_main([str(self.folder)])
        self.assertEqual(status, 0)
        self.assertEqual(output, "offset_mv = -119.8975\nabs_offset_mv = 119.8975\n")

    def test_signoff_dir(self):
        saved = os.environ.get("SIGNOFF_DIR")
        os.environ["SIGNOFF_DIR"] = str(self.folder)
        try:
            status, output = self.run_main([])
        finally:
            if saved is None:
                del os.environ["SIGNOFF_DIR"]
            else:
                os.environ["SIGNOFF_DIR"] = saved
        self.assertEqual((status, output.count(" = ")), (0, 2))

    def test_log_missing(self):
        (self.folder / STEPS).unlink()
        self.assertEqual(self.run_main([str(self.folder)]), (1, ""))

    def test_run_log_missing(self):
        (self.folder / RUN_LOG).unlink()
        self.assertEqual(self.run_main([str(self.folder)]), (1, ""))

    def test_pinned_prints_nothing(self):
        (self.folder / STEPS).write_text(case("pinned_low.txt"))
        self.assertEqual(self.run_main([str(self.folder)]), (1, ""))

    def test_fallback_prints_nothing(self):
        (self.folder / RUN_LOG).write_text("Note: Starting true gmin stepping\n")
        self.assertEqual(self.run_main([str(self.folder)]), (1, ""))


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
