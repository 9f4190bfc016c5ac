#!/usr/bin/env python3
# usage: plot_dead_time.py CSV PNG

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target):
    with open(source) as handle:
        lines = handle.read().split("\n")
    rows = list(csv.DictReader(line for line in lines if line and not line.startswith("#")))
    if not rows or not lines[0].startswith("#"):
        sys.exit(f"plot_dead_time: no rows or no source line in {source}")
    netlist = "drawn core extracted" if "extracted" in lines[0] else "schematic"
    fig, axis = plt.subplots(figsize=(5.5, 4))
    for corner in dict.fromkeys(row["corner"] for row in rows):
        mine = sorted((float(row["ibdt_ua"]), float(row["dead_ns"])) for row in rows if row["corner"] == corner)
        axis.plot([ua for ua, _ in mine], [ns for _, ns in mine], "o-", ms=3, lw=1, label=corner)
    axis.axhspan(5, 10, color="grey", alpha=0.15, lw=0, label="row at 10 uA: 5 to 10 ns")
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xticks([1, 2, 3, 5, 7, 10], ["1", "2", "3", "5", "7", "10"])
    axis.set_yticks([5, 7, 10, 20, 30, 50], ["5", "7", "10", "20", "30", "50"])
    axis.minorticks_off()
    axis.set_xlabel("IBDT (uA)")
    axis.set_ylabel("dead time (ns)")
    axis.set_title(f"LAMQR dead time against IBDT, make dead-time (pixel, {netlist})", fontsize=8)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=7)
    fig.tight_layout()
    fig.savefig(target, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:3])
