#!/usr/bin/env python3
"""Write the link parameters of the synthetic signoff build that tests/test_margins.py reads."""

import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parents[1]))
from model import link, pulse, strobe  # noqa: E402

UI = 62.5e-12
DT = 1e-12


def parameters():
    # The same single-pole line as the model tests, on a coarser grid to keep the file small
    time = np.arange(int(5 * UI / DT)) * DT
    rise = 0.3 * (1 - np.exp(-np.maximum(time - 15e-12, 0) / 15e-12))
    bump = np.where(time < UI, 0.005, 0.0)
    frontend = link.FrontEnd(0.95, 2e-9, 0.30, 0.57, 0.435, 0.005, 20e-12, 22e-12)
    # 2 ps a delay code and 1 ps a trim code, so a drift of n codes stands for 2n ps
    trim = (np.arange(strobe.TRIMS) - strobe.MIDDLE_TRIM) * 1e-12
    path = strobe.StrobePath({"even": 0.0, "odd": 0.0}, np.arange(strobe.CODES) * 2e-12, trim)
    return link.LinkParameters(UI, pulse.EdgePair(rise, -rise, DT), [pulse.EdgePair(bump, -bump, DT)] * 2,
                               frontend, 3e-12, 4e-12, path)


if __name__ == "__main__":
    target = HERE / "margins_build" / "spec" / "model" / "ss_wire_scale_2.0" / "link_parameters.json"
    target.parent.mkdir(parents=True, exist_ok=True)
    link.save(parameters(), target)
    print(f"wrote {target}")
