"""Plot the BUF_IN and BUF_OUT eyes of a lane run: plot_eye.py RUN_FOLDER OUT.png"""

import json
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import lane as lanebench  # noqa: E402
import simulate  # noqa: E402


class ReportError(RuntimeError):
    pass


def load(folder):
    """The lane summary and waveforms of a run folder. A run without them crashed before its figures."""
    folder = Path(folder)
    summary_path = folder / "lane.json"
    if not summary_path.is_file():
        raise ReportError(f"{folder} holds no lane.json, so the lane run failed before its figures; "
                          f"see command.log there")
    try:
        summary = json.loads(summary_path.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{summary_path} is not readable JSON: {error}") from None
    figures = summary.get("figures", {})
    wanted = lanebench.FIGURES + (() if summary.get("fixed_codes") else lanebench.MODEL_FIGURES)
    missing = [name for name in wanted if not isinstance(figures.get(name), (int, float)) or not math.isfinite(figures[name])]
    if missing:
        raise ReportError(f"the lane run printed no value for {', '.join(missing)}")
    for key in ("ui", "bit_start", "window", "bits", "trip"):
        if key not in summary:
            raise ReportError(f"{summary_path} has no {key}")
    return summary, simulate.read_raw(folder / "lane.raw")[-1]


def draw(summary, plot, output, label):
    ui, first = summary["ui"], summary["bit_start"]
    time = plot["time"]
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=80)
    for axis, node, title in ((axes[0], "v(xrxd.xfe.buf_in)", "BUF_IN"), (axes[1], "v(xrxd.buf_out)", "BUF_OUT")):
        if node not in plot:
            raise ReportError(f"the lane run saved no {node}")

        # Two UI a trace, centred on the BUF_IN sampling phase
        for index in range(len(summary["bits"]) - 1):
            left = first + index * ui + summary.get("phase", ui / 2) - ui
            keep = (time >= left) & (time <= left + 2 * ui)
            axis.plot((time[keep] - left) * 1e12, plot[node][keep], color="tab:blue", linewidth=0.5, alpha=0.4)
        axis.set_title(f"{title}, {label}")
        axis.set_xlabel("time (ps)")
        axis.set_xlim(0, 2 * ui * 1e12)
    axes[0].axhline(summary["trip"], color="tab:red", linewidth=0.8, label="trip point")
    axes[0].set_ylabel("V")
    axes[0].legend(loc="upper right", fontsize=7)
    figures = summary["figures"]
    figure.suptitle(f"lane bench at {label}: {figures['bits_checked']} bits, {figures['errors']} errors, "
                    f"BUF_IN +{figures['buf_in_high_margin_mv']:.0f}/-{figures['buf_in_low_margin_mv']:.0f} mV, "
                    f"BUF_OUT width {figures['eye_width_ui']:.2f} UI", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)
    start, stop = summary["window"]
    return int(np.count_nonzero((time > start) & (time < stop)))


def main(argv):
    if len(argv) != 2:
        print("usage: plot_eye.py RUN_FOLDER OUT.png", file=sys.stderr)
        return 2
    folder, output = Path(argv[0]), argv[1]
    try:
        summary, plot = load(folder)
        points = draw(summary, plot, output, summary.get("corner") or folder.name)
    except (ReportError, simulate.SimulationError) as error:
        print(f"plot_eye: {error}", file=sys.stderr)
        return 1
    print(f"wrote {output} from {folder} ({points} points in the window)")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
