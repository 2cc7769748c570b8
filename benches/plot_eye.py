"""Plot the BUF_IN and BUF_OUT eyes of a lane run: plot_eye.py RUN_FOLDER OUT.png"""

import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).parent))
import simulate  # noqa: E402


def main(folder, output):
    folder = Path(folder)
    summary = json.loads((folder / "lane.json").read_text())
    plot = simulate.read_raw(folder / "lane.raw")[-1]
    ui, first = summary["ui"], summary["bit_start"]
    start, stop = summary["window"]
    time = plot["time"]
    corner = folder.name

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    for axis, node, title in ((axes[0], "v(xrxd.xfe.buf_in)", "BUF_IN"), (axes[1], "v(xrxd.buf_out)", "BUF_OUT")):
        # Two UI a trace, centred on the bit
        for index in range(len(summary["bits"]) - 1):
            left = first + index * ui - ui / 2
            keep = (time >= left) & (time <= left + 2 * ui)
            axis.plot((time[keep] - left) * 1e12, plot[node][keep], color="tab:blue", linewidth=0.5, alpha=0.4)
        axis.set_title(f"{title}, {corner}")
        axis.set_xlabel("time (ps)")
        axis.set_xlim(0, 2 * ui * 1e12)
    axes[0].axhline(summary["trip"], color="tab:red", linewidth=0.8, label="trip point")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=7)
    figures = summary["figures"]
    figure.suptitle(f"lane bench at {corner}: {figures['bits_checked']} bits, {figures['errors']} errors, "
                    f"BUF_IN +{figures['buf_in_high_margin_mv']:.0f}/-{figures['buf_in_low_margin_mv']:.0f} mV, "
                    f"BUF_OUT width {figures['eye_width_ui']:.2f} UI", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output} from {folder} ({np.count_nonzero((time > start) & (time < stop))} points in the window)")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plot_eye.py RUN_FOLDER OUT.png")
    main(*sys.argv[1:])
