#!/usr/bin/env python3
"""Strobe-training trace of brolane_logic in Icarus: the delay code and trim against time, and what both
samplers of lane 0 passed in the sweep and in the walk-out at the trained trim."""

import argparse
import json
import sys
from datetime import datetime, timezone
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))
import lane_model  # noqa: E402
import train  # noqa: E402


class TraceError(RuntimeError):
    pass


def sweeps(measures):
    """Measurements split where the trim changes, each a list of (code, even pass, odd pass) for lane 0."""
    groups, current, trim = [], [], None
    for _, code, dtrim, even, odd in measures:
        if dtrim != trim and current:
            groups.append((trim, current))
            current = []
        trim = dtrim
        current.append((code, even & 1, odd & 1))
    if current:
        groups.append((trim, current))
    return groups


def run(params_path, workdir):
    params = lane_model.load(params_path)
    _, pu_code, pd_code, error = lane_model.Comparator(params).search()
    if error:
        raise TraceError(f"{params_path}: the comparator model ends its search with error bits {error:03b}")
    trace_path = Path(workdir) / "trace.json"
    trace_path.unlink(missing_ok=True)
    result = train.train(params_path, pu_code, pd_code, workdir, trace=trace_path)
    if not trace_path.is_file():
        raise TraceError(f"{trace_path} was not written")
    trace = json.loads(trace_path.read_text())
    if not trace["steps"] or not trace["measures"]:
        raise TraceError(f"{trace_path}: the training took no step or no measurement")
    return result, trace, (pu_code, pd_code)


def plot(result, trace, codes, params_path, output):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.patches
    import matplotlib.pyplot as plt

    groups = sweeps(trace["measures"])
    if len(groups) < 2:
        raise TraceError("the trace holds no trim search, so the sweep and the walk-out cannot be told apart")
    # The first group is the sweep at the middle trim, the last the walk-out at the trained trim;
    # the trim search between them shows in the upper panel
    shown_groups = [("sweep", *groups[0]), ("walk-out", *groups[-1])]
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.5, 5.0), dpi=100, gridspec_kw={"height_ratios": [3, 2]})

    # code and trim against time
    end = max(trace["steps"][-1][0], trace["measures"][-1][0])
    times = [step[0] * 1e-3 for step in trace["steps"]] + [end * 1e-3]
    delay = [step[1] for step in trace["steps"]] + [trace["steps"][-1][1]]
    trim = [step[2] for step in trace["steps"]] + [trace["steps"][-1][2]]
    top.step(times, delay, where="post", color="tab:blue", linewidth=1.0, label="delay code")
    top.step(times, trim, where="post", color="tab:orange", linewidth=1.0, label="dtrim")
    moments = [m[0] * 1e-3 for m in trace["measures"]]
    for index, (name, colour) in enumerate((("even", "tab:green"), ("odd", "tab:purple"))):
        # Set off either side of the code line, so that both show where both pass
        passing = [(t, m[1] + (4 * index - 2)) for t, m in zip(moments, trace["measures"]) if m[3 + index] & 1]
        if passing:
            top.plot(*zip(*passing), ".", color=colour, markersize=2.5, label=f"{name} sampler passes (lane 0)")
    top.set_xlabel("time (ns)")
    top.set_ylabel("code")
    top.legend(fontsize=7, loc="upper left")
    top.grid(True, linewidth=0.3)

    # pass bars of the sweep and of the walk-out
    labels = []
    for row, (phase, dtrim, points) in enumerate(shown_groups):
        for index, (name, colour) in enumerate((("even", "tab:green"), ("odd", "tab:purple"))):
            y = 2 * row + index
            bottom.broken_barh([(code - 0.5, 1.0) for code, *bits in points if bits[index]], (y - 0.4, 0.8), color=colour)
            window = result["windows"][name][0]
            if row == len(shown_groups) - 1 and window:
                bottom.add_patch(matplotlib.patches.Rectangle((window[0] - 0.5, y - 0.45), window[1] - window[0] + 1, 0.9,
                                                              fill=False, edgecolor="black", linewidth=1.0))
            labels.append(f"{phase}, dtrim {dtrim}, {name}")
    bottom.axvline(result["delay_code"], color="tab:red", linewidth=1.0,
                   label=f"trained code {result['delay_code']}, dtrim {result['dtrim']}")
    bottom.set_yticks(range(len(labels)))
    bottom.set_yticklabels(labels, fontsize=7)
    bottom.set_xlim(-1, lane_model.CODES)
    bottom.set_xlabel("delay code (outlined: lane 0's windows at the trained code, read back from the registers)")
    bottom.legend(fontsize=7, loc="upper right")

    date = datetime.now(timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    name = Path(params_path).resolve()
    shown = "/".join(name.parts[-3:]) if "tests" in name.parts or "model" in name.parts else name.name
    source = lane_model.load(params_path).get("source", "")
    if "(signoff sim" in source:
        shown += " from " + source[source.index("(") + 1:source.index(")")]
    figure.suptitle(f"Strobe training of brolane_logic in Icarus (make training-trace), {date}\n"
                    f"{shown}\ndriver codes {codes[0]} and {codes[1]}, sequence status {result['status']}", fontsize=8)
    figure.tight_layout()
    figure.savefig(output)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("params", nargs="?", default=str(ROOT / "model" / "corners" / "ss.json"),
                        help="a corner parameter file, as the logic bench or the model bench writes it")
    parser.add_argument("output", nargs="?", default=str(ROOT / "doc" / "training_trace.png"))
    parser.add_argument("--workdir", default=str(ROOT / "build" / "training_trace"))
    args = parser.parse_args(argv)
    try:
        result, trace, codes = run(args.params, args.workdir)
        plot(result, trace, codes, args.params, args.output)
    except (TraceError, RuntimeError, lane_model.ParameterError, OSError, KeyError, ValueError) as error:
        print(f"training trace: {error}", file=sys.stderr)
        return 1
    print(f"training trace: wrote {args.output}, code {result['delay_code']}, dtrim {result['dtrim']}, "
          f"{len(trace['steps'])} steps, {len(trace['measures'])} measurements")
    return 0


if __name__ == "__main__":
    sys.exit(main())
