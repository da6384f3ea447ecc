#!/usr/bin/env python3
# ============================================================================
# sizing_study.py -- simulated trip ratios against eq. 1 and eq. 2
# ============================================================================

import csv
import io
import os
import re
import shutil
import subprocess
import sys
import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from datetime import datetime, timezone
from pathlib import Path

USAGE = """\
usage: sizing_study.py simulate [DIR]   run the decks at every corner (default DIR: build/study)
       sizing_study.py report [DIR]     join the runs with doc/devices.csv and sirlay sizing
       sizing_study.py test             unit tests"""

ROOT = Path(__file__).resolve().parent.parent
STUDY_DIR = Path("build/study")
VIEW = Path("views/spice/cell6t_tile.spice")
PULLDOWN_DECK = Path("benches/sizing_pd.sp")
PULLUP_DECK = Path("benches/sizing_pu.sp")
NOISE_DECK = Path("benches/snm_noise.sp")
WRITE_DC_DECK = Path("benches/write_trip_dc.sp")
DEVICES = Path("doc/devices.csv")
SIRLAY = Path("target/release/sirlay")
OUTPUT = Path("doc/sizing_study.csv")

VDD = 1.8
READ_SNM_MIN_MV = 90.0

# Corner name, process, temperature in C
CORNERS = [
    ("tt", "tt", 27),
    ("ss_cold", "ss", -40),
    ("ss_hot", "ss", 85),
    ("ff_cold", "ff", -40),
    ("ff_hot", "ff", 85),
    ("sf_cold", "sf", -40),
    ("sf_hot", "sf", 85),
    ("fs_cold", "fs", -40),
    ("fs_hot", "fs", 85),
]

# Widths in nm, on the 5 nm grid and never below the 0.42 um of difftap.2
GRID_NM = 5
MIN_WIDTH_NM = 420
PULLDOWN_WIDTHS = list(range(MIN_WIDTH_NM, 1621, GRID_NM))
PULLUP_COARSE = [MIN_WIDTH_NM] + list(range(500, 20001, 250))

DEVICES_OF_CELL = ("XN1", "XN2", "XN3", "XN4", "XP5", "XP6")

# Width parameter and swept devices of each deck
PULLDOWN_SWEEP = ("wpd", ("XN1", "XN2"))
PULLUP_SWEEP = ("wpu", ("XP5", "XP6"))

# Tolerances of the second simulations
DISTURB_MATCH_MV = 1.0
WRITE_MATCH_MV = 1.0
NOISE_ABS_MV = 5.0
NOISE_REL = 0.02

# A stored or written state must be this far apart, in volts, to count as held.
DECISIVE = 0.9

# End of the transient runs of both decks, seconds
TRAN_STOP = 3.1e-6


class StudyError(Exception):
    pass


def width_text(width_nm):
    return f"{width_nm / 1000:.3f}"


def agrees(first, second, tolerance):
    return abs(first - second) <= tolerance + 1e-9


def noise_tolerance(snm_mv):
    return max(NOISE_ABS_MV, NOISE_REL * abs(snm_mv))


# ============================================================================
# Cell of the view and of the decks
# ============================================================================
@dataclass(frozen=True)
class Device:
    nodes: tuple
    model: str
    width: str
    length: str


def subckt_devices(text, cell, name):
    """Devices XN1..XP6 of one subcircuit, by instance name."""
    devices = {}
    inside = False
    found = False
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            found = found or inside
            continue
        if keyword == ".ends":
            inside = False
            continue
        if not inside or not fields[0].upper().startswith("X"):
            continue
        instance = fields[0].upper()
        sizes = dict(field.lower().split("=", 1) for field in fields[1:] if "=" in field)
        positional = [field for field in fields[1:] if "=" not in field]
        if len(positional) != 5 or "w" not in sizes or "l" not in sizes:
            raise StudyError(f"{name}:{number}: expected four nodes, a model, w= and l= in `{line.strip()}`")
        if instance in devices:
            raise StudyError(f"{name}:{number}: {instance} appears twice in {cell}")
        devices[instance] = Device(tuple(positional[:4]), positional[4].lower(), sizes["w"], sizes["l"])
    if not found:
        raise StudyError(f"{name}: no subcircuit {cell}")
    if set(devices) != set(DEVICES_OF_CELL):
        raise StudyError(f"{name}: {cell} holds {', '.join(sorted(devices)) or 'no devices'}, not XN1..XP6")
    return devices


def deck_parameters(text, name):
    parameters = {}
    for number, line in enumerate(text.splitlines(), 1):
        match = re.match(r"\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$", line, re.I)
        if match:
            parameters[match.group(1).lower()] = number_at(name, number, match.group(2))
    return parameters


def number_at(name, number, text):
    try:
        value = float(text)
    except ValueError:
        raise StudyError(f"{name}:{number}: `{text}` is not a number") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise StudyError(f"{name}:{number}: `{text}` is not a finite number")
    return value


def check_deck(deck_text, deck_name, view_text, view_name, sweep):
    """Drawn sizes of the view in um, after holding the deck's cell to it.

    The swept devices take their width from the sweep's parameter, whose default is the drawn width,
    and every other device has the drawn width written out.
    """
    parameter, swept = sweep
    view = subckt_devices(view_text, "cell6t_tile", view_name)
    deck = subckt_devices(deck_text, "cell6t_sized", deck_name)
    parameters = deck_parameters(deck_text, deck_name)
    sizes = {}
    for instance in DEVICES_OF_CELL:
        drawn, sized = view[instance], deck[instance]
        where = f"{deck_name}: {instance}"
        if sized.nodes != drawn.nodes:
            raise StudyError(f"{where} connects {' '.join(sized.nodes)}, the view {' '.join(drawn.nodes)}")
        if sized.model != drawn.model:
            raise StudyError(f"{where} is {sized.model}, the view has {drawn.model}")
        length = number_at(view_name, 0, drawn.length)
        if number_at(deck_name, 0, sized.length) != length:
            raise StudyError(f"{where} has l={sized.length}, the view l={drawn.length}")
        width = number_at(view_name, 0, drawn.width)
        if instance in swept:
            if sized.width != "{" + parameter + "}":
                raise StudyError(f"{where} has w={sized.width}, expected w={{{parameter}}}")
            if parameter not in parameters:
                raise StudyError(f"{deck_name}: no .param {parameter}")
            deck_width = parameters[parameter]
        else:
            if not is_number(sized.width):
                raise StudyError(f"{where} has w={sized.width}, expected the drawn width written out")
            deck_width = number_at(deck_name, 0, sized.width)
        if abs(deck_width - width) > 1e-9:
            raise StudyError(f"{where} has w={sized.width} = {deck_width}, the view draws w={drawn.width}")
        sizes[instance] = (width, length)
    return sizes


def corner_deck(text, name, pdk_root, process, temperature, widths_nm):
    """The deck with the corner's models and temperature and the given widths."""
    replacements = [
        (
            r"^\.lib /opt/pdk/(sky130A/libs\.tech/combined/sky130\.lib\.spice) tt$",
            lambda match: f".lib {pdk_root}/{match.group(1)} {process}",
        ),
        (r"^\.temp 27$", lambda match: f".temp {temperature}"),
        (r"^foreach width .*$", lambda match: "foreach width " + " ".join(map(width_text, widths_nm))),
    ]
    for pattern, replacement in replacements:
        text, count = re.subn(pattern, replacement, text, flags=re.M)
        if count != 1:
            raise StudyError(f"{name}: {count} lines match `{pattern}`, exactly one is needed")
    return text


