#!/usr/bin/env python3
# ============================================================================
# plot_cell6t.py -- butterfly and N-curve plots of a tt run
# ============================================================================
"""Plots the butterfly and N-curve data that the sign-off run left at tt.

usage: python3 doc/plot_cell6t.py [RUN_DIR] [NCURVE_DIR] [OUT_DIR]
RUN_DIR (butterfly) defaults to build/signoff/sram/spec, NCURVE_DIR to
build/signoff/sram.sim.ncurve/spec (no row uses the N-curve, so only
'signoff sim' runs it) and OUT_DIR to doc/img.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt


def table(path):
    """Two columns of an ngspice wrdata file with a header line."""
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            rows.append((float(fields[0]), float(fields[1])))
        except (ValueError, IndexError):
            if number == 1:
                continue
            raise SystemExit(f"{path}:{number}: not two numbers: {line!r}")
    if len(rows) < 10:
        raise SystemExit(f"{path}: only {len(rows)} points")
    return rows


def butterfly(run, out):
    figure, axes = plt.subplots(1, 2, figsize=(9, 4.4), sharey=True)
    for ax, mode, title in zip(axes, ("hold", "read"), ("Hold, word line low", "Read, word line and bit lines at VDD")):
        forward = table(run / "butterfly" / "tt" / f"{mode}_fwd.dat")
        reverse = table(run / "butterfly" / "tt" / f"{mode}_rev.dat")
        ax.plot([q for q, _ in forward], [qb for _, qb in forward], label="qb against forced q")
        ax.plot([q for _, q in reverse], [qb for qb, _ in reverse], label="q against forced qb")
        ax.set_title(title)
        ax.set_xlabel("q (V)")
        ax.set_aspect("equal")
        ax.grid(True, linewidth=0.3)
    axes[0].set_ylabel("qb (V)")
    axes[0].legend(loc="upper right", fontsize=8)
    figure.suptitle("cell6t_tile butterfly, tt, 1.8 V, 27 C, extracted")
    figure.tight_layout()
    figure.savefig(out / "cell6t_butterfly_tt.png", dpi=110)


def ncurve(run, out):
    data = run / "ncurve" / "tt" / "ncurve_q.dat"
    curve = table(data)
    figure, ax = plt.subplots(figsize=(5.5, 4))
    ax.plot([v for v, _ in curve], [i * 1e6 for _, i in curve])
    ax.axhline(0, color="black", linewidth=0.5)
    ax.set_xlabel("forced q (V)")
    ax.set_ylabel("current into q (uA)")
    ax.set_title("cell6t_tile N-curve, read condition, tt, extracted")
    ax.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(out / "cell6t_ncurve_tt.png", dpi=110)


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else Path("build/signoff/sram/spec")
    ncurve_run = Path(sys.argv[2]) if len(sys.argv) > 2 else Path("build/signoff/sram.sim.ncurve/spec")
    out = Path(sys.argv[3]) if len(sys.argv) > 3 else Path("doc/img")
    out.mkdir(parents=True, exist_ok=True)
    butterfly(run, out)
    ncurve(ncurve_run, out)


if __name__ == "__main__":
    main()
