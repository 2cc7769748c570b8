"""Front-end driver bench: the run test from the calibrated TX predriver and driver, and from one and two codes weaker.

The logic's calibration runs on the transistor replica and comparator at the corner, then the
predriver and driver drive the front end through pad_esd, channel_single and pad_esd at those codes
and at one and two codes weaker on both sides, each at a 3-sigma trip offset of either sign. The
decks, the pattern and the measures are those of benches/frontend.py.
"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).parent))
import frontend  # noqa: E402
import measure  # noqa: E402
import simulate  # noqa: E402
import trip as tripmod  # noqa: E402
import zq  # noqa: E402


def body():
    corner = simulate.corner()
    _, _, shift, shifted, _, _, levels, delay = frontend.offsets_and_nominal(corner)
    codes = frontend.calibrated_codes()
    errors, checked, cases, margins = frontend.driver_run_test(
        corner, [("plus", shift, shifted[0]), ("minus", -shift, shifted[1])], delay - levels["pad_delay"], codes)
    print(f"driver run test at calibrated codes pu {codes[0]}, pd {codes[1]} and below, wrong bits and isolated "
          "bits' smallest margin past the shifted trip point: "
          + ", ".join(f"{name} {count} ({1e3 * margins[name]:.1f} mV)" for name, count in cases.items()))
    return {
        "run_errors": errors,
        "bits_checked": checked,
        "isolated_margin_mv": 1e3 * min(margins.values()),
        "pu_code": codes[0],
        "pd_code": codes[1],
    }


if __name__ == "__main__":
    simulate.bench_main("frontend_driver", body,
                        errors=(tripmod.TripError, measure.MeasureError, frontend.BenchError, zq.ZqError))