# ============================================================================
# Simulation results
# ============================================================================
def parse_table(name, text):
    """Rows of an ngspice wrdata file, after an optional header of vector names."""
    rows = []
    columns = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if not rows and columns is None and all(not is_number(field) for field in fields):
            columns = len(fields)
            continue
        row = [number_at(name, number, field) for field in fields]
        if rows and len(row) != len(rows[0]):
            raise StudyError(f"{name}:{number}: {len(row)} columns, line 1 of the data has {len(rows[0])}")
        rows.append(row)
    if len(rows) < 2:
        raise StudyError(f"{name}: {len(rows)} data lines, a sweep needs at least 2")
    if columns is not None and columns != len(rows[0]):
        raise StudyError(f"{name}: the header names {columns} columns, the data has {len(rows[0])}")
    return rows


def is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_text(path, hint=""):
    try:
        return path.read_text()
    except OSError as error:
        raise StudyError(f"{path}: {error.strerror}{hint}") from None


def read_table(path, columns):
    rows = parse_table(str(path), read_text(path))
    if len(rows[0]) != columns:
        raise StudyError(f"{path}: {len(rows[0])} columns, expected {columns}")
    return rows


@dataclass
class State:
    """End of a transient that starts from a stored state."""
    flipped: bool
    q: float
    qb: float
    at: float


def follow(name, rows, q_high, level_end=None):
    """End state of a (time, q, qb[, level]) table that starts with q high or low.

    With level_end, the fourth column must end there, and `at` is its value where q and qb cross.
    """
    first, last = rows[0], rows[-1]
    if first[0] != 0 or abs(last[0] - TRAN_STOP) > 1e-12:
        raise StudyError(f"{name}: runs from {first[0]} s to {last[0]} s, expected 0 s to {TRAN_STOP} s")
    if level_end is not None and (len(last) < 4 or abs(last[3] - level_end) > 1e-6):
        raise StudyError(f"{name}: the driven line ends at {last[3] if len(last) > 3 else 'nothing'}, "
                         f"expected {level_end} V")
    held = (first[1] - first[2]) if q_high else (first[2] - first[1])
    if held < DECISIVE:
        raise StudyError(f"{name}: q = {first[1]} V and qb = {first[2]} V at the start, the stored state is not held")
    if abs(last[1] - last[2]) < DECISIVE:
        raise StudyError(f"{name}: q = {last[1]} V and qb = {last[2]} V at the end, neither state")
    flipped = (last[1] < last[2]) if q_high else (last[1] > last[2])
    crossing = None
    if flipped and level_end is not None:
        for before, after in zip(rows, rows[1:]):
            gap_before, gap_after = before[1] - before[2], after[1] - after[2]
            if (gap_before > 0) != (gap_after > 0):
                crossing = before[3] + (after[3] - before[3]) * gap_before / (gap_before - gap_after)
                break
    return State(flipped, last[1], last[2], crossing)


def interpolate(rows, x):
    """Second column of a rising (x, y) table at x, inside its span."""
    if not rows[0][0] <= x <= rows[-1][0]:
        raise StudyError(f"{x} V lies outside the sweep {rows[0][0]} V to {rows[-1][0]} V")
    for before, after in zip(rows, rows[1:]):
        if before[0] <= x <= after[0]:
            if after[0] == before[0]:
                return before[1]
            return before[1] + (after[1] - before[1]) * (x - before[0]) / (after[0] - before[0])
    raise StudyError(f"the sweep does not rise steadily through {x} V")


def parse_figures(name, text, figures):
    """Values printed as `figure = value`, each exactly once."""
    values = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in figures:
            if match.group(1) in values:
                raise StudyError(f"{name}: {match.group(1)} is printed twice")
            values[match.group(1)] = number_at(name, 0, match.group(2))
    missing = [figure for figure in figures if figure not in values]
    if missing:
        raise StudyError(f"{name}: no {', '.join(missing)} in the output")
    return values


# ============================================================================
# Trip points
# ============================================================================
@dataclass
class Trip:
    """Least width from which every grid point meets the limit.

    status is found, below (every point meets) or above (the widest fails).
    """
    status: str
    width_nm: float = None
    crossings: int = 0


def pass_fail_trip(widths, passes):
    if len(widths) != len(passes) or not widths:
        raise StudyError(f"{len(widths)} widths and {len(passes)} results")
    if any(later <= earlier for earlier, later in zip(widths, widths[1:])):
        raise StudyError("widths do not rise steadily")
    crossings = sum(1 for earlier, later in zip(passes, passes[1:]) if earlier != later)
    if all(passes):
        return Trip("below", None, crossings)
    if not passes[-1]:
        return Trip("above", None, crossings)
    last_fail = max(index for index, passed in enumerate(passes) if not passed)
    return Trip("found", widths[last_fail + 1], crossings)


def level_trip(widths, values, limit, meets_above):
    """Width at which a curve reaches the limit, interpolated inside the last failing step.

    A value of None (a flipped cell) fails, and the trip is then the grid point above it.
    """
    def meets(value):
        if value is None:
            return False
        return value >= limit if meets_above else value <= limit

    trip = pass_fail_trip(widths, [meets(value) for value in values])
    if trip.status != "found":
        return trip
    upper = widths.index(trip.width_nm)
    below, above = values[upper - 1], values[upper]
    if below is not None and above != below:
        span = widths[upper] - widths[upper - 1]
        trip.width_nm = widths[upper - 1] + span * (limit - below) / (above - below)
    return trip


