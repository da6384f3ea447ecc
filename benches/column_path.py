#!/usr/bin/env python3
# ============================================================================
# column_path.py -- column path bench driver, precharge, write and sense
# ============================================================================

import importlib.util
import os
import re
import subprocess
import sys
import tempfile
import time
import tomllib
import unittest
from pathlib import Path

USAGE = """\
usage: column_path.py [--max-step STEP]   run benches/column_path.sp at the corner signoff names
       column_path.py post CYCLES SENSE   figures of two saved ngspice outputs
       column_path.py test                unit tests"""

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "column_path.sp"
CASES = ROOT / "tests" / "cases" / "column_path"


# The row path driver is loaded from its path, as it loads the array
# driver. Its copy of the array driver is the one used here, because a
# second copy would raise a BenchError of another class, which main() would
# not catch.
_spec = importlib.util.spec_from_file_location("row_path_bench", ROOT / "benches" / "row_path.py")
row_bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(row_bench)
array_bench = row_bench.array_bench
BenchError = array_bench.BenchError

PORTS = {
    "precharge": "bl blb pre_b vdd vss".split(),
    "colmux4": ("bl0 blb0 bl1 blb1 bl2 blb2 bl3 blb3 sel0 sel1 sel2 sel3 we sbl sblb wbl wblb "
                "vdd vss").split(),
    "write_driver": "din we wbl wblb vdd vss".split(),
    "sense_amp": "bl blb sae pre_b dout doutb vdd vss".split(),
}

# Nets of the mux that the deck holds while the operating point is found
HELD_MUX_NETS = ("m0", "m1", "m2")

# Far cell and line ends
# The cell read and written is the array bench's x9_16 on wl8 and bl15. The
# far end of each bit line is the drain of the top live cell, x16_16.
ROW = array_bench.READ_ROW
COLUMN = array_bench.READ_COLUMN
TOP_ROW = array_bench.ROWS

DEFAULT_STEP = "50p"
TIME_OUT_S = 1800

# Limits of the checks, in volts
# The sense run repeats the cycles run up to sae_start, so the differential
# there differs only by the interpolation on two time grids.
SETTLE_V = 0.010
OFFSET_V = 0.120
OFFSET_SLACK_V = 0.005
RAIL_FRACTION = 0.1

CYCLE_NAMES = ("supply", "read_wordline", "sense_at",
               "write1_wordline", "write1_flip", "write1_before", "write1_after",
               "blb_precharge_at", "blb_settled_at", "blb_start", "blb_end",
               "write0_wordline", "write0_flip", "write0_before", "write0_after",
               "bl_precharge_at", "bl_settled_at", "bl_start", "bl_end")
SENSE_NAMES = ("supply", "sae_at", "doutb_at", "fired_diff", "dout_end", "doutb_end")
FIGURES = ("precharge_ns", "write0_ns", "write1_ns", "write_ns", "sense_ns")


# ============================================================================
# Netlist
# ============================================================================
def check_cells(text):
    found = row_bench.subcircuit_ports(text)
    for cell, ports in PORTS.items():
        if cell not in found:
            raise BenchError(f"no .subckt {cell} in the netlist")
        if found[cell] != ports:
            raise BenchError(f"ports of {cell} differ from the bench's: {' '.join(found[cell])}")
    # A hold switch on a net the cell lacks would make a new node and hold nothing.
    nodes = row_bench.subcircuit_nodes(text, "colmux4")
    for net in HELD_MUX_NETS:
        if net not in nodes:
            raise BenchError(f"colmux4 has no net {net} for its hold switch")


def line_end(elements, line, row=TOP_ROW, column=COLUMN, side="q"):
    """Piece of the bit line at the access device of the given cell."""
    storage = f"xx{row}_{column}_{side}"
    pieces = []
    for _, (drain, gate, source, _), _, _ in array_bench.devices(elements):
        for near, far in ((drain, source), (source, drain)):
            if array_bench.is_piece(near, line) and array_bench.is_piece(far, storage):
                pieces.append(near)
    if len(pieces) != 1:
        raise BenchError(f"{len(pieces)} devices join {line} to {storage}, where the line's end needs exactly one")
    return pieces[0]


