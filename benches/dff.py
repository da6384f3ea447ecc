#!/usr/bin/env python3
# ============================================================================
# dff.py -- flip-flop bench driver, setup and hold searches
# ============================================================================

import importlib.util
import math
import os
import re
import resource
import select
import subprocess
import sys
import tempfile
import time
import unittest
from collections import namedtuple
from pathlib import Path

USAGE = """\
usage: dff.py [--max-step STEP]         setup, hold and clock-to-q at the corner signoff names
       dff.py [--max-step STEP] sweep   both searches, then a fixed-step sweep around each figure
       dff.py test                      unit tests"""

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "dff.sp"
CASES = ROOT / "tests" / "cases" / "dff"

# benches/array.py by path, because a module named array would shadow Python's own
_spec = importlib.util.spec_from_file_location("array_bench", ROOT / "benches" / "array.py")
array_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(array_bench)

CELL = "dff"
PORTS = ["d", "clk", "q", "qb", "vdd", "vss"]

# Searches, in ns
# Each bracket runs from the hard end, which must fail, to the easy end,
# which must pass. 9 and 10 halvings end at 1.95 ps and 1.46 ps.
SETUP_HARD = 0.0
SETUP_EASY = 1.0
SETUP_STEPS = 9
HOLD_HARD = -1.0
HOLD_EASY = 0.5
HOLD_STEPS = 10

# Trial verdicts
CLK_Q_SLACK = 1.10
SETTLED_LEAD_NS = 2.0
RAIL_FRACTION = 0.1

SWEEP_STEP_NS = 0.002
SWEEP_POINTS = 10

TIME_OUT_S = 120
FIGURES = ("setup_ns", "hold_ns", "clk_q_ns")

FAILURE = re.compile(r"^\s*(error|fatal)\b|error:|failed!|timestep too small|simulation\(s\) aborted|"
                     r"interrupted due to error|no such command|undefined parameter|not available|"
                     r"no such vector|unable to open|could not find|can't find|unknown (subckt|model)", re.I)
VALUE_LINE = re.compile(r"^([a-z_][a-z0-9_]*) = (\S+)$", re.I)
STEP = re.compile(r"^(\d+\.?\d*|\.\d+)[fpn]$")


BenchError = array_bench.BenchError


Trial = namedtuple("Trial", "captured clk_q_ns")
Found = namedtuple("Found", "value end")
Polarity = namedtuple("Polarity", "clk_q_ns setup hold")
Row = namedtuple("Row", "kind bit found swept_ns changes agrees")


# ============================================================================
# Netlist and deck
# ============================================================================
# File reading and continuation lines as in the array bench
read_text = array_bench.read_text
logical_lines = array_bench.logical_lines


def check_netlist(text):
    """Kit devices of the flip-flop's subcircuit, which must have the bench's ports."""
    lines = [line.split() for line in logical_lines(text)]
    defined = {tokens[1].lower() for tokens in lines if tokens[0].lower() == ".subckt" and len(tokens) > 1}
    ports = None
    devices = 0
    instances = 0
    ended = False
    for tokens in lines:
        head = tokens[0].lower()
        if head == ".subckt" and tokens[1:2] == [CELL]:
            if ports is not None:
                raise BenchError(f"{CELL} is defined twice")
            ports = tokens[2:]
        elif ports is None or ended:
            continue
        elif head == ".ends":
            ended = True
        elif head[0] in "xm":
            positional = [token for token in tokens if "=" not in token]
            model = positional[-1].lower()
            if model.startswith("sky130_fd_pr__") and len(positional) == 6:
                devices += 1
            elif head[0] == "x" and model in defined and len(positional) > 2:
                instances += 1
            else:
                raise BenchError(f"unread line in {CELL}: {' '.join(tokens)}")
        elif head[0] not in "rc" or len(tokens) < 4:
            raise BenchError(f"unread line in {CELL}: {' '.join(tokens)}")
    if ports is None:
        raise BenchError(f"no .subckt {CELL} in the netlist")
    if not ended:
        raise BenchError(f".subckt {CELL} has no .ends")
    if ports != PORTS:
        raise BenchError(f"ports of {CELL} differ from the bench's: {' '.join(ports)}")
    if devices + instances == 0:
        raise BenchError(f"{CELL} holds no device")
    return devices


def fill(template, header, netlist):
    fields = {"<header>": str(header), "<netlist>": str(netlist)}
    for field, value in fields.items():
        if field not in template:
            raise BenchError(f"the deck has no field {field}")
        template = template.replace(field, value)
    left = re.search(r"<[a-z]+>", template)
    if left:
        raise BenchError(f"the deck has an unknown field {left.group(0)}")
    return template


# ============================================================================
# ngspice in pipe mode
# ============================================================================
def refuse_failures(lines):
    for line in lines:
        if FAILURE.search(line):
            raise BenchError(f"ngspice: {line.strip()}")
    return lines


def parse_values(lines, names):
    """Values printed after the @@values line, each name exactly once."""
    refuse_failures(lines)
    if "@@values" not in lines:
        raise BenchError("ngspice printed no values")
    printed = {}
    for line in lines[lines.index("@@values") + 1:]:
        match = VALUE_LINE.match(line.strip())
        if match:
            printed.setdefault(match.group(1).lower(), []).append(match.group(2))
    return {name: array_bench.one_number(name, printed.get(name, [])) for name in names}