# ============================================================================
# Runs
# ============================================================================
def run_ngspice(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{name}.sp").write_text(text)
    log_path = folder / f"{name}.log"
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        status = subprocess.run(
            ["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT, env=environment
        ).returncode
    output = log_path.read_text()
    errors = [line.strip() for line in output.splitlines() if re.search(r"\berror\b", line, re.I)]
    if status != 0 or errors:
        detail = "; ".join(errors[:3]) or " ".join(output.strip().splitlines()[-1:])
        raise StudyError(f"{log_path}: ngspice exited with {status}: {detail}")
    return output


def run_sirlay(arguments):
    result = subprocess.run([str(SIRLAY)] + arguments, capture_output=True, text=True)
    return result.returncode, result.stdout, result.stderr


@dataclass
class PulldownPoint:
    width_nm: int
    hold_snm_mv: float
    read_snm_mv: float
    disturb_mv: float
    read_flips: bool


@dataclass
class PullupPoint:
    width_nm: int
    write_flips: bool
    write_wl_mv: float


def pulldown_corner(folder, deck, corner, pdk_root):
    name, process, temperature = corner
    run_ngspice(folder, PULLDOWN_DECK.stem,
                corner_deck(deck, str(PULLDOWN_DECK), pdk_root, process, temperature, PULLDOWN_WIDTHS))
    points = []
    largest = (0.0, None)
    for width in PULLDOWN_WIDTHS:
        tag = width_text(width)

        disturb_path = folder / f"disturb_{tag}.dat"
        state = follow(str(disturb_path), read_table(disturb_path, 3), q_high=False)

        # The forced read curve at the cell's own qb gives the same q.
        reverse = read_table(folder / f"read_rev_{tag}.dat", 2)
        if not state.flipped:
            forced = interpolate(reverse, state.qb)
            largest = max(largest, (abs(forced - state.q) * 1e3, width), key=lambda pair: pair[0])
            if not agrees(forced * 1e3, state.q * 1e3, DISTURB_MATCH_MV):
                raise StudyError(
                    f"{name} {tag} um: disturb {state.q * 1e3:.3f} mV, forced read curve "
                    f"{forced * 1e3:.3f} mV at qb = {state.qb:.6f} V"
                )

        snm_dir = folder / f"snm_{tag}"
        snm_dir.mkdir(exist_ok=True)
        for curve in ("hold_fwd", "hold_rev", "read_fwd", "read_rev"):
            source = folder / f"{curve}_{tag}.dat"
            if not source.is_file():
                raise StudyError(f"{source}: not written")
            source.replace(snm_dir / f"{curve}.dat")
        status, output, errors = run_sirlay(["snm", "--dir", str(snm_dir)])
        if status != 0:
            raise StudyError(f"sirlay snm --dir {snm_dir}: {errors.strip()}")
        figures = parse_figures(f"sirlay snm --dir {snm_dir}", output, ["hold_snm_mv", "read_snm_mv"])

        points.append(PulldownPoint(width, figures["hold_snm_mv"], figures["read_snm_mv"],
                                    None if state.flipped else state.q * 1e3, state.flipped))
    return points, largest


def pullup_run(folder, deck, corner, pdk_root, widths):
    name, process, temperature = corner
    run_ngspice(folder, PULLUP_DECK.stem, corner_deck(deck, str(PULLUP_DECK), pdk_root, process, temperature, widths))
    points = []
    for width in widths:
        tag = width_text(width)
        word_path = folder / f"write_wl_{tag}.dat"
        bit_path = folder / f"write_bl_{tag}.dat"
        word = follow(str(word_path), read_table(word_path, 4), q_high=True, level_end=VDD)
        bit = follow(str(bit_path), read_table(bit_path, 4), q_high=True, level_end=0.0)
        if word.flipped != bit.flipped:
            raise StudyError(
                f"{name} {tag} um: the word-line ramp {'writes' if word.flipped else 'does not write'} "
                f"the cell, the bit-line ramp {'does' if bit.flipped else 'does not'}"
            )
        points.append(PullupPoint(width, word.flipped, word.at * 1e3 if word.flipped else None))
    return points


def pullup_corner(folder, deck, corner, pdk_root):
    coarse = pullup_run(folder / "coarse", deck, corner, pdk_root, PULLUP_COARSE)
    trip = pass_fail_trip([point.width_nm for point in coarse], [not point.write_flips for point in coarse])
    if trip.status != "found":
        return coarse
    upper = PULLUP_COARSE.index(trip.width_nm)
    fine_widths = list(range(PULLUP_COARSE[upper - 1] + GRID_NM, PULLUP_COARSE[upper], GRID_NM))
    fine = pullup_run(folder / "fine", deck, corner, pdk_root, fine_widths) if fine_widths else []
    return sorted(coarse + fine, key=lambda point: point.width_nm)


def noise_check(folder, pdk_root, width_nm):
    """Read SNM of the noise-source deck with the pull-down width replaced."""
    text = read_text(ROOT / NOISE_DECK)
    text, count = re.subn(r"^(XN[12] .* )w=1\.62( .*)$", lambda match: match.group(1) + f"w={width_text(width_nm)}"
                          + match.group(2), text, flags=re.M)
    if count != 2:
        raise StudyError(f"{NOISE_DECK}: {count} pull-down lines with w=1.62, expected 2")
    text, count = re.subn(r"^\.lib /opt/pdk/", lambda match: f".lib {pdk_root}/", text, flags=re.M)
    if count != 1:
        raise StudyError(f"{NOISE_DECK}: {count} .lib lines under /opt/pdk, expected 1")
    output = run_ngspice(folder, "snm_noise", text)
    return parse_figures(str(folder / "snm_noise.log"), output, ["read_snm_mv"])["read_snm_mv"]


def write_dc_check(folder, pdk_root):
    """Write margin of q high at tt from the project's DC write deck."""
    text = read_text(ROOT / WRITE_DC_DECK)
    for pattern, replacement in [
        (r"^\.lib /opt/pdk/", f".lib {pdk_root}/"),
        (r"^\.include \.\./views/spice/cell6t_tile\.spice$", f".include {ROOT / VIEW}"),
    ]:
        text, count = re.subn(pattern, lambda match: replacement, text, flags=re.M)
        if count != 1:
            raise StudyError(f"{WRITE_DC_DECK}: {count} lines match `{pattern}`, expected 1")
    output = run_ngspice(folder, "write_trip_dc", text)
    return parse_figures(str(folder / "write_trip_dc.log"), output, ["write_margin_q1_mv"])["write_margin_q1_mv"]


# ============================================================================
# Points table
# ============================================================================
POINT_COLUMNS = ["corner", "sweep", "width_um", "ratio", "hold_snm_mv", "read_snm_mv", "disturb_mv",
                 "read_flips", "write_flips", "write_wl_mv"]


def ratio_of(width_nm, sizes, device):
    """W/L of a pull-down (XN1) or pull-up (XP5) of this width over W/L of the access device."""
    access_width, access_length = sizes["XN3"]
    return (width_nm / 1000 / sizes[device][1]) / (access_width / access_length)


def points_rows(corner, pulldown, pullup, sizes):
    rows = []
    for point in pulldown:
        rows.append({
            "corner": corner, "sweep": "pulldown", "width_um": width_text(point.width_nm),
            "ratio": f"{ratio_of(point.width_nm, sizes, 'XN1'):.4f}",
            "hold_snm_mv": f"{point.hold_snm_mv:.2f}", "read_snm_mv": f"{point.read_snm_mv:.2f}",
            "disturb_mv": "" if point.disturb_mv is None else f"{point.disturb_mv:.2f}",
            "read_flips": "yes" if point.read_flips else "no", "write_flips": "", "write_wl_mv": "",
        })
    for point in pullup:
        rows.append({
            "corner": corner, "sweep": "pullup", "width_um": width_text(point.width_nm),
            "ratio": f"{ratio_of(point.width_nm, sizes, 'XP5'):.4f}",
            "hold_snm_mv": "", "read_snm_mv": "", "disturb_mv": "", "read_flips": "",
            "write_flips": "yes" if point.write_flips else "no",
            "write_wl_mv": "" if point.write_wl_mv is None else f"{point.write_wl_mv:.2f}",
        })
    return rows


def write_points(path, rows, comment):
    buffer = io.StringIO()
    buffer.write(f"# {comment}\n")
    writer = csv.DictWriter(buffer, fieldnames=POINT_COLUMNS, lineterminator="\n")
    writer.writeheader()
    writer.writerows(rows)
    path.write_text(buffer.getvalue())


def read_points(path):
    """Pull-down and pull-up points by corner, from a table written by write_points."""
    lines = read_text(path, ", run `sizing_study.py simulate` first").splitlines()
    if not lines or not lines[0].startswith("#"):
        raise StudyError(f"{path}:1: expected a comment line naming the run")
    reader = csv.reader(lines[1:])
    header = next(reader, None)
    if header != POINT_COLUMNS:
        raise StudyError(f"{path}:2: header is not {','.join(POINT_COLUMNS)}")
    corners = {name: ([], []) for name, _, _ in CORNERS}
    for number, fields in enumerate(reader, 3):
        if len(fields) != len(POINT_COLUMNS):
            raise StudyError(f"{path}:{number}: {len(fields)} fields, the header has {len(POINT_COLUMNS)}")
        row = dict(zip(POINT_COLUMNS, fields))
        if row["corner"] not in corners:
            raise StudyError(f"{path}:{number}: unknown corner `{row['corner']}`")
        width = round(number_at(str(path), number, row["width_um"]) * 1000)
        optional = lambda column: None if row[column] == "" else number_at(str(path), number, row[column])
        flag = lambda column: yes_no(str(path), number, column, row[column])
        if row["sweep"] == "pulldown":
            corners[row["corner"]][0].append(PulldownPoint(
                width, optional("hold_snm_mv"), optional("read_snm_mv"), optional("disturb_mv"), flag("read_flips")))
        elif row["sweep"] == "pullup":
            corners[row["corner"]][1].append(PullupPoint(width, flag("write_flips"), optional("write_wl_mv")))
        else:
            raise StudyError(f"{path}:{number}: unknown sweep `{row['sweep']}`")
    for name, (pulldown, pullup) in corners.items():
        if not pulldown or not pullup:
            raise StudyError(f"{path}: corner {name} lacks its pull-down or pull-up points")
        if any(point.read_snm_mv is None or point.hold_snm_mv is None for point in pulldown):
            raise StudyError(f"{path}: corner {name} has a pull-down point without its SNM")
    return corners


def yes_no(name, number, column, text):
    if text not in ("yes", "no"):
        raise StudyError(f"{name}:{number}: {column} `{text}` is neither yes nor no")
    return text == "yes"


# ============================================================================
# Equations
# ============================================================================
@dataclass
class Thresholds:
    vtn_pulldown: float
    vtn_access: float
    vtp: float
    mu_ratio: float
    vtn_pulldown_cc: float
    vtn_access_cc: float


DEVICE_COLUMNS = {"vtn_pd_mv": "vtn_pulldown", "vtn_ax_mv": "vtn_access", "vtp_mv": "vtp", "mu_ratio": "mu_ratio",
                  "vtn_pd_cc_mv": "vtn_pulldown_cc", "vtn_ax_cc_mv": "vtn_access_cc"}


def parse_devices(name, text):
    """Thresholds in volts by corner, from the table of benches/devices_table.sh."""
    header = None
    corners = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        fields = [field.strip() for field in line.split(",")]
        if header is None:
            missing = [column for column in ["corner", *DEVICE_COLUMNS] if column not in fields]
            if missing:
                raise StudyError(f"{name}:{number}: header has no {', '.join(missing)}")
            header = fields
            continue
        if len(fields) != len(header):
            raise StudyError(f"{name}:{number}: {len(fields)} fields, the header has {len(header)}")
        row = dict(zip(header, fields))
        if row["corner"] in corners:
            raise StudyError(f"{name}:{number}: corner {row['corner']} appears twice")
        values = {}
        for column, field in DEVICE_COLUMNS.items():
            value = number_at(name, number, row[column])
            values[field] = value if column == "mu_ratio" else value * 1e-3
        corners[row["corner"]] = Thresholds(**values)
    missing = [corner for corner, _, _ in CORNERS if corner not in corners]
    if header is None or missing:
        raise StudyError(f"{name}: no row for {', '.join(missing)}")
    return corners


def eq1_cell_ratio(vtn):
    """Least (W/L)1/(W/L)3 of eq. 1, the inverse of its right side."""
    if not 0 < vtn < VDD / 2:
        raise StudyError(f"VTn {vtn * 1e3:.2f} mV lies outside 0 to VDD/2, where eq. 1 applies")
    return (VDD - 2 * vtn) ** 2 / (2 * (VDD - 1.5 * vtn) * vtn)


def eq2_pullup_ratio(vtn, vtp, mu_ratio):
    """Largest (W/L)5/(W/L)3 of eq. 2, |VTp| positive."""
    if not 0 < vtn < VDD / 1.5 or not 0 < vtp < VDD or mu_ratio <= 0:
        raise StudyError(f"VTn {vtn * 1e3:.2f} mV, |VTp| {vtp * 1e3:.2f} mV or mu_n/mu_p {mu_ratio} "
                         "lies outside the range of eq. 2")
    return mu_ratio * 2 * (VDD - 1.5 * vtn) * vtn / (VDD - vtp) ** 2


def parse_sizing(text):
    """Printed bounds of `sirlay sizing`: (W/L)3/(W/L)1 of eq. 1 and (W/L)5/(W/L)3 of eq. 2 by corner."""
    names = {name for name, _, _ in CORNERS}
    bounds = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) == 1 and fields[0] in names:
            corner = fields[0]
            if corner in bounds:
                raise StudyError(f"sirlay sizing:{number}: corner {corner} appears twice")
            bounds[corner] = {}
            continue
        if corner is None or len(fields) < 6 or fields[0] not in ("1", "2") or not fields[1].startswith("(W/L)"):
            continue
        expected = {"1": "(W/L)3/(W/L)1", "2": "(W/L)5/(W/L)3"}[fields[0]]
        if fields[1] != expected or fields[-1] not in ("holds", "FAILS"):
            raise StudyError(f"sirlay sizing:{number}: cannot read `{line.strip()}`")
        if fields[0] in bounds[corner]:
            raise StudyError(f"sirlay sizing:{number}: eq. {fields[0]} appears twice at {corner}")
        bounds[corner][fields[0]] = number_at("sirlay sizing", number, fields[-4])
    for name in names:
        if set(bounds.get(name, {})) != {"1", "2"}:
            raise StudyError(f"sirlay sizing: no eq. 1 and eq. 2 bounds for {name}")
    return bounds


def bounds_match(printed, computed):
    """A bound printed to four decimals against the same bound from the device table."""
    return abs(printed - computed) <= 0.5e-4 + 1e-9 * abs(computed)


# ============================================================================
# Report
# ============================================================================
def describe(trip, sizes, device, widest_nm):
    if trip.status == "below":
        return f"below {ratio_of(MIN_WIDTH_NM, sizes, device):.2f} ({width_text(MIN_WIDTH_NM)} um), not reached"
    if trip.status == "above":
        return f"above {ratio_of(widest_nm, sizes, device):.2f} ({width_text(widest_nm)} um), not reached"
    return f"{ratio_of(trip.width_nm, sizes, device):.3f}"


def versus(trip, bound, sizes, device, widest_nm):
    """Trip over bound, or the side of it that the sweep shows."""
    if trip.status == "found":
        return f"{ratio_of(trip.width_nm, sizes, device) / bound:.2f}"
    if trip.status == "below":
        return f"< {ratio_of(MIN_WIDTH_NM, sizes, device) / bound:.2f}"
    return f"> {ratio_of(widest_nm, sizes, device) / bound:.2f}"


def report(study_dir, now):
    sizes = check_deck(read_text(ROOT / PULLDOWN_DECK), str(PULLDOWN_DECK), read_text(ROOT / VIEW), str(VIEW),
                       PULLDOWN_SWEEP)
    corners = read_points(study_dir / "points.csv")
    run_line = read_text(study_dir / "points.csv").splitlines()[0].lstrip("# ")
    devices = parse_devices(str(DEVICES), read_text(ROOT / DEVICES, ", run `make devices` first"))
    if not (ROOT / SIRLAY).is_file():
        raise StudyError(f"{SIRLAY}: missing, run `cargo build --release` first")
    status, output, errors = run_sirlay(["sizing", str(DEVICES)])
    try:
        printed = parse_sizing(output)
    except StudyError as error:
        raise StudyError(f"{error} (exit status {status}: {errors.strip()})") from None

    lines = [f"sizing study, {run_line}", f"bounds from {SIRLAY} sizing {DEVICES} at {now}", ""]
    eq1_lines, eq2_lines, notes = [], [], []
    for name, _, _ in CORNERS:
        pulldown, pullup = corners[name]
        thresholds = devices[name]
        vtn = min(thresholds.vtn_pulldown, thresholds.vtn_access)
        vtn_cc = min(thresholds.vtn_pulldown_cc, thresholds.vtn_access_cc)

        # Bounds, printed and recomputed
        eq1 = eq1_cell_ratio(vtn)
        eq2 = eq2_pullup_ratio(thresholds.vtn_access, thresholds.vtp, thresholds.mu_ratio)
        if not bounds_match(printed[name]["1"], 1 / eq1) or not bounds_match(printed[name]["2"], eq2):
            raise StudyError(
                f"{name}: sirlay sizing prints {printed[name]['1']} and {printed[name]['2']}, "
                f"the device table gives {1 / eq1:.4f} and {eq2:.4f}"
            )
        eq1_printed = 1 / printed[name]["1"]
        eq2_printed = printed[name]["2"]
        eq1_cc = eq1_cell_ratio(vtn_cc)

        # Trips
        widths = [point.width_nm for point in pulldown]
        flip = pass_fail_trip(widths, [point.read_snm_mv > 0 for point in pulldown])
        flip_sweep = pass_fail_trip(widths, [not point.read_flips for point in pulldown])
        if flip.status != flip_sweep.status or (
                flip.status == "found" and abs(flip.width_nm - flip_sweep.width_nm) > GRID_NM):
            raise StudyError(f"{name}: read SNM reaches zero {describe(flip, sizes, 'XN1', widths[-1])}, "
                             f"the read ramp flips the cell {describe(flip_sweep, sizes, 'XN1', widths[-1])}")
        snm = level_trip(widths, [point.read_snm_mv for point in pulldown], READ_SNM_MIN_MV, meets_above=True)
        disturbs = [point.disturb_mv for point in pulldown]
        disturb = level_trip(widths, disturbs, vtn * 1e3, meets_above=False)
        disturb_cc = level_trip(widths, disturbs, vtn_cc * 1e3, meets_above=False)
        write = pass_fail_trip([point.width_nm for point in pullup], [not point.write_flips for point in pullup])
        for label, trip in [("read flip", flip), ("read SNM 90 mV", snm), ("disturb at VTn", disturb),
                            ("disturb at VTn (cc)", disturb_cc), ("write", write)]:
            if trip.crossings > 1:
                notes.append(f"{name}: {label} crosses its limit {trip.crossings} times, the widest is taken")

        lowest = pulldown[0]
        eq1_lines.append([
            name, f"{vtn * 1e3:.2f}", f"{eq1_printed:.4f}", f"{vtn_cc * 1e3:.2f}", f"{eq1_cc:.4f}",
            describe(disturb, sizes, "XN1", widths[-1]), versus(disturb, eq1_printed, sizes, "XN1", widths[-1]),
            describe(disturb_cc, sizes, "XN1", widths[-1]), versus(disturb_cc, eq1_cc, sizes, "XN1", widths[-1]),
            describe(flip, sizes, "XN1", widths[-1]), versus(flip, eq1_printed, sizes, "XN1", widths[-1]),
            describe(snm, sizes, "XN1", widths[-1]), versus(snm, eq1_printed, sizes, "XN1", widths[-1]),
            f"{lowest.read_snm_mv:.2f}", "-" if lowest.disturb_mv is None else f"{lowest.disturb_mv:.2f}",
        ])
        eq2_lines.append([
            name, f"{thresholds.vtn_access * 1e3:.2f}", f"{thresholds.vtp * 1e3:.2f}", f"{thresholds.mu_ratio:.4f}",
            f"{eq2_printed:.4f}", describe(write, sizes, "XP5", pullup[-1].width_nm),
            versus(write, eq2_printed, sizes, "XP5", pullup[-1].width_nm),
        ])

    lines += table("eq. 1, cell ratio (W/L)1/(W/L)3, least allowed; trips on the 5 nm grid, ratio resolution 0.0046",
                   ["corner", "VTn mV", "bound", "VTn cc mV", "bound cc", "disturb=VTn", "trip/bound",
                    "disturb=VTn cc", "trip/bound cc", "read flip", "flip/bound", "SNM 90 mV", "SNM/bound",
                    "SNM@0.42 mV", "disturb@0.42 mV"], eq1_lines)
    lines += table("eq. 2, pull-up ratio (W/L)5/(W/L)3, largest allowed; write trip on the 5 nm grid",
                   ["corner", "VTn N3 mV", "|VTp| mV", "mu_n/mu_p", "bound", "write stops at", "trip/bound"],
                   eq2_lines)
    lines += notes
    return "\n".join(lines) + "\n"


def table(title, header, rows):
    widths = [max(len(str(row[column])) for row in [header] + rows) for column in range(len(header))]
    out = [title]
    for row in [header] + rows:
        out.append("  " + "  ".join(str(cell).rjust(width) for cell, width in zip(row, widths)))
    return out + [""]


# ============================================================================
# Simulate
# ============================================================================
def simulate(study_dir, now):
    pdk_root = os.environ.get("PDK_ROOT", "/opt/pdk").rstrip("/")
    library = Path(pdk_root) / "sky130A/libs.tech/combined/sky130.lib.spice"
    if not library.is_file():
        raise StudyError(f"{library}: no sky130A combined model library")
    if shutil.which("ngspice") is None:
        raise StudyError("ngspice is not on the PATH")
    if not (ROOT / SIRLAY).is_file():
        raise StudyError(f"{SIRLAY}: missing, run `cargo build --release` first")

    view_text = read_text(ROOT / VIEW)
    pulldown_deck = read_text(ROOT / PULLDOWN_DECK)
    pullup_deck = read_text(ROOT / PULLUP_DECK)
    sizes = check_deck(pulldown_deck, str(PULLDOWN_DECK), view_text, str(VIEW), PULLDOWN_SWEEP)
    check_deck(pullup_deck, str(PULLUP_DECK), view_text, str(VIEW), PULLUP_SWEEP)
    print(f"device sizes of {PULLDOWN_DECK} and {PULLUP_DECK} match cell6t_tile in {VIEW}")

    if study_dir.exists():
        shutil.rmtree(study_dir)
    study_dir.mkdir(parents=True)

    # Longest runs first, one ngspice thread each
    jobs = {}
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        for corner in CORNERS:
            jobs[("pulldown", corner[0])] = pool.submit(
                pulldown_corner, study_dir / corner[0] / "pulldown", pulldown_deck, corner, pdk_root)
        for corner in CORNERS:
            jobs[("pullup", corner[0])] = pool.submit(
                pullup_corner, study_dir / corner[0] / "pullup", pullup_deck, corner, pdk_root)
        jobs[("noise", "tt")] = pool.submit(noise_check, study_dir / "check" / "snm_noise", pdk_root, MIN_WIDTH_NM)
        jobs[("write_dc", "tt")] = pool.submit(write_dc_check, study_dir / "check" / "write_trip_dc", pdk_root)
        results = {}
        failures = []
        for key, job in jobs.items():
            try:
                results[key] = job.result()
            except StudyError as error:
                failures.append(str(error))
    if failures:
        raise StudyError("\n".join(failures))

    rows = []
    for name, _, _ in CORNERS:
        rows += points_rows(name, results[("pulldown", name)][0], results[("pullup", name)], sizes)
    comment = f"generated by benches/sizing_study.sh (benches/sizing_study.py), run started {now}; do not edit"
    write_points(study_dir / "points.csv", rows, comment)

    # Second simulations
    difference, width, corner = max((results[("pulldown", name)][1] + (name,) for name, _, _ in CORNERS),
                                    key=lambda entry: entry[0])
    if width is None:
        raise StudyError("the cell flips in every read disturb run, so no disturb voltage is compared")
    lines = [f"disturb voltage against the forced read curve at the same qb: largest difference "
             f"{difference:.4f} mV ({corner}, {width_text(width)} um), tolerance {DISTURB_MATCH_MV:.2f} mV, pass",
             f"word-line and bit-line writes agree at all "
             f"{sum(len(results[('pullup', name)]) for name, _, _ in CORNERS)} pull-up points, pass"]
    lowest = results[("pulldown", "tt")][0][0]
    noise = results[("noise", "tt")]
    tolerance = noise_tolerance(lowest.read_snm_mv)
    verdict = "pass" if agrees(noise, lowest.read_snm_mv, tolerance) else "FAIL"
    lines.append(f"read SNM at tt, pull-down {width_text(MIN_WIDTH_NM)} um: study {lowest.read_snm_mv:.2f} mV, "
                 f"noise source {noise:.2f} mV, tolerance {tolerance:.2f} mV, {verdict}")
    drawn_pullup = round(sizes["XP5"][0] * 1000)
    drawn = [point for point in results[("pullup", "tt")] if point.width_nm == drawn_pullup]
    margin = results[("write_dc", "tt")]
    if len(drawn) != 1 or drawn[0].write_wl_mv is None:
        raise StudyError(f"tt: no write of the drawn pull-up {width_text(drawn_pullup)} um in the sweep")
    study_margin = VDD * 1e3 - drawn[0].write_wl_mv
    write_verdict = "pass" if agrees(study_margin, margin, WRITE_MATCH_MV) else "FAIL"
    lines.append(f"write margin at tt, pull-up {width_text(drawn_pullup)} um: study {study_margin:.2f} mV, "
                 f"{WRITE_DC_DECK} {margin:.2f} mV, tolerance {WRITE_MATCH_MV:.2f} mV, {write_verdict}")
    text = "\n".join(lines) + "\n"
    (study_dir / "checks.txt").write_text(text)
    print(text, end="")
    if "FAIL" in (verdict, write_verdict):
        raise StudyError("a second simulation differs beyond its tolerance")


def main(arguments):
    if arguments[:1] == ["test"] and len(arguments) == 1:
        suite = unittest.defaultTestLoader.loadTestsFromModule(sys.modules[__name__])
        return 0 if unittest.TextTestRunner(verbosity=2).run(suite).wasSuccessful() else 1
    if not arguments or arguments[0] not in ("simulate", "report") or len(arguments) > 2:
        print(USAGE, file=sys.stderr)
        return 2
    os.chdir(ROOT)
    study_dir = Path(arguments[1]) if len(arguments) == 2 else STUDY_DIR
    now = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    try:
        if arguments[0] == "simulate":
            simulate(study_dir, now)
        else:
            text = report(study_dir, now)
            (study_dir / "summary.txt").write_text(text)
            shutil.copyfile(study_dir / "points.csv", OUTPUT)
            print(text, end="")
            print(f"wrote {OUTPUT} and {study_dir / 'summary.txt'}")
    except StudyError as error:
        print(f"sizing_study: {error}", file=sys.stderr)
        return 1
    return 0


# ============================================================================
# Tests
# ============================================================================
VIEW_TEXT = """\
* cell6t_tile.spice
.subckt cell6t bl blb wl vdd vss
XN1 q qb vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15
.ends cell6t
.subckt cell6t_tile bl blb wl vdd vss
XN1 q qb vss vss sky130_fd_pr__nfet_01v8 w=1.62 l=0.15
XN2 qb q vss vss sky130_fd_pr__nfet_01v8 w=1.62 l=0.15
XN3 bl wl q vss sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XN4 blb wl qb vss sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XP5 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP6 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends cell6t_tile
"""

DECK_TEXT = """\
sizing_pd
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param wpd = 1.62
.subckt cell6t_sized bl blb wl vdd vss
XN1 q qb vss vss sky130_fd_pr__nfet_01v8 w={wpd} l=0.15
XN2 qb q vss vss sky130_fd_pr__nfet_01v8 w={wpd} l=0.15
XN3 bl wl q vss sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XN4 blb wl qb vss sky130_fd_pr__nfet_01v8 w=1.08 l=0.15
XP5 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
XP6 qb q vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15
.ends cell6t_sized
.control
foreach width 1.620
end
.endc
"""

SIZING_TEXT = "doc/devices.csv: VDD 1.8 V\n" + "".join(
    f"\n{name}\n"
    "  eq.    ratio              VTn (mV)  |VTp| (mV)  mu_n/mu_p     bound     drawn    margin  result\n"
    "  1      (W/L)3/(W/L)1     620.02 N1           -          -    3.4405    0.6667     5.161  holds\n"
    "  2      (W/L)5/(W/L)3     629.57 N3      615.43     4.1067    3.1531    0.3889     8.108  holds\n"
    for name, _, _ in CORNERS
)


class DeckTests(unittest.TestCase):
    def check(self, text, view=VIEW_TEXT):
        return check_deck(text, "deck", view, "view", PULLDOWN_SWEEP)

    def test_drawn_sizes_pass(self):
        sizes = self.check(DECK_TEXT)
        self.assertEqual(sizes["XN1"], (1.62, 0.15))
        self.assertAlmostEqual(ratio_of(1620, sizes, "XN1"), 1.5)
        self.assertAlmostEqual(ratio_of(420, sizes, "XP5"), 0.42 / 1.08)

    def test_width_drift_fails(self):
        with self.assertRaisesRegex(StudyError, "XN1 has w=\\{wpd\\} = 1.625, the view draws w=1.62"):
            self.check(DECK_TEXT.replace("wpd = 1.62", "wpd = 1.625"))
        with self.assertRaisesRegex(StudyError, "XN1 has w=\\{wpd\\} = 1.5, the view draws w=1.62"):
            self.check(DECK_TEXT.replace("wpd = 1.62", "wpd = 1.5"))
        with self.assertRaisesRegex(StudyError, "XN3 has w=1.085 = 1.085, the view draws w=1.08"):
            self.check(DECK_TEXT.replace("XN3 bl wl q vss sky130_fd_pr__nfet_01v8 w=1.08 ",
                                         "XN3 bl wl q vss sky130_fd_pr__nfet_01v8 w=1.085 "))
        with self.assertRaisesRegex(StudyError, "XN3 has w=1 = 1.0, the view draws w=1.08"):
            self.check(DECK_TEXT.replace("XN3 bl wl q vss sky130_fd_pr__nfet_01v8 w=1.08 ",
                                         "XN3 bl wl q vss sky130_fd_pr__nfet_01v8 w=1 "))
        with self.assertRaisesRegex(StudyError, "XN2 has w=1.62, expected w=\\{wpd\\}"):
            self.check(DECK_TEXT.replace("XN2 qb q vss vss sky130_fd_pr__nfet_01v8 w={wpd}",
                                         "XN2 qb q vss vss sky130_fd_pr__nfet_01v8 w=1.62"))
        with self.assertRaisesRegex(StudyError, "XP5 has w=\\{wpu\\}, expected the drawn width"):
            self.check(DECK_TEXT.replace("XP5 q qb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42",
                                         "XP5 q qb vdd vdd sky130_fd_pr__pfet_01v8 w={wpu}"))

    def test_length_model_and_connection_drift_fail(self):
        with self.assertRaisesRegex(StudyError, "XN3 has l=0.18"):
            self.check(DECK_TEXT.replace("w=1.08 l=0.15", "w=1.08 l=0.18", 1))
        with self.assertRaisesRegex(StudyError, "XP6 is sky130_fd_pr__nfet_01v8"):
            self.check(DECK_TEXT.replace("XP6 qb q vdd vdd sky130_fd_pr__pfet_01v8",
                                         "XP6 qb q vdd vdd sky130_fd_pr__nfet_01v8"))
        with self.assertRaisesRegex(StudyError, "XN2 connects q qb vss vss"):
            self.check(DECK_TEXT.replace("XN2 qb q vss", "XN2 q qb vss"))

    def test_missing_device_parameter_or_cell_fails(self):
        with self.assertRaisesRegex(StudyError, "not XN1..XP6"):
            self.check(DECK_TEXT.replace("XN4 blb wl qb vss sky130_fd_pr__nfet_01v8 w=1.08 l=0.15\n", ""))
        with self.assertRaisesRegex(StudyError, "no .param wpd"):
            self.check(DECK_TEXT.replace(".param wpd = 1.62\n", ""))
        with self.assertRaisesRegex(StudyError, "view: no subcircuit cell6t_tile"):
            self.check(DECK_TEXT, VIEW_TEXT.replace("cell6t_tile", "other"))

    def test_corner_copy(self):
        text = corner_deck(DECK_TEXT, "deck", "/kits", "sf", -40, [420, 425])
        self.assertIn(".lib /kits/sky130A/libs.tech/combined/sky130.lib.spice sf\n", text)
        self.assertIn(".temp -40\n", text)
        self.assertIn("foreach width 0.420 0.425\n", text)
        with self.assertRaisesRegex(StudyError, "0 lines match"):
            corner_deck(DECK_TEXT.replace(".temp 27", ".temp 25"), "deck", "/kits", "sf", -40, [420])


class TableTests(unittest.TestCase):
    def test_wrdata_with_header(self):
        rows = parse_table("t", " v-sweep v(q) v(qb)\n 0 1.8 0\n 1e-3 1.79 1e-2\n")
        self.assertEqual(rows, [[0.0, 1.8, 0.0], [1e-3, 1.79, 1e-2]])

    def test_garbled_and_short_tables_fail(self):
        with self.assertRaisesRegex(StudyError, "t:3: `1.7x` is not a number"):
            parse_table("t", "v-sweep v(q)\n0 1.8\n1e-3 1.7x\n")
        with self.assertRaisesRegex(StudyError, "t:3: 2 columns"):
            parse_table("t", "v-sweep v(q) v(qb)\n0 1.8 0\n1e-3 1.7\n")
        with self.assertRaisesRegex(StudyError, "1 data lines"):
            parse_table("t", "v-sweep v(q)\n0 1.8\n")
        with self.assertRaisesRegex(StudyError, "0 data lines"):
            parse_table("t", "")

    def test_write_flips_and_crossing(self):
        # q falls through qb between 1.0 V and 1.1 V on the word line; the gaps 0.2 and -0.6 put it at 1.025 V.
        rows = [[0.0, 1.8, 0.0, 0.0], [1e-6, 1.0, 0.8, 1.0], [1.1e-6, 0.3, 0.9, 1.1], [TRAN_STOP, 0.0, 1.8, 1.8]]
        state = follow("w", rows, q_high=True, level_end=1.8)
        self.assertTrue(state.flipped)
        self.assertAlmostEqual(state.at, 1.025)

    def test_held_state_and_sense(self):
        kept = follow("w", [[0.0, 1.8, 0.0, 0.0], [TRAN_STOP, 1.6, 0.1, 1.8]], q_high=True, level_end=1.8)
        self.assertFalse(kept.flipped)
        self.assertIsNone(kept.at)
        disturbed = follow("d", [[0.0, 0.0, 1.8], [TRAN_STOP, 0.55, 1.79]], q_high=False)
        self.assertFalse(disturbed.flipped)
        self.assertEqual(disturbed.q, 0.55)
        flipped = follow("d", [[0.0, 0.0, 1.8], [TRAN_STOP, 1.79, 0.3]], q_high=False)
        self.assertTrue(flipped.flipped)

    def test_unheld_undecided_or_short_runs_fail(self):
        with self.assertRaisesRegex(StudyError, "stored state is not held"):
            follow("w", [[0.0, 0.0, 1.8], [TRAN_STOP, 0.0, 1.8]], q_high=True)
        with self.assertRaisesRegex(StudyError, "neither state"):
            follow("w", [[0.0, 1.8, 0.0], [TRAN_STOP, 0.95, 0.1]], q_high=True)
        with self.assertRaisesRegex(StudyError, "expected 0 s to 3.1e-06 s"):
            follow("w", [[0.0, 1.8, 0.0], [3e-6, 1.8, 0.0]], q_high=True)
        with self.assertRaisesRegex(StudyError, "the driven line ends at 1.7, expected 1.8 V"):
            follow("w", [[0.0, 1.8, 0.0, 0.0], [TRAN_STOP, 1.8, 0.0, 1.7]], q_high=True, level_end=1.8)

    def test_interpolate(self):
        self.assertAlmostEqual(interpolate([[1.796, 0.2], [1.798, 0.21], [1.8, 0.22]], 1.7985), 0.2125)
        with self.assertRaisesRegex(StudyError, "outside the sweep"):
            interpolate([[0.0, 1.0], [1.8, 0.0]], 1.9)

    def test_figures(self):
        figures = parse_figures("snm", "hold_snm_mv = 682.84\nread_snm_mv = 338.60\n", ["hold_snm_mv", "read_snm_mv"])
        self.assertEqual(figures, {"hold_snm_mv": 682.84, "read_snm_mv": 338.6})
        with self.assertRaisesRegex(StudyError, "no read_snm_mv"):
            parse_figures("snm", "hold_snm_mv = 682.84\n", ["hold_snm_mv", "read_snm_mv"])
        with self.assertRaisesRegex(StudyError, "`nan` is not a finite number"):
            parse_figures("snm", "read_snm_mv = nan\n", ["read_snm_mv"])
        with self.assertRaisesRegex(StudyError, "printed twice"):
            parse_figures("snm", "read_snm_mv = 1\nread_snm_mv = 2\n", ["read_snm_mv"])


class TripTests(unittest.TestCase):
    widths = [420, 425, 430, 435]

    def test_level_rising_just_past_the_limit(self):
        # 90 mV lies a quarter of the way from 89.5 mV to 91.5 mV, so 425 + 5/4 nm.
        trip = level_trip(self.widths, [80.0, 89.5, 91.5, 95.0], 90.0, meets_above=True)
        self.assertEqual(trip.status, "found")
        self.assertAlmostEqual(trip.width_nm, 426.25)
        self.assertEqual(level_trip(self.widths, [90.0, 91.0, 92.0, 93.0], 90.0, True).status, "below")
        self.assertEqual(level_trip(self.widths, [80.0, 85.0, 89.0, 89.99], 90.0, True).status, "above")

    def test_level_falling_both_orders(self):
        # The disturb voltage falls with width; 620 mV lies 40 % of the way from 640 to 590 mV.
        trip = level_trip(self.widths, [700.0, 640.0, 590.0, 560.0], 620.0, meets_above=False)
        self.assertAlmostEqual(trip.width_nm, 427.0)
        rising = level_trip(self.widths, [560.0, 590.0, 640.0, 700.0], 620.0, meets_above=False)
        self.assertEqual(rising.status, "above")

    def test_level_takes_the_widest_crossing(self):
        trip = level_trip(self.widths, [95.0, 85.0, 89.0, 93.0], 90.0, meets_above=True)
        self.assertEqual(trip.crossings, 2)
        self.assertAlmostEqual(trip.width_nm, 430 + 5 * 1 / 4)

    def test_flipped_point_fails_without_interpolation(self):
        trip = level_trip(self.widths, [None, None, 600.0, 580.0], 620.0, meets_above=False)
        self.assertEqual((trip.status, trip.width_nm), ("found", 430))

    def test_pass_fail(self):
        self.assertEqual(pass_fail_trip(self.widths, [False, False, True, True]).width_nm, 430)
        self.assertEqual(pass_fail_trip(self.widths, [True, False, True, True]).width_nm, 430)
        self.assertEqual(pass_fail_trip(self.widths, [True, True, True, True]).status, "below")
        self.assertEqual(pass_fail_trip(self.widths, [True, True, True, False]).status, "above")
        with self.assertRaisesRegex(StudyError, "do not rise"):
            pass_fail_trip([420, 420], [True, True])
        with self.assertRaisesRegex(StudyError, "2 widths and 1 results"):
            pass_fail_trip([420, 425], [True])


class EquationTests(unittest.TestCase):
    def test_eq1_worked_value(self):
        # VTn 0.5 V: (1.8 - 1.0)^2 / (2 (1.8 - 0.75) 0.5) = 0.64 / 1.05
        self.assertAlmostEqual(eq1_cell_ratio(0.5), 0.64 / 1.05)
        with self.assertRaisesRegex(StudyError, "outside 0 to VDD/2"):
            eq1_cell_ratio(0.9)

    def test_eq2_worked_value(self):
        # VTn 0.5 V, |VTp| 0.4 V, mu ratio 4: 4 * 2 (1.05)(0.5) / 1.4^2 = 4.2 / 1.96
        self.assertAlmostEqual(eq2_pullup_ratio(0.5, 0.4, 4.0), 4.2 / 1.96)
        with self.assertRaisesRegex(StudyError, "range of eq. 2"):
            eq2_pullup_ratio(0.5, 1.8, 4.0)

    def test_lower_threshold_in_both_orders(self):
        text = ("corner,vtn_pd_mv,vtn_ax_mv,vtp_mv,mu_ratio,vtn_pd_cc_mv,vtn_ax_cc_mv\n" + "".join(
            f"{name},500,{510 if index % 2 else 490},400,4,560,{570 if index % 2 else 550}\n"
            for index, (name, _, _) in enumerate(CORNERS)))
        devices = parse_devices("d", text)
        self.assertEqual(min(devices["tt"].vtn_pulldown, devices["tt"].vtn_access), 0.49)
        self.assertEqual(min(devices["ss_cold"].vtn_pulldown, devices["ss_cold"].vtn_access), 0.5)
        self.assertEqual(min(devices["ss_cold"].vtn_pulldown_cc, devices["ss_cold"].vtn_access_cc), 0.56)

    def test_device_table_errors(self):
        header = "corner,vtn_pd_mv,vtn_ax_mv,vtp_mv,mu_ratio,vtn_pd_cc_mv\n"
        with self.assertRaisesRegex(StudyError, "header has no vtn_ax_cc_mv"):
            parse_devices("d", header + "tt,1,2,3,4,5\n")
        full = "corner,vtn_pd_mv,vtn_ax_mv,vtp_mv,mu_ratio,vtn_pd_cc_mv,vtn_ax_cc_mv\n"
        with self.assertRaisesRegex(StudyError, "no row for ss_cold"):
            parse_devices("d", full + "tt,1,2,3,4,5,6\n")
        with self.assertRaisesRegex(StudyError, "d:2: `x` is not a number"):
            parse_devices("d", full + "tt,x,2,3,4,5,6\n")

    def test_sizing_output(self):
        bounds = parse_sizing(SIZING_TEXT)
        self.assertEqual(bounds["fs_hot"], {"1": 3.4405, "2": 3.1531})
        self.assertTrue(bounds_match(3.4405, 3.44054))
        self.assertFalse(bounds_match(3.4405, 3.44056))
        with self.assertRaisesRegex(StudyError, "no eq. 1 and eq. 2 bounds for tt"):
            parse_sizing(SIZING_TEXT.replace("\ntt\n", "\nxx\n"))
        with self.assertRaisesRegex(StudyError, "`x3.1531` is not a number"):
            parse_sizing(SIZING_TEXT.replace("3.1531", "x3.1531", 1))


class PointsTests(unittest.TestCase):
    def test_round_trip_and_errors(self):
        sizes = check_deck(DECK_TEXT, "deck", VIEW_TEXT, "view", PULLDOWN_SWEEP)
        rows = []
        for name, _, _ in CORNERS:
            rows += points_rows(name, [PulldownPoint(420, 600.0, 133.02, 550.9, False)],
                                [PullupPoint(420, True, 965.32)], sizes)
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "points.csv"
            write_points(path, rows, "test")
            corners = read_points(path)
            self.assertEqual(corners["fs_hot"][0][0].disturb_mv, 550.9)
            self.assertTrue(corners["fs_hot"][1][0].write_flips)
            path.write_text(path.read_text().replace(",no,,", ",maybe,,", 1))
            with self.assertRaisesRegex(StudyError, "read_flips `maybe` is neither yes nor no"):
                read_points(path)
            write_points(path, [row for row in rows if row["corner"] != "tt" or row["sweep"] != "pullup"], "test")
            with self.assertRaisesRegex(StudyError, "corner tt lacks"):
                read_points(path)
            path.unlink()
            with self.assertRaisesRegex(StudyError, "No such file"):
                read_points(path)


class ReportTests(unittest.TestCase):
    def test_trip_entries(self):
        sizes = check_deck(DECK_TEXT, "deck", VIEW_TEXT, "view", PULLDOWN_SWEEP)
        # The access device is 1.08/0.15 um, so a width of 0.465 um is a ratio of 0.465 / 1.08 = 0.4306.
        self.assertEqual(describe(Trip("found", 465.0), sizes, "XN1", 1620), "0.431")
        self.assertEqual(versus(Trip("found", 465.0), 0.4227, sizes, "XN1", 1620), "1.02")
        self.assertEqual(describe(Trip("below"), sizes, "XN1", 1620), "below 0.39 (0.420 um), not reached")
        self.assertEqual(versus(Trip("below"), 0.5082, sizes, "XN1", 1620), "< 0.77")
        self.assertEqual(describe(Trip("above"), sizes, "XN1", 1620), "above 1.50 (1.620 um), not reached")
        self.assertEqual(describe(Trip("above"), sizes, "XP5", 20000), "above 18.52 (20.000 um), not reached")
        self.assertEqual(versus(Trip("above"), 3.1531, sizes, "XP5", 20000), "> 5.87")


class ToleranceTests(unittest.TestCase):
    def test_second_simulation_limits(self):
        self.assertTrue(agrees(833.72, 834.72, WRITE_MATCH_MV))
        self.assertFalse(agrees(833.72, 834.73, WRITE_MATCH_MV))
        self.assertFalse(agrees(834.73, 833.72, WRITE_MATCH_MV))
        self.assertEqual(noise_tolerance(133.02), 5.0)
        self.assertAlmostEqual(noise_tolerance(338.6), 6.772)
        self.assertTrue(agrees(338.6, 338.6 + 6.772, noise_tolerance(338.6)))
        self.assertFalse(agrees(338.6, 338.6 - 6.78, noise_tolerance(338.6)))

    def test_held_state_limit(self):
        follow("w", [[0.0, 1.8, 0.9, 0.0], [TRAN_STOP, 1.8, 0.0, 1.8]], q_high=True, level_end=1.8)
        with self.assertRaisesRegex(StudyError, "not held"):
            follow("w", [[0.0, 1.8, 0.91, 0.0], [TRAN_STOP, 1.8, 0.0, 1.8]], q_high=True, level_end=1.8)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