# ============================================================================
# Deck and run
# ============================================================================
def fill(template, fields):
    for field, value in fields.items():
        if field not in template:
            raise BenchError(f"the deck has no field {field}")
        template = template.replace(field, value)
    left = re.search(r"<[a-z_]+>", template)
    if left:
        raise BenchError(f"the deck has an unknown field {left.group(0)}")
    return template


def sense_field(sae_start):
    if sae_start is None:
        return ".param fire = 0\n.param sae_start = {read_at}"
    return f".param fire = 1\n.param sae_start = {sae_start:.6e}"


def decks(template, header, netlist, elements, step):
    """The deck of the cycles run and a function that gives the sense run's."""
    common = {"<header>": str(header), "<netlist>": str(netlist),
              "<far>": array_bench.far_node(elements),
              "<bl_far>": line_end(elements, f"bl{COLUMN - 1}", side="q"),
              "<blb_far>": line_end(elements, f"blb{COLUMN - 1}", side="qb"),
              "<states>": "\n".join(array_bench.holds("xarray", array_bench.states(elements))),
              "<step>": step}
    cycles = fill(template, common | {"<sense>": sense_field(None)})
    return cycles, lambda sae_start: fill(template, common | {"<sense>": sense_field(sae_start)})


def bench(step):
    folder, header, netlist = array_bench.signoff_paths()
    text = array_bench.read_text(netlist, "netlist")
    check_cells(text)
    elements = array_bench.parse_array(text)
    cycles_deck, sense_deck = decks(array_bench.read_text(DECK, "deck"), header, netlist, elements, step)
    started = time.monotonic()

    cycles = read_cycles(array_bench.run_ngspice(folder, cycles_deck, TIME_OUT_S, "column_cycles"))
    sense = read_sense(array_bench.run_ngspice(folder, sense_deck(cycles["sense_at"]), TIME_OUT_S, "column_sense"))
    cpu, peak = row_bench.usage_of_children()
    print(f"column_path: ngspice took {time.monotonic() - started:.1f} s, {cpu:.1f} s of CPU time and "
          f"{peak:.0f} MB at its peak", file=sys.stderr)
    print(f"column_path: sae fired at {sense['sae_at'] * 1e9:.4f} ns with v(sblb) - v(sbl) = "
          f"{sense['fired_diff'] * 1e3:.2f} mV", file=sys.stderr)
    return figures(cycles, sense)


# ============================================================================
# Figures
# ============================================================================
def read_cycles(output):
    values = array_bench.parse_figures(output, CYCLE_NAMES)
    order(values, (("read_wordline", "sense_at"),))
    return values


def read_sense(output):
    return array_bench.parse_figures(output, SENSE_NAMES)


def order(values, pairs):
    for earlier, later in pairs:
        if not values[earlier] < values[later]:
            raise BenchError(f"{earlier} at {values[earlier]:.6g} s is not before {later} at {values[later]:.6g} s")


def precharge_ns(values, line):
    """Time from pre_b at half the supply until the line's far end stays within 10 mV of the supply."""
    supply = values["supply"]
    start, end = values[f"{line}_start"], values[f"{line}_end"]
    if not start < RAIL_FRACTION * supply:
        raise BenchError(f"{line} stood at {start:.4g} V as pre_b fell, not discharged")
    if not end >= supply - SETTLE_V:
        raise BenchError(f"{line} ended at {end:.4g} V, more than {SETTLE_V * 1e3:g} mV under the supply")
    order(values, ((f"{line}_precharge_at", f"{line}_settled_at"),))
    return 1e9 * (values[f"{line}_settled_at"] - values[f"{line}_precharge_at"])


