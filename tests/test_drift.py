import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
SPEC = importlib.util.spec_from_file_location("drift_bench", ROOT / "benches" / "drift.py")
drift = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(drift)
MeasureError = drift.MeasureError


# drift search

def drift_case(cold_scale, hot_scale):
    middles = [1.6e9 / 1.15 ** band for band in range(8)]
    vctrl = np.array([0.35, 0.6, 0.85, 1.1, 1.45])

    def curves(scale):
        return {band: (vctrl, scale * middle * (1 + 0.4 * (vctrl - 0.85))) for band, middle in enumerate(middles)}

    return [cold_scale * m for m in middles], [hot_scale * m for m in middles], curves(cold_scale), curves(hot_scale)


def test_drift_known():
    middle_cold, middle_hot, curves_cold, curves_hot = drift_case(1.05, 0.95)
    targets = [1.0e9]
    chosen = drift.drift_choices(middle_cold, middle_hot, targets)
    # cold middles 1.68, 1.461, 1.270, 1.104, 0.960; hot 1.52, 1.322, 1.149, 0.999
    assert chosen == ([4], [3])
    low, high = drift.drift_extremes(*chosen, curves_cold, curves_hot, targets)
    band4 = 1.6e9 / 1.15 ** 4
    band3 = 1.6e9 / 1.15 ** 3
    # band 4 chosen cold must reach 1 GHz hot, band 3 chosen hot must come down to it cold
    assert high == pytest.approx(0.85 + (1e9 / (0.95 * band4) - 1) / 0.4)
    assert low == pytest.approx(0.85 + (1e9 / (1.05 * band3) - 1) / 0.4)
    assert low == pytest.approx(0.6133, abs=1e-3)
    assert high == pytest.approx(1.2267, abs=1e-3)


def test_drift_both_directions():
    middle_cold, middle_hot, curves_cold, curves_hot = drift_case(0.95, 1.05)
    targets = [1.0e9]
    chosen = drift.drift_choices(middle_cold, middle_hot, targets)
    swapped = drift.drift_choices(middle_hot, middle_cold, targets)
    assert chosen == swapped[::-1]
    assert drift.drift_extremes(*chosen, curves_cold, curves_hot, targets) == pytest.approx(
        drift.drift_extremes(*swapped, curves_hot, curves_cold, targets))


def test_drift_missing_curve():
    middle_cold, middle_hot, curves_cold, curves_hot = drift_case(1.05, 0.95)
    del curves_hot[4]
    chosen = drift.drift_choices(middle_cold, middle_hot, [1.0e9])
    with pytest.raises(MeasureError, match="band 4"):
        drift.drift_extremes(*chosen, curves_cold, curves_hot, [1.0e9])
