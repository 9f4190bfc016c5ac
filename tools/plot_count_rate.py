#!/usr/bin/env python3
# usage: plot_count_rate.py CSV PNG

import csv
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def main(source, target):
    with open(source) as handle:
        rows = list(csv.DictReader(line for line in handle if not line.startswith("#")))
    if not rows:
        sys.exit(f"plot_count_rate: no rows in {source}")
    fig, axis = plt.subplots(figsize=(6, 4.2))
    for corner in dict.fromkeys(row["corner"] for row in rows):
        mine = [row for row in rows if row["corner"] == corner]
        photon = [float(row["photon_mcps"]) for row in mine]
        counted = [float(row["counted_mcps"]) for row in mine]
        line, = axis.plot(photon, counted, "o-", ms=3, lw=1,
                          label=f"{corner} ({mine[0]['role']}), model")
        # ideal non-paralysable counter with the model's photon-to-recharge time
        tau = (float(mine[0]["onset_ns"]) + float(mine[0]["dead_ns"])) * 1e-3
        axis.plot(photon, [n / (1 + n * tau) for n in photon], "--", lw=0.8, color=line.get_color(),
                  label=f"{corner}, non-paralysable, {tau * 1e3:.2f} ns")
    axis.plot([1, 1000], [1, 1000], ":", color="grey", lw=0.8, label="every photon counted")
    axis.set_xscale("log")
    axis.set_yscale("log")
    axis.set_xlabel("photon rate (Mcounts/s)")
    axis.set_ylabel("counted rate (Mcounts/s)")
    axis.set_title("LAMQR count rate, Poisson photons (timed model, times from the block benches)", fontsize=8)
    axis.grid(True, which="both", lw=0.3)
    axis.legend(fontsize=6)
    fig.tight_layout()
    fig.savefig(target, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:3])