def write_ns(values, bit):
    """Time from the far end of wl8 at half the supply until q and qb of the far cell cross."""
    supply, sign = values["supply"], 1 if bit else -1
    before, after = sign * values[f"write{bit}_before"], sign * values[f"write{bit}_after"]
    if not before < -(1 - RAIL_FRACTION) * supply:
        raise BenchError(f"the far cell did not hold {1 - bit} before the write of {bit}")
    if not after > (1 - RAIL_FRACTION) * supply:
        raise BenchError(f"the far cell did not hold {bit} at the end of its write")
    order(values, ((f"write{bit}_wordline", f"write{bit}_flip"),))
    return 1e9 * (values[f"write{bit}_flip"] - values[f"write{bit}_wordline"])


def sense_ns(values):
    """Time from sae at half the supply until doutb reaches 90% of the supply."""
    supply, fired = values["supply"], values["fired_diff"]
    if not abs(fired - OFFSET_V) <= OFFSET_SLACK_V:
        raise BenchError(f"v(sblb) - v(sbl) was {fired * 1e3:.4g} mV as sae rose, not "
                         f"{OFFSET_V * 1e3:g} +- {OFFSET_SLACK_V * 1e3:g} mV")
    if not (values["doutb_end"] > (1 - RAIL_FRACTION) * supply and values["dout_end"] < RAIL_FRACTION * supply):
        raise BenchError(f"the sense amplifier did not read the 0 that the cell holds "
                         f"(dout {values['dout_end']:.4g} V, doutb {values['doutb_end']:.4g} V)")
    order(values, (("sae_at", "doutb_at"),))
    return 1e9 * (values["doutb_at"] - values["sae_at"])


def worse(first, second):
    return max(first, second)


def figures(cycles, sense):
    write0, write1 = write_ns(cycles, 0), write_ns(cycles, 1)
    return {"precharge_ns": worse(precharge_ns(cycles, "bl"), precharge_ns(cycles, "blb")),
            "write0_ns": write0, "write1_ns": write1, "write_ns": worse(write0, write1),
            "sense_ns": sense_ns(sense)}


def post(cycles_output, sense_output):
    return figures(read_cycles(cycles_output), read_sense(sense_output))


# ============================================================================
# Tests
# ============================================================================
PICOSECOND = 1e-12

# Figures of the saved tt run, from its crossings
PRECHARGE_NS = 0.686456
WRITE0_NS = 0.54025
WRITE1_NS = 0.540205
SENSE_NS = 0.471049


def case(name):
    return array_bench.read_text(CASES / name, "case")


def good():
    return read_cycles(case("cycles_good.txt")), read_sense(case("sense_good.txt"))


def row_limit(name):
    with open(ROOT / "signoff" / "sram.toml", "rb") as file:
        rows = [row for row in tomllib.load(file)["spec"] if row["name"] == name]
    if len(rows) != 1:
        raise AssertionError(f"{len(rows)} rows named {name} in signoff/sram.toml")
    return rows[0]["max"]


