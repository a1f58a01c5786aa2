#!/usr/bin/env python3
# =============================================================================
# plot_waves.py  Channel waveform plot for the datasheet
# =============================================================================
"""Usage: plot_waves.py WAVES.dat FROM_NS TO_NS OUT.png

WAVES.dat is a wrdata file (wr_singlescale, wr_vecnames) of a channel bench
that saved data_in, data_out, both top plates, both nodes and replicas, and
comparator p's out and comparator n's out_b."""

import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402

sys.path.insert(0, __file__.rsplit("/", 2)[0] + "/benches")
import measure  # noqa: E402

PREFIX = "v(xchannel."


def main(data, start, stop, out):
    waves = measure.read_waves(data)
    pick = [index for index, moment in enumerate(waves["time"]) if start * 1e-9 <= moment <= stop * 1e-9]
    time = [waves["time"][index] * 1e9 for index in pick]

    def wave(name):
        return [waves[name][index] for index in pick]

    figure, axes = plot.subplots(4, 1, sharex=True, figsize=(8, 7))
    axes[0].plot(time, wave("data_in"), label="data_in")
    axes[0].plot(time, wave("data_out"), label="data_out")
    axes[0].set_ylabel("V")
    axes[1].plot(time, wave(PREFIX + "tx_p)"), label="top plate p")
    axes[1].plot(time, wave(PREFIX + "tx_n)"), label="top plate n")
    axes[1].set_ylabel("V")
    for line in ("p", "n"):
        node, replica = wave(PREFIX + f"xreceiver.node_{line})"), wave(PREFIX + f"xreceiver.replica_{line})")
        axes[2].plot(time, [(high - low) * 1e3 for high, low in zip(node, replica)], label=f"node {line} - replica {line}")
    axes[2].set_ylabel("mV")
    axes[3].plot(time, wave(PREFIX + "xreceiver.xcore.compare_p)"), label="comparator p out")
    axes[3].plot(time, wave(PREFIX + "xreceiver.xcore.compare_nb)"), label="comparator n out_b")
    axes[3].set_ylabel("V")
    axes[3].set_xlabel("time (ns)")
    for axis in axes:
        axis.legend(loc="upper right", fontsize=7)
        axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit(__doc__)
    main(sys.argv[1], float(sys.argv[2]), float(sys.argv[3]), sys.argv[4])
