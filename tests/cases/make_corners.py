#!/usr/bin/env python3
"""Write the hand-written parameter file of the logic bench's line-end retrain case, which needs a
window close to code 0 that no corner's model gives."""

import json
from pathlib import Path

UI_PS = 62.5
CODES = 64
OS_CODES = 256
TRIM_CODES = 64

# name: vddq, rzq, code where the pull-up replica crosses 240 ohm, pull-down offset in codes,
# delay step, duty error of the odd sampler, eye width, dtrim step
CORNERS = {
    "ss": (0.285, 242.4, 57, 2, 3.4, 18.0, 27.0, 0.90),
}

LANE_SKEW_PS = [0.0, 1.5, -2.0, 3.0, -1.0, 2.5, -3.0, 0.5, 1.0]


def replica(crossing, offset=0):
    """Replica resistance by code: conductance rising linearly, 480 ohm at code 0 at tt,
    scaled so that the code CROSSING gives 240 ohm."""
    base, step = 1 / 480, (1 / 240 - 1 / 480) / 32
    scale = (base + (crossing + offset) * step) * 240
    return [round(scale / (base + code * step), 3) for code in range(CODES)]


def corner(name):
    vddq, rzq, crossing, pd_offset, step_ps, duty_ps, width_ps, trim_ps = CORNERS[name]

    # The delay step falls slightly along the line, as the loaded chain speeds up
    delay = [round(sum(step_ps * (1.04 - 0.08 * k / 79) for k in range(code)), 3) for code in range(80)]
    return {
        "corner": name,
        "source": "hand-written test input (tests/cases/make_corners.py), plausible figures, not from a simulation",
        "ui_ps": UI_PS,
        "zq": {
            "vddq": vddq,
            "rzq_ohm": rzq,
            "pullup_ohm": replica(crossing),
            "pulldown_ohm": replica(crossing, pd_offset),
            "comparator_offset_mv": 0.0,
            "trim_mv": [round((code - 128) * 0.55, 3) for code in range(OS_CODES)],
        },
        "timing": {
            "delay_ps": delay,
            "dtrim_ps": [round((code - TRIM_CODES // 2) * trim_ps, 3) for code in range(TRIM_CODES)],
            "trimmed": "odd",
            "sample_ps": {"even": 12.0, "odd": 12.0 + UI_PS + duty_ps},
            "eye_centre_ps": 31.0,
            "eye_width_ps": width_ps,
            "lane_skew_ps": LANE_SKEW_PS,
        },
    }


def main():
    here = Path(__file__).resolve().parent
    for name in CORNERS:
        (here / f"corner_{name}.json").write_text(json.dumps(corner(name), indent=1) + "\n")


if __name__ == "__main__":
    main()