class Netlist(unittest.TestCase):
    def test_cells(self):
        check_cells(case("cells.spice"))

    def test_cell_missing(self):
        text = case("cells.spice").replace(".subckt sense_amp ", ".subckt sense_amp_old ")
        with self.assertRaisesRegex(BenchError, "no .subckt sense_amp in"):
            check_cells(text)

    def test_ports_in_other_order(self):
        text = case("cells.spice").replace(" we sbl sblb wbl wblb", " we sblb sbl wbl wblb")
        with self.assertRaisesRegex(BenchError, "ports of colmux4"):
            check_cells(text)

    def test_mux_net_missing(self):
        for net in HELD_MUX_NETS:
            text = re.sub(rf"(?<= ){net}(?=[ _])", "renamed", case("cells.spice"))
            with self.subTest(net=net):
                with self.assertRaisesRegex(BenchError, f"colmux4 has no net {net} for its hold switch"):
                    check_cells(text)

    def test_cell_twice(self):
        text = case("cells.spice") + ".subckt precharge bl blb pre_b vdd vss\n.ends precharge\n"
        with self.assertRaisesRegex(BenchError, "precharge is defined twice"):
            check_cells(text)

    def test_line_ends(self):
        elements = array_bench.parse_array(case("cells.spice"))
        self.assertEqual(line_end(elements, "bl15"), "bl15__label56xt2")
        self.assertEqual(line_end(elements, "blb15", side="qb"), "blb15__label57xt1")
        self.assertEqual(line_end(elements, "bl15", row=ROW), "bl15__label56xt1")
        self.assertEqual(array_bench.far_node(elements), "wl8__label14xt5")

    def test_line_end_missing(self):
        elements = array_bench.parse_array(case("cells.spice"))
        with self.assertRaisesRegex(BenchError, "0 devices join bl14 to xx16_16_q"):
            line_end(elements, "bl14")
        with self.assertRaisesRegex(BenchError, "0 devices join bl15 to xx16_16_qb"):
            line_end(elements, "bl15", side="qb")

    def test_line_end_twice(self):
        text = case("cells.spice").replace(".ends array16x16", "X682 bl15__label56xt9 wl15__label21xt5 "
                                           "xx16_16_q__a_21948_3814t0 vss sky130_fd_pr__nfet_01v8 w=1.08 l=0.15\n"
                                           ".ends array16x16")
        with self.assertRaisesRegex(BenchError, "2 devices join bl15 to xx16_16_q"):
            line_end(array_bench.parse_array(text), "bl15")


class Deck(unittest.TestCase):
    def decks(self):
        elements = array_bench.parse_array(array_bench.with_storage(case("cells.spice")))
        return decks(array_bench.read_text(DECK, "deck"), "h.spice", "n.spice", elements, DEFAULT_STEP)

    def test_cycles_deck(self):
        cycles, _ = self.decks()
        self.assertIn(".param fire = 0\n.param sae_start = {read_at}", cycles)
        self.assertIn("save v(pre_b) v(sae) v(sbl) v(sblb) v(dout) v(doutb) v(xarray.wl8__label14xt5)", cycles)
        self.assertIn("save v(xarray.bl15__label56xt2) v(xarray.blb15__label57xt1)", cycles)
        self.assertIn("Shold_xx9_16_q xarray.xx9_16_q held_low hold 0 hold on", cycles)
        self.assertIn("Shold_xx9_16_qb xarray.xx9_16_qb held_high hold 0 hold on", cycles)
        self.assertIn("Shold_m2     xmux.m2   held_low  hold 0 hold on", cycles)
        self.assertIn(f"tran 1p $&stop 0 {DEFAULT_STEP}", cycles)
        self.assertNotRegex(cycles, r"<[a-z_]+>")

    def test_sense_deck(self):
        cycles, sense = self.decks()
        deck = sense(7.69e-10)
        self.assertIn(".param fire = 1\n.param sae_start = 7.690000e-10", deck)
        self.assertEqual(deck.replace(".param fire = 1\n.param sae_start = 7.690000e-10",
                                      ".param fire = 0\n.param sae_start = {read_at}"), cycles)

    def test_unknown_field(self):
        with self.assertRaisesRegex(BenchError, "unknown field <corner>"):
            fill("<header> <corner>", {"<header>": "h"})

    def test_field_missing(self):
        with self.assertRaisesRegex(BenchError, "no field <step>"):
            fill("<header>", {"<header>": "h", "<step>": "100p"})


