#!/usr/bin/env python3
# usage: plot_quench.py QUENCH_TXT OUT_PNG [CORNER]

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, __file__.rsplit("/", 2)[0] + "/benches")
import measure  # noqa: E402


def main(source, target, corner="tt"):
    wave = measure.load(source)
    time = [t * 1e9 for t in wave["time"]]
    first = measure.photons(wave)[0] * 1e9
    keep = [i for i, t in enumerate(time) if first - 2 <= t <= time[-1]]
    fig, axes = plt.subplots(3, 1, figsize=(7, 4.5), sharex=True)
    for axis, name, label in zip(axes, ("cat", "qg", "pulse"), ("CAT (V)", "QG (V)", "PULSE (V)")):
        axis.plot([time[i] for i in keep], [wave[name][i] for i in keep], lw=1)
        axis.set_ylabel(label)
        axis.grid(True, lw=0.3)
    axes[-1].set_xlabel("time (ns)")
    axes[0].set_title(f"LAMQR quench bench, {corner} (drawn core extracted): photon 1 at rest, photon 2 0.5 ns after rearm", fontsize=9)
    fig.tight_layout()
    fig.savefig(target, dpi=80)


if __name__ == "__main__":
    main(*sys.argv[1:4])