class Ngspice:
    def __init__(self, folder, deck, log_name="dff.log", time_out=TIME_OUT_S):
        self.time_out = time_out
        self.asked = 0
        self.buffer = b""
        path = Path(folder) / "dff.sp"
        path.write_text(deck)
        self.log = open(Path(folder) / log_name, "w")
        try:
            self.process = subprocess.Popen(["ngspice", "-p", path.name], cwd=folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            self.log.close()
            raise BenchError("ngspice not found")
        try:
            refuse_failures(self.ask(["set noaskquit"]))
        except BenchError:
            self.close()
            raise

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()

    def ask(self, commands):
        """Lines that ngspice printed for the commands, up to a marker of its own."""
        self.asked += 1
        marker = f"@@answer{self.asked}"
        text = "\n".join(commands + [f"echo {marker}"]) + "\n"
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except (BrokenPipeError, OSError):
            self.stopped([])
        lines = []
        deadline = time.monotonic() + self.time_out
        while True:
            while b"\n" in self.buffer:
                raw, _, self.buffer = self.buffer.partition(b"\n")
                line = raw.decode(errors="replace").rstrip()
                self.log.write(line + "\n")
                if line.strip() == marker:
                    return lines
                lines.append(line)
            left = deadline - time.monotonic()
            if left <= 0 or not select.select([self.process.stdout], [], [], left)[0]:
                self.process.kill()
                raise BenchError(f"ngspice gave no answer in {self.time_out} s")
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                self.stopped(lines)
            self.buffer += chunk

    def stopped(self, lines):
        code = self.process.wait()
        first = next((line.strip() for line in lines if FAILURE.search(line)), "no error line")
        raise BenchError(f"ngspice stopped with {code} before it answered: {first}")

    def values(self, commands, names):
        return parse_values(self.ask(commands + ["echo @@values", "print " + " ".join(names)]), names)

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write(b"quit\n")
                self.process.stdin.close()
                self.process.wait(timeout=10)
            except (BrokenPipeError, OSError, subprocess.TimeoutExpired):
                self.process.kill()
                self.process.wait()
        self.log.close()


# ============================================================================
# Trials
# ============================================================================
def captured(bit, supply, q_edge, q_end):
    """Whether q moved from the stored value to bit by the end of the trial."""
    stored = (1 - bit) * supply
    if abs(q_edge - stored) > RAIL_FRACTION * supply:
        raise BenchError(f"q was at {q_edge:.4g} V at the measured edge, where the stored {1 - bit} "
                         f"is {stored:g} V")
    return abs(q_end - bit * supply) <= RAIL_FRACTION * supply


def passes(trial, settled_ns):
    return trial.captured and trial.clk_q_ns <= CLK_Q_SLACK * settled_ns


class Flop:
    """The flip-flop in one ngspice process, one trial a call."""

    def __init__(self, spice, max_step=None):
        self.spice = spice
        self.trials = []
        self.phase = "search"
        if max_step is not None:
            refuse_failures(spice.ask([f"alterparam tmax = {max_step}", "reset"]))
        timing = spice.values([], ["tfall", "tedge", "tstop", "tmax", "slope"])
        self.max_step_ps = timing["tmax"] * 1e12
        self.edge_ns = timing["tedge"] * 1e9
        self.stop_ns = timing["tstop"] * 1e9
        slope_ns = timing["slope"] * 1e9
        if (self.edge_ns - SETTLED_LEAD_NS - slope_ns <= timing["tfall"] * 1e9
                or self.edge_ns + HOLD_EASY + slope_ns >= self.stop_ns - 0.5):
            raise BenchError("the deck's timing leaves no room for the settled lead or the hold bracket")
        self.never_ns = self.stop_ns + 10

    def run(self, bit, right_ns, wrong_ns):
        commands = ["destroy all",
                    f"alterparam bit = {bit}",
                    f"alterparam tright = {right_ns * 1e-9:.17g}",
                    f"alterparam twrong = {wrong_ns * 1e-9:.17g}",
                    "reset",
                    "tran 1p $&tstop 0 $&tmax",
                    "let supply = v(vdd)[0]",
                    "let half = supply / 2",
                    "meas tran clock when v(clk)=$&half rise=2",
                    "meas tran q_edge find v(q) at=$&clock",
                    "let q_end = v(q)[length(v(q)) - 1]"]
        values = self.spice.values(commands, ["supply", "clock", "q_edge", "q_end"])
        if not captured(bit, values["supply"], values["q_edge"], values["q_end"]):
            return Trial(False, None)

        # The crossing is asked for only once q has ended at bit, because any
        # failed measure voids the answer. The last crossing is taken, so a q
        # that glitches back and recovers is timed from its final edge.
        crossing = self.spice.values(["meas tran q_cross when v(q)=$&half cross=last"], ["q_cross"])["q_cross"]
        return Trial(True, (crossing - values["clock"]) * 1e9)

    def settled(self, bit):
        trial = self.run(bit, self.edge_ns - SETTLED_LEAD_NS, self.never_ns)
        self.trials.append((self.phase, "settled", bit, SETTLED_LEAD_NS, trial, trial.captured))
        if not trial.captured:
            raise BenchError(f"the flip-flop did not capture {bit} with the data settled "
                             f"{SETTLED_LEAD_NS:g} ns ahead")
        return trial.clk_q_ns

    def trial(self, kind, bit, time_ns):
        if kind == "setup":
            return self.run(bit, self.edge_ns - time_ns, self.never_ns)
        return self.run(bit, self.edge_ns - SETTLED_LEAD_NS, self.edge_ns + time_ns)


def decide(flop, kind, bit, time_ns, settled_ns):
    trial = flop.trial(kind, bit, time_ns)
    passed = passes(trial, settled_ns)
    flop.trials.append((flop.phase, kind, bit, time_ns, trial, passed))
    return passed


# ============================================================================
# Searches and figures
# ============================================================================
BRACKETS = {"setup": (SETUP_HARD, SETUP_EASY, SETUP_STEPS), "hold": (HOLD_HARD, HOLD_EASY, HOLD_STEPS)}


def search(trial_passes, hard, easy, steps):
    """Smallest passing value on the bracket's grid, or the bracket end it stopped at."""
    if not trial_passes(easy):
        return Found(None, easy)
    if trial_passes(hard):
        return Found(None, hard)
    low, high = hard, easy
    for _ in range(steps):
        middle = (low + high) / 2
        if trial_passes(middle):
            high = middle
        else:
            low = middle
    if high == easy:
        return Found(None, easy)
    return Found(high, None)


def worst(first, second):
    if first is None or second is None:
        return None
    return max(first, second)


def worst_found(kind, first, second):
    """The worse of two searches. A search that passes at its hard end lies below the
    bracket and so below the other polarity's figure, which is then the worst; a search
    pinned at its easy end, or two pinned at the hard end, leave no figure."""
    hard, _, _ = BRACKETS[kind]
    found = [f for f in (first, second) if f.end is None]
    below = [f for f in (first, second) if f.end == hard]
    if len(found) == 2:
        return worst(first.value, second.value)
    if len(found) == 1 and len(below) == 1:
        return found[0].value
    return None


def characterise(flop):
    polarities = {}
    for bit in (1, 0):
        settled = flop.settled(bit)
        found = {}
        for kind, (hard, easy, steps) in BRACKETS.items():
            found[kind] = search(lambda time_ns: decide(flop, kind, bit, time_ns, settled), hard, easy, steps)
        polarities[bit] = Polarity(settled, found["setup"], found["hold"])
    return polarities


def figures(polarities):
    one, zero = polarities[1], polarities[0]
    return {"setup_ns": worst_found("setup", one.setup, zero.setup),
            "hold_ns": worst_found("hold", one.hold, zero.hold),
            "clk_q_ns": worst(one.clk_q_ns, zero.clk_q_ns)}


def figure_lines(values):
    return [f"{name} = {values[name]:.6g}" for name in FIGURES if values[name] is not None]


def shown(kind, found):
    if found.end is None:
        return f"{found.value:.6g} ns"
    hard, easy, _ = BRACKETS[kind]
    if found.end == hard:
        return f"passes at the hard end ({hard:g} ns)"
    return f"fails at or within one step of the easy end ({easy:g} ns)"


def describe(polarities):
    return [f"capture {bit}: clock-to-q {polarities[bit].clk_q_ns:.6g} ns, "
            f"setup {shown('setup', polarities[bit].setup)}, hold {shown('hold', polarities[bit].hold)}"
            for bit in (1, 0)]


# ============================================================================
# Sweep
# ============================================================================
def boundary(decisions):
    """Lowest swept time above the last failing one, and the number of verdict changes.

    The time is -inf when every point passed and +inf when the last one failed.
    """
    ordered = sorted(decisions)
    if not ordered:
        raise BenchError("the sweep holds no point")
    changes = sum(1 for before, after in zip(ordered, ordered[1:]) if before[1] != after[1])
    failing = [index for index, (_, passed) in enumerate(ordered) if not passed]
    if not failing:
        return -math.inf, changes
    if failing[-1] == len(ordered) - 1:
        return math.inf, changes
    return ordered[failing[-1] + 1][0], changes


def sweep_grid(centre_ns):
    centre = round(centre_ns / SWEEP_STEP_NS)
    return [(centre + offset) * SWEEP_STEP_NS for offset in range(-SWEEP_POINTS, SWEEP_POINTS + 1)]


def agrees(kind, found, swept_ns):
    # A search that stopped at a bracket end agrees with a swept boundary on the
    # far side of that end, within one sweep step.
    hard, easy, _ = BRACKETS[kind]
    step = SWEEP_STEP_NS * (1 + 1e-9)
    if found.end is None:
        return abs(found.value - swept_ns) <= step
    if found.end == hard:
        return swept_ns <= hard + step
    return swept_ns > easy - step


def sweep(flop, polarities):
    """One decision a step across a window around each search's figure or end."""
    flop.phase = "sweep"
    rows = []
    for kind in BRACKETS:
        for bit in (1, 0):
            polarity = polarities[bit]
            found = getattr(polarity, kind)
            centre = found.value if found.end is None else found.end
            decisions = [(time_ns, decide(flop, kind, bit, time_ns, polarity.clk_q_ns))
                         for time_ns in sweep_grid(centre)]
            swept, changes = boundary(decisions)
            rows.append(Row(kind, bit, found, swept, changes, agrees(kind, found, swept)))
    return rows


def sweep_lines(rows):
    lines = [f"{'search':<8}{'capture':>8}{'searched_ns':>16}{'swept_ns':>16}{'difference_ps':>15}"
             f"{'changes':>9}{'agrees':>8}"]
    for row in rows:
        searched = f"{row.found.value:.6f}" if row.found.end is None else f"end {row.found.end:g}"
        if math.isinf(row.swept_ns):
            swept = "below window" if row.swept_ns < 0 else "above window"
        else:
            swept = f"{row.swept_ns:.6f}"
        difference = "-" if row.found.end is not None or math.isinf(row.swept_ns) \
            else f"{(row.found.value - row.swept_ns) * 1e3:.3f}"
        lines.append(f"{row.kind:<8}{row.bit:>8}{searched:>16}{swept:>16}{difference:>15}"
                     f"{row.changes:>9}{'yes' if row.agrees else 'no':>8}")
    return lines


# ============================================================================
# Bench
# ============================================================================
def bench(action, max_step=None):
    folder, header, netlist = array_bench.signoff_paths()
    check_netlist(read_text(netlist, "netlist"))
    deck = fill(read_text(DECK, "deck"), header, netlist)

    started = time.monotonic()
    name = "dff_sweep" if action == "sweep" else "dff"
    with Ngspice(folder, deck, f"{name}.log") as spice:
        flop = Flop(spice, max_step)
        polarities = characterise(flop)
        rows = sweep(flop, polarities) if action == "sweep" else None
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    write_trials(Path(folder) / f"{name}_trials.txt", flop.trials)
    for line in describe(polarities):
        print(f"dff: {line}", file=sys.stderr)
    print(f"dff: {len(flop.trials)} trials in one ngspice process at a maximum step of {flop.max_step_ps:g} ps, "
          f"{used.ru_utime + used.ru_stime:.2f} s of CPU, {time.monotonic() - started:.2f} s in all", file=sys.stderr)
    return polarities, rows


def write_trials(path, trials):
    lines = [f"{'phase':<8}{'kind':<9}{'bit':>4}{'time_ns':>14}{'captured':>10}{'clk_q_ns':>12}{'passed':>8}"]
    for phase, kind, bit, time_ns, trial, passed in trials:
        clk_q = "-" if trial.clk_q_ns is None else f"{trial.clk_q_ns:.6f}"
        lines.append(f"{phase:<8}{kind:<9}{bit:>4}{time_ns:>14.9f}{'yes' if trial.captured else 'no':>10}"
                     f"{clk_q:>12}{'yes' if passed else 'no':>8}")
    path.write_text("\n".join(lines) + "\n")


def run_bench(max_step):
    polarities, _ = bench("search", max_step)
    values = figures(polarities)
    for name in FIGURES:
        if values[name] is None:
            print(f"dff: {name} is not printed, because a search ended at a bracket end", file=sys.stderr)
    for line in figure_lines(values):
        print(line)


def run_sweep(max_step):
    _, rows = bench("sweep", max_step)
    for line in sweep_lines(rows):
        print(line)
    missed = [row for row in rows if not row.agrees]
    if missed:
        raise BenchError(f"{len(missed)} of {len(rows)} swept boundaries disagree with their search")
    print(f"every swept boundary agrees with its search within {SWEEP_STEP_NS * 1e3:g} ps")


# ============================================================================
# Tests
# ============================================================================
def case(name):
    return read_text(CASES / name, "case")


def threshold(boundary_ns, calls=None):
    """A flip-flop that passes from boundary_ns up."""
    def trial_passes(time_ns):
        if calls is not None:
            calls.append(time_ns)
        return time_ns >= boundary_ns
    return trial_passes


class FakeFlop:
    """Passes from fixed boundaries up, with clock-to-q pushed out just above them."""

    def __init__(self, settled, setup, hold, push=0.0):
        self.settled_ns = settled
        self.limits = {"setup": setup, "hold": hold}
        self.push = push
        self.trials = []
        self.phase = "search"

    def settled(self, bit):
        return self.settled_ns[bit]

    def trial(self, kind, bit, time_ns):
        limit = self.limits[kind][bit]
        late = time_ns < limit + 0.01
        return Trial(time_ns >= limit, self.settled_ns[bit] * (1 + (self.push if late else 0)))


SETUP_STEP = (SETUP_EASY - SETUP_HARD) / 2 ** SETUP_STEPS
HOLD_STEP = (HOLD_EASY - HOLD_HARD) / 2 ** HOLD_STEPS


class Searches(unittest.TestCase):
    def test_setup_just_past_its_row(self):
        found = search(threshold(0.5 + SETUP_STEP), SETUP_HARD, SETUP_EASY, SETUP_STEPS)
        self.assertEqual(found, Found(0.5 + SETUP_STEP, None))
        self.assertGreater(found.value, 0.5)

    def test_hold_just_past_its_row(self):
        found = search(threshold(0.2 + HOLD_STEP), HOLD_HARD, HOLD_EASY, HOLD_STEPS)
        self.assertIsNone(found.end)
        self.assertGreaterEqual(found.value, 0.2 + HOLD_STEP)
        self.assertLess(found.value - (0.2 + HOLD_STEP), HOLD_STEP)

    def test_resolution(self):
        self.assertLessEqual(SETUP_STEP, 0.002)
        self.assertLessEqual(HOLD_STEP, 0.002)

    def test_negative_hold(self):
        found = search(threshold(-0.0312), HOLD_HARD, HOLD_EASY, HOLD_STEPS)
        self.assertLess(found.value, 0)
        self.assertLess(found.value + 0.0312, HOLD_STEP)

    def test_fixed_step_count(self):
        calls = []
        search(threshold(0.123, calls), SETUP_HARD, SETUP_EASY, SETUP_STEPS)
        self.assertEqual(calls[:2], [SETUP_EASY, SETUP_HARD])
        self.assertEqual(len(calls), SETUP_STEPS + 2)

    def test_setup_passes_at_hard_end(self):
        self.assertEqual(search(threshold(-0.01), SETUP_HARD, SETUP_EASY, SETUP_STEPS), Found(None, SETUP_HARD))
        self.assertEqual(search(threshold(SETUP_HARD), SETUP_HARD, SETUP_EASY, SETUP_STEPS), Found(None, SETUP_HARD))

    def test_setup_fails_at_easy_end(self):
        self.assertEqual(search(threshold(1.2), SETUP_HARD, SETUP_EASY, SETUP_STEPS), Found(None, SETUP_EASY))

    def test_setup_within_last_step_of_easy_end(self):
        self.assertEqual(search(threshold(0.9995), SETUP_HARD, SETUP_EASY, SETUP_STEPS), Found(None, SETUP_EASY))

    def test_hold_passes_at_hard_end(self):
        self.assertEqual(search(threshold(-1.3), HOLD_HARD, HOLD_EASY, HOLD_STEPS), Found(None, HOLD_HARD))

    def test_hold_fails_at_easy_end(self):
        self.assertEqual(search(threshold(0.7), HOLD_HARD, HOLD_EASY, HOLD_STEPS), Found(None, HOLD_EASY))
        self.assertEqual(search(threshold(0.4995), HOLD_HARD, HOLD_EASY, HOLD_STEPS), Found(None, HOLD_EASY))


class Verdicts(unittest.TestCase):
    def test_clock_to_q_just_inside(self):
        self.assertTrue(passes(Trial(True, 0.2199), 0.2))
        self.assertTrue(passes(Trial(True, 0.2), 0.2))

    def test_clock_to_q_just_past(self):
        self.assertFalse(passes(Trial(True, 0.2201), 0.2))

    def test_not_captured(self):
        self.assertFalse(passes(Trial(False, None), 0.2))

    def test_captured(self):
        self.assertTrue(captured(1, 1.8, 0.01, 1.79))
        self.assertTrue(captured(0, 1.8, 1.75, 0.05))
        self.assertFalse(captured(1, 1.8, 0.0, 0.9))
        self.assertFalse(captured(1, 1.8, 0.0, 0.0))
        self.assertFalse(captured(0, 1.8, 1.8, 1.8))

    def test_nothing_stored(self):
        with self.assertRaisesRegex(BenchError, "stored 0"):
            captured(1, 1.8, 1.8, 1.8)
        with self.assertRaisesRegex(BenchError, "stored 1"):
            captured(0, 1.8, 0.9, 0.0)


class Worst(unittest.TestCase):
    def test_both_orders(self):
        self.assertEqual(worst(0.071, 0.052), 0.071)
        self.assertEqual(worst(0.052, 0.071), 0.071)
        self.assertEqual(worst(-0.031, -0.012), -0.012)
        self.assertEqual(worst(-0.012, -0.031), -0.012)

    def test_pinned_polarity(self):
        self.assertIsNone(worst(None, 0.05))
        self.assertIsNone(worst(0.05, None))

    def test_hard_end_gives_way_to_the_other_polarity(self):
        for kind, hard, easy in (("setup", SETUP_HARD, SETUP_EASY), ("hold", HOLD_HARD, HOLD_EASY)):
            below, found = Found(None, hard), Found(0.061, None)
            self.assertEqual(worst_found(kind, below, found), 0.061)
            self.assertEqual(worst_found(kind, found, below), 0.061)
            above = Found(None, easy)
            self.assertIsNone(worst_found(kind, above, found))
            self.assertIsNone(worst_found(kind, found, above))
            self.assertIsNone(worst_found(kind, below, below))
            self.assertIsNone(worst_found(kind, below, above))
            self.assertIsNone(worst_found(kind, above, below))
            self.assertEqual(worst_found(kind, Found(0.02, None), Found(0.061, None)), 0.061)
            self.assertEqual(worst_found(kind, Found(0.061, None), Found(0.02, None)), 0.061)

    def test_figures_in_both_orders(self):
        larger = (0.18, Found(0.07, None), Found(-0.02, None))
        smaller = (0.15, Found(0.05, None), Found(-0.04, None))
        for one, zero in ((larger, smaller), (smaller, larger)):
            values = figures({1: Polarity(*one), 0: Polarity(*zero)})
            self.assertEqual(values, {"clk_q_ns": 0.18, "setup_ns": 0.07, "hold_ns": -0.02})

    def test_characterise(self):
        flop = FakeFlop({1: 0.19, 0: 0.15}, {1: 0.07, 0: 0.11}, {1: -0.03, 0: 0.01})
        values = figures(characterise(flop))
        self.assertEqual(values["clk_q_ns"], 0.19)
        self.assertGreaterEqual(values["setup_ns"], 0.11)
        self.assertLess(values["setup_ns"] - 0.11, SETUP_STEP)
        self.assertGreaterEqual(values["hold_ns"], 0.01)
        self.assertLess(values["hold_ns"] - 0.01, HOLD_STEP)
        self.assertEqual(len(flop.trials), 2 * (SETUP_STEPS + HOLD_STEPS + 4))

    def test_push_out_moves_the_figures(self):
        # Clock-to-q 20% late within 10 ps above each boundary moves both figures up by 10 ps.
        flop = FakeFlop({1: 0.19, 0: 0.15}, {1: 0.07, 0: 0.05}, {1: -0.03, 0: -0.05}, push=0.2)
        values = figures(characterise(flop))
        self.assertGreaterEqual(values["setup_ns"], 0.08)
        self.assertLess(values["setup_ns"] - 0.08, SETUP_STEP)
        self.assertGreaterEqual(values["hold_ns"], -0.02)
        self.assertLess(values["hold_ns"] + 0.02, HOLD_STEP)

    def test_pinned_figures_not_printed(self):
        # Setup passes at its hard end and hold fails at its easy end, then the other two ends.
        # Only the search pinned at its easy end leaves its figure out.
        for setup, hold, ends in (({1: 0.07, 0: -0.05}, {1: -0.03, 0: 0.6}, (SETUP_HARD, HOLD_EASY)),
                                  ({1: 1.2, 0: 0.05}, {1: -1.3, 0: 0.01}, (SETUP_EASY, HOLD_HARD))):
            polarities = characterise(FakeFlop({1: 0.19, 0: 0.15}, setup, hold))
            pinned = [polarity for polarity in polarities.values() if polarity.setup.end is not None]
            self.assertEqual([polarity.setup.end for polarity in pinned], [ends[0]])
            pinned = [polarity for polarity in polarities.values() if polarity.hold.end is not None]
            self.assertEqual([polarity.hold.end for polarity in pinned], [ends[1]])
            names = [line.split(" = ")[0] for line in figure_lines(figures(polarities))]
            # the polarity pinned at its hard end gives way to the other, found one
            self.assertEqual(names, ["setup_ns", "clk_q_ns"] if ends[0] == SETUP_HARD else ["hold_ns", "clk_q_ns"])

    def test_figures_just_past_the_rows(self):
        flop = FakeFlop({1: 0.19, 0: 0.15}, {1: 0.07, 0: 0.5 + SETUP_STEP}, {1: 0.2 + HOLD_STEP, 0: 0.01})
        lines = figure_lines(figures(characterise(flop)))
        self.assertEqual(lines, ["setup_ns = 0.501953", "hold_ns = 0.202637", "clk_q_ns = 0.19"])

    def test_figure_lines(self):
        self.assertEqual(figure_lines({"setup_ns": None, "hold_ns": -0.0205078125, "clk_q_ns": 0.18}),
                         ["hold_ns = -0.0205078", "clk_q_ns = 0.18"])
        self.assertEqual(figure_lines({"setup_ns": 0.017578125, "hold_ns": None, "clk_q_ns": 0.18}),
                         ["setup_ns = 0.0175781", "clk_q_ns = 0.18"])


class Sweep(unittest.TestCase):
    def test_boundary(self):
        self.assertEqual(boundary([(0.002, False), (0.004, True), (0.006, True)]), (0.004, 1))
        self.assertEqual(boundary([(0.006, True), (0.002, False), (0.004, True)]), (0.004, 1))

    def test_conservative_when_not_monotonic(self):
        self.assertEqual(boundary([(0.002, False), (0.004, True), (0.006, False), (0.008, True)]), (0.008, 3))

    def test_window_misses_boundary(self):
        self.assertEqual(boundary([(0.002, True), (0.004, True)]), (-math.inf, 0))
        self.assertEqual(boundary([(0.002, False), (0.004, True), (0.006, False)]), (math.inf, 2))
        with self.assertRaisesRegex(BenchError, "no point"):
            boundary([])

    def test_grid(self):
        grid = sweep_grid(0.0703125)
        self.assertEqual(len(grid), 2 * SWEEP_POINTS + 1)
        self.assertAlmostEqual(grid[SWEEP_POINTS], 0.070)
        self.assertAlmostEqual(grid[1] - grid[0], SWEEP_STEP_NS)

    def test_agreement_with_a_figure(self):
        found = search(threshold(0.0711), SETUP_HARD, SETUP_EASY, SETUP_STEPS)
        swept, _ = boundary([(time_ns, time_ns >= 0.0711) for time_ns in sweep_grid(found.value)])
        self.assertAlmostEqual(swept, 0.072)
        self.assertTrue(agrees("setup", found, swept))
        self.assertTrue(agrees("setup", Found(0.070, None), 0.072))
        self.assertFalse(agrees("setup", Found(0.070, None), 0.0721))
        self.assertFalse(agrees("setup", Found(0.0721, None), 0.070))
        self.assertFalse(agrees("hold", Found(-0.02, None), -math.inf))

    def test_agreement_at_bracket_ends(self):
        self.assertTrue(agrees("setup", Found(None, SETUP_HARD), -0.014))
        self.assertTrue(agrees("setup", Found(None, SETUP_HARD), -math.inf))
        self.assertFalse(agrees("setup", Found(None, SETUP_HARD), 0.0021))
        self.assertTrue(agrees("hold", Found(None, HOLD_EASY), math.inf))
        self.assertTrue(agrees("hold", Found(None, HOLD_EASY), 0.4995))
        self.assertFalse(agrees("hold", Found(None, HOLD_EASY), 0.497))
        self.assertFalse(agrees("hold", Found(None, HOLD_HARD), -0.99))

    def test_sweep_of_fake_flop(self):
        flop = FakeFlop({1: 0.19, 0: 0.15}, {1: 0.07, 0: -0.0141}, {1: -0.03, 0: 0.01})
        rows = sweep(flop, characterise(flop))
        self.assertEqual([(row.kind, row.bit) for row in rows], [("setup", 1), ("setup", 0), ("hold", 1), ("hold", 0)])
        self.assertTrue(all(row.agrees for row in rows))
        self.assertAlmostEqual(rows[1].swept_ns, -0.014)
        self.assertEqual(sum(1 for phase, *_ in flop.trials if phase == "sweep"), 4 * (2 * SWEEP_POINTS + 1))

    def test_sweep_lines(self):
        rows = [Row("setup", 1, Found(0.0703125, None), 0.070, 1, True),
                Row("setup", 0, Found(None, SETUP_HARD), -math.inf, 0, True)]
        lines = sweep_lines(rows)
        self.assertRegex(lines[1], r"^setup +1 +0\.070312 +0\.070000 +0\.312 +1 +yes$")
        self.assertRegex(lines[2], r"^setup +0 +end 0 +below window +- +0 +yes$")


class Output(unittest.TestCase):
    def test_good_answer(self):
        values = parse_values(case("good_answer.txt").splitlines(), ["supply", "clock", "q_edge", "q_end"])
        self.assertEqual(values["clock"], 4e-9)
        self.assertEqual(values["q_end"], 1.7999812096)

    def test_empty_answer(self):
        with self.assertRaisesRegex(BenchError, "printed no values"):
            parse_values([], ["clock"])

    def test_value_missing(self):
        lines = [line for line in case("good_answer.txt").splitlines() if not line.startswith("q_end")]
        with self.assertRaisesRegex(BenchError, "q_end printed 0 times"):
            parse_values(lines, ["supply", "clock", "q_edge", "q_end"])

    def test_value_twice(self):
        lines = case("good_answer.txt").splitlines() + ["clock = 4.1e-09"]
        with self.assertRaisesRegex(BenchError, "clock printed 2 times"):
            parse_values(lines, ["clock"])

    def test_garbled_answer(self):
        with self.assertRaisesRegex(BenchError, "is not a number"):
            parse_values(case("garbled_answer.txt").splitlines(), ["supply", "clock", "q_edge", "q_end"])

    def test_not_finite(self):
        lines = case("good_answer.txt").replace("q_edge = 2.5517610000e-04", "q_edge = nan").splitlines()
        with self.assertRaisesRegex(BenchError, "not finite"):
            parse_values(lines, ["q_edge"])

    def test_failed_answer(self):
        with self.assertRaisesRegex(BenchError, "Timestep too small"):
            parse_values(case("failed_answer.txt").splitlines(), ["supply", "clock", "q_edge", "q_end"])

    def test_failed_measure(self):
        lines = case("good_answer.txt").splitlines() + [" meas tran q_cross when v(q)=0.9 cross=last failed!"]
        with self.assertRaisesRegex(BenchError, "failed!"):
            parse_values(lines, ["supply"])

    def test_vector_missing(self):
        lines = case("good_answer.txt").splitlines()
        lines.insert(1, "Warning from checkvalid: vector q_cross is not available or has zero length.")
        with self.assertRaisesRegex(BenchError, "not available"):
            parse_values(lines, ["supply"])


class Netlist(unittest.TestCase):
    def test_stand_in(self):
        self.assertEqual(check_netlist(case("good.spice")), 22)

    def test_garbled(self):
        with self.assertRaisesRegex(BenchError, "unread line in dff: XM7 x1 mb vss$"):
            check_netlist(case("garbled.spice"))

    def test_continuation_and_parasitics(self):
        text = case("good.spice").replace(" w=0.7 l=0.15\nXM1 ", "\n+ w=0.7 l=0.15\nXM1 ", 1)
        text = text.replace(".ends dff", "R0 q q__1 12.5\nC0 q__1 vss 0.4f\n.ends dff")
        self.assertIn("\n+ w=0.7", text)
        self.assertEqual(check_netlist(text), 22)

    def test_hierarchy(self):
        inverter = ".subckt inv a y vdd vss\nXM0 y a vss vss sky130_fd_pr__nfet_01v8 w=0.7 l=0.15\n.ends inv\n"
        text = inverter + case("good.spice").replace(".ends dff", "X22 q qb vdd vss inv\n.ends dff")
        self.assertEqual(check_netlist(text), 22)
        with self.assertRaisesRegex(BenchError, "unread line in dff: X22 q qb vdd vss nand9"):
            check_netlist(text.replace("vss inv\n.ends dff", "vss nand9\n.ends dff"))

    def test_unknown_element(self):
        with self.assertRaisesRegex(BenchError, "unread line in dff: V0 q 0 1.8"):
            check_netlist(case("good.spice").replace(".ends dff", "V0 q 0 1.8\n.ends dff"))

    def test_no_device(self):
        with self.assertRaisesRegex(BenchError, "holds no device"):
            check_netlist(".subckt dff d clk q qb vdd vss\nR0 q qb 1k\n.ends dff\n")

    def test_ports_in_other_order(self):
        with self.assertRaisesRegex(BenchError, "ports"):
            check_netlist(case("good.spice").replace("d clk q qb", "clk d q qb", 1))

    def test_other_cell(self):
        with self.assertRaisesRegex(BenchError, "no .subckt dff"):
            check_netlist(case("good.spice").replace(".subckt dff", ".subckt dffr"))

    def test_no_ends(self):
        with self.assertRaisesRegex(BenchError, "no .ends"):
            check_netlist(case("good.spice").replace(".ends", "*"))

    def test_missing(self):
        with self.assertRaisesRegex(BenchError, "No such file"):
            case("not_there.spice")

    def test_empty(self):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "empty.spice").write_text("\n")
            with self.assertRaisesRegex(BenchError, "empty"):
                read_text(Path(folder, "empty.spice"), "netlist")

    def test_deck_fields(self):
        deck = fill(read_text(DECK, "deck"), "h.spice", "n.spice")
        self.assertIn('.include "h.spice"', deck)
        self.assertIn('.include "n.spice"', deck)
        self.assertNotRegex(deck, r"<[a-z]+>")
        with self.assertRaisesRegex(BenchError, "unknown field <corner>"):
            fill("<header> <netlist> <corner>", "h", "n")
        with self.assertRaisesRegex(BenchError, "no field <netlist>"):
            fill("<header>", "h", "n")