class Figures(unittest.TestCase):
    def test_good_output(self):
        result = post(case("cycles_good.txt"), case("sense_good.txt"))
        expected = {"precharge_ns": PRECHARGE_NS, "write0_ns": WRITE0_NS, "write1_ns": WRITE1_NS,
                    "write_ns": max(WRITE0_NS, WRITE1_NS), "sense_ns": SENSE_NS}
        self.assertEqual(list(result), list(FIGURES))
        for name, value in expected.items():
            self.assertAlmostEqual(result[name], value, places=9, msg=name)

    def test_precharge_at_the_limit(self):
        limit = row_limit("precharge_time")
        for line in ("bl", "blb"):
            for offset, past in ((PICOSECOND, True), (-PICOSECOND, False)):
                cycles, sense = good()
                cycles[f"{line}_settled_at"] = cycles[f"{line}_precharge_at"] + limit * 1e-9 + offset
                with self.subTest(line=line, offset=offset):
                    self.assertEqual(figures(cycles, sense)["precharge_ns"] > limit, past)

    def test_write_at_the_limit(self):
        limit = row_limit("write_time")
        for bit in (0, 1):
            for offset, past in ((PICOSECOND, True), (-PICOSECOND, False)):
                cycles, sense = good()
                cycles[f"write{bit}_flip"] = cycles[f"write{bit}_wordline"] + limit * 1e-9 + offset
                with self.subTest(bit=bit, offset=offset):
                    self.assertEqual(figures(cycles, sense)["write_ns"] > limit, past)

    def test_worse_precharge_either_order(self):
        for longer, shorter in (("bl", "blb"), ("blb", "bl")):
            cycles, sense = good()
            cycles[f"{longer}_settled_at"] = cycles[f"{longer}_precharge_at"] + 0.8e-9
            cycles[f"{shorter}_settled_at"] = cycles[f"{shorter}_precharge_at"] + 0.7e-9
            with self.subTest(longer=longer):
                self.assertAlmostEqual(figures(cycles, sense)["precharge_ns"], 0.8, places=9)

    def test_worse_write_either_order(self):
        for longer, shorter in ((0, 1), (1, 0)):
            cycles, sense = good()
            cycles[f"write{longer}_flip"] = cycles[f"write{longer}_wordline"] + 0.6e-9
            cycles[f"write{shorter}_flip"] = cycles[f"write{shorter}_wordline"] + 0.5e-9
            result = figures(cycles, sense)
            with self.subTest(longer=longer):
                self.assertAlmostEqual(result["write_ns"], 0.6, places=9)
                self.assertAlmostEqual(result[f"write{longer}_ns"], 0.6, places=9)
                self.assertAlmostEqual(result[f"write{shorter}_ns"], 0.5, places=9)

    def test_worse(self):
        self.assertEqual(worse(0.5, 0.6), 0.6)
        self.assertEqual(worse(0.6, 0.5), 0.6)

    def test_never_settles(self):
        with self.assertRaisesRegex(BenchError, "bl ended at 1.785 V, more than 10 mV under the supply"):
            post(case("cycles_unsettled.txt"), case("sense_good.txt"))
        for line in ("bl", "blb"):
            for offset, refused in ((-0.1e-3, True), (0.1e-3, False)):
                cycles, sense = good()
                cycles[f"{line}_end"] = cycles["supply"] - SETTLE_V + offset
                with self.subTest(line=line, offset=offset):
                    if refused:
                        with self.assertRaisesRegex(BenchError, f"{line} ended at"):
                            figures(cycles, sense)
                    else:
                        figures(cycles, sense)

    def test_not_discharged(self):
        for line in ("bl", "blb"):
            for level, refused in ((0.181, True), (0.179, False)):
                cycles, sense = good()
                cycles[f"{line}_start"] = level
                with self.subTest(line=line, level=level):
                    if refused:
                        with self.assertRaisesRegex(BenchError, f"{line} stood at 0.181 V as pre_b fell"):
                            figures(cycles, sense)
                    else:
                        figures(cycles, sense)

    def test_write_did_not_take(self):
        for bit, sign in ((0, -1), (1, 1)):
            cycles, sense = good()
            cycles[f"write{bit}_after"] = sign * 1.619
            with self.subTest(bit=bit):
                with self.assertRaisesRegex(BenchError, f"did not hold {bit} at the end of its write"):
                    figures(cycles, sense)
            cycles[f"write{bit}_after"] = sign * 1.621
            figures(cycles, sense)

    def test_cell_held_the_written_value(self):
        for bit, sign in ((0, 1), (1, -1)):
            cycles, sense = good()
            cycles[f"write{bit}_before"] = -sign * 1.8
            with self.subTest(bit=bit):
                with self.assertRaisesRegex(BenchError, f"did not hold {1 - bit} before the write of {bit}"):
                    figures(cycles, sense)

    def test_flip_before_word_line(self):
        for bit in (0, 1):
            cycles, sense = good()
            cycles[f"write{bit}_flip"] = cycles[f"write{bit}_wordline"]
            with self.subTest(bit=bit):
                with self.assertRaisesRegex(BenchError, f"write{bit}_wordline at .* is not before write{bit}_flip"):
                    figures(cycles, sense)

    def test_settled_before_precharge(self):
        cycles, sense = good()
        cycles["blb_settled_at"] = cycles["blb_precharge_at"] - PICOSECOND
        with self.assertRaisesRegex(BenchError, "blb_precharge_at at .* is not before blb_settled_at"):
            figures(cycles, sense)

    def test_sense_at_the_offset(self):
        for fired, refused in ((0.1251, True), (0.1249, False), (0.1151, False), (0.1149, True)):
            cycles, sense = good()
            sense["fired_diff"] = fired
            with self.subTest(fired=fired):
                if refused:
                    with self.assertRaisesRegex(BenchError, "v\\(sblb\\) - v\\(sbl\\) was"):
                        figures(cycles, sense)
                else:
                    figures(cycles, sense)

    def test_sense_read_the_wrong_value(self):
        for dout, doutb in ((1.79, 0.01), (0.19, 1.79), (0.01, 1.61)):
            cycles, sense = good()
            sense["dout_end"], sense["doutb_end"] = dout, doutb
            with self.subTest(dout=dout, doutb=doutb):
                with self.assertRaisesRegex(BenchError, "did not read the 0 that the cell holds"):
                    figures(cycles, sense)

    def test_output_before_sae(self):
        cycles, sense = good()
        sense["doutb_at"] = sense["sae_at"]
        with self.assertRaisesRegex(BenchError, "sae_at at .* is not before doutb_at"):
            figures(cycles, sense)

    def test_sense_before_word_line(self):
        text = case("cycles_good.txt").replace("read_wordline ", "read_wordline_old ")
        text += f"read_wordline = {good()[0]['sense_at']:.6e}\n"
        with self.assertRaisesRegex(BenchError, "read_wordline at .* is not before sense_at"):
            post(text, case("sense_good.txt"))

    def test_missing_crossing(self):
        with self.assertRaisesRegex(BenchError, "meas tran dout_end find v\\(dout\\) at=2.2.* failed!"):
            post(case("cycles_good.txt"), case("sense_failed.txt"))
        text = "\n".join(line for line in case("cycles_good.txt").splitlines() if "bl_settled_at" not in line)
        with self.assertRaisesRegex(BenchError, "bl_settled_at printed 0 times"):
            post(text, case("sense_good.txt"))

    def test_gmin_fallback(self):
        with self.assertRaisesRegex(BenchError, "fell back from Newton's method: Note: Starting dynamic gmin"):
            post(case("cycles_gmin.txt"), case("sense_good.txt"))
        with self.assertRaisesRegex(BenchError, "fell back from Newton's method"):
            post(case("cycles_good.txt"), "Note: Starting true gmin stepping\n" + case("sense_good.txt"))

    def test_garbled(self):
        with self.assertRaisesRegex(BenchError, "write1_flip = .* is not a number"):
            post(case("cycles_garbled.txt"), case("sense_good.txt"))

    def test_cut_short(self):
        with self.assertRaisesRegex(BenchError, "printed 0 times"):
            post(case("cycles_cut.txt"), case("sense_good.txt"))

    def test_empty(self):
        with self.assertRaisesRegex(BenchError, "supply printed 0 times"):
            post("", case("sense_good.txt"))
        with self.assertRaisesRegex(BenchError, "supply printed 0 times"):
            post(case("cycles_good.txt"), "")

    def test_twice(self):
        with self.assertRaisesRegex(BenchError, "sae_at printed 2 times"):
            post(case("cycles_good.txt"), case("sense_good.txt") + "sae_at = 7.9e-10\n")


