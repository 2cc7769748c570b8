"""The plot scripts' own reading of their inputs."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "docgen"))
import plot_bathtub  # noqa: E402
import plot_training  # noqa: E402


def test_training_sweeps_split_where_the_trim_changes():
    # time, code, dtrim, even pass bits, odd pass bits; only lane 0 (bit 0) is kept
    measures = [[1, 0, 32, 0b11, 0b10], [2, 1, 32, 0b10, 0b01], [3, 1, 16, 0b01, 0b00], [4, 0, 16, 0b00, 0b11]]
    assert plot_training.sweeps(measures) == [(32, [(0, 1, 0), (1, 0, 1)]), (16, [(1, 1, 0), (0, 0, 1)])]


def test_bathtub_fails_when_a_corner_has_no_model_run(tmp_path):
    # The synthetic build holds the model at ss only
    assert plot_bathtub.main([str(ROOT / "tests" / "cases" / "margins_build"), str(tmp_path / "bathtub.png")]) == 1
    assert not (tmp_path / "bathtub.png").exists()