class Run(unittest.TestCase):
    def run_bench(self, netlist_text, header_text="* header\n.param vdd=1.8\n", fake=None, path=None,
                  arguments=()):
        with tempfile.TemporaryDirectory() as folder:
            Path(folder, "header.spice").write_text(header_text)
            netlist = Path(folder, "cells.spice")
            if netlist_text is not None:
                netlist.write_text(netlist_text)
            environment = dict(os.environ, SIGNOFF_DIR=folder, SIGNOFF_HEADER=str(Path(folder, "header.spice")),
                               SIGNOFF_NETLIST=str(netlist))
            if fake is not None:
                tools = Path(folder, "tools")
                tools.mkdir()
                script = tools / "ngspice"
                script.write_text(case(fake))
                script.chmod(0o755)
                environment["PATH"] = f"{tools}:{os.environ['PATH']}"
            if path is not None:
                environment["PATH"] = path
            done = subprocess.run([sys.executable, __file__, *arguments], env=environment, capture_output=True,
                                  text=True, timeout=300)
            logged = Path(folder, "dff.log").exists()
        return done, logged

    def assertRefused(self, done, pattern):
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("=", done.stdout)
        self.assertRegex(done.stderr, pattern)

    def test_failed_run(self):
        # The header holds no models, so ngspice refuses every device.
        done, logged = self.run_bench(case("good.spice"))
        self.assertRefused(done, "dff: ngspice: .*unknown subckt")
        self.assertTrue(logged)

    def test_silent_ngspice(self):
        done, _ = self.run_bench(case("good.spice"), fake="silent_ngspice.sh")
        self.assertRefused(done, "stopped with 0 before it answered")

    def test_garbled_ngspice(self):
        done, _ = self.run_bench(case("good.spice"), fake="garbled_ngspice.sh")
        self.assertRefused(done, "is not a number")

    def test_ngspice_not_found(self):
        done, _ = self.run_bench(case("good.spice"), path="/nonexistent")
        self.assertRefused(done, "ngspice not found")

    def test_missing_netlist(self):
        done, logged = self.run_bench(None)
        self.assertRefused(done, "netlist .*cells.spice")
        self.assertFalse(logged)

    def test_garbled_netlist(self):
        done, logged = self.run_bench(case("garbled.spice"))
        self.assertRefused(done, "unread line")
        self.assertFalse(logged)

    def test_bad_max_step(self):
        done, logged = self.run_bench(case("good.spice"), arguments=["--max-step", "5 ps"])
        self.assertEqual(done.returncode, 2)
        self.assertRegex(done.stderr, "usage")
        self.assertFalse(logged)

    def test_failed_sweep(self):
        done, _ = self.run_bench(case("good.spice"), arguments=["sweep"])
        self.assertRefused(done, "dff: ngspice: .*unknown subckt")


# ============================================================================
# Main
# ============================================================================
def main(arguments):
    try:
        if arguments == ["test"]:
            program = unittest.main(argv=[sys.argv[0]], exit=False, verbosity=1)
            return 0 if program.result.wasSuccessful() else 1
        max_step = None
        if arguments[:1] == ["--max-step"] and len(arguments) > 1 and STEP.match(arguments[1]):
            max_step = arguments[1]
            arguments = arguments[2:]
        if arguments == []:
            run_bench(max_step)
            return 0
        if arguments == ["sweep"]:
            run_sweep(max_step)
            return 0
    except BenchError as error:
        print(f"dff: {error}", file=sys.stderr)
        return 1
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