class Run(row_bench.DriverRun, unittest.TestCase):
    SCRIPT = __file__
    LOG = "column_cycles.log"

    def test_failed_run(self):
        # The header holds no models, so ngspice refuses every device.
        done, logged = self.run_driver(netlist_text=array_bench.with_storage(case("cells.spice")))
        self.assert_refused(done, "column_path: ngspice")
        self.assertTrue(logged)

    def test_ngspice_not_found(self):
        done, _ = self.run_driver(netlist_text=array_bench.with_storage(case("cells.spice")), path="/nonexistent")
        self.assert_refused(done, "ngspice not found")

    def test_missing_netlist(self):
        done, logged = self.run_driver()
        self.assert_refused(done, "netlist .*cells.spice")
        self.assertFalse(logged)

    def test_cell_missing(self):
        text = case("cells.spice").replace(".subckt write_driver ", ".subckt write_driver_old ")
        done, logged = self.run_driver(netlist_text=array_bench.with_storage(text))
        self.assert_refused(done, "no .subckt write_driver")
        self.assertFalse(logged)

    def test_post_good(self):
        done, _ = self.run_driver(["post", str(CASES / "cycles_good.txt"), str(CASES / "sense_good.txt")])
        self.assertEqual(done.returncode, 0)
        self.assertEqual([line.split(" = ")[0] for line in done.stdout.splitlines()], list(FIGURES))
        self.assertEqual(done.stdout.splitlines()[0], f"precharge_ns = {PRECHARGE_NS:.6g}")

    def test_post_missing_output(self):
        done, _ = self.run_driver(["post", str(CASES / "cycles_good.txt"), str(CASES / "not_there.txt")])
        self.assert_refused(done, "ngspice output .*not_there.txt: No such file")

    def test_post_empty_output(self):
        with tempfile.NamedTemporaryFile("w", suffix=".txt") as empty:
            done, _ = self.run_driver(["post", empty.name, str(CASES / "sense_good.txt")])
        self.assert_refused(done, "is empty")

    def test_post_garbled_output(self):
        done, _ = self.run_driver(["post", str(CASES / "cycles_garbled.txt"), str(CASES / "sense_good.txt")])
        self.assert_refused(done, "not a number")

    def test_usage(self):
        for arguments in (["--corner", "tt"], ["post", str(CASES / "cycles_good.txt")]):
            done, _ = self.run_driver(arguments)
            with self.subTest(arguments=arguments):
                self.assertEqual(done.returncode, 2)
                self.assertEqual(done.stdout, "")


# ============================================================================
# Main
# ============================================================================
def main(arguments):
    try:
        if arguments[:1] == ["test"]:
            program = unittest.main(argv=[sys.argv[0]], exit=False, verbosity=1)
            return 0 if program.result.wasSuccessful() else 1
        if arguments[:1] == ["post"] and len(arguments) == 3:
            result = post(array_bench.read_text(arguments[1], "ngspice output"),
                          array_bench.read_text(arguments[2], "ngspice output"))
        elif arguments == [] or (arguments[:1] == ["--max-step"] and len(arguments) == 2):
            step = arguments[1] if arguments else DEFAULT_STEP
            array_bench.value_of(step)
            result = bench(step)
        else:
            result = None
        if result is not None:
            for name, number in result.items():
                print(f"{name} = {number:.6g}")
            return 0
    except BenchError as error:
        print(f"column_path: {error}", file=sys.stderr)
        return 1
    print(USAGE, file=sys.stderr)
    return 2


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
