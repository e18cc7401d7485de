import re
from pathlib import Path

import numpy as np
import pytest

from panflf.prototype import cutoff_ratio, gain_db, specified_prototype

BESTCODE = Path(__file__).resolve().parent.parent / "benches" / "bestcode.inc"


def fine_grid():
    """Start, stop (as fractions of the target) and point count of the bench's fine sweep."""
    text = BESTCODE.read_text()
    low = float(re.search(r"let fine_low = ([0-9.]+)\*\$target", text).group(1))
    high = float(re.search(r"let fine_high = ([0-9.]+)\*\$target", text).group(1))
    points = int(re.search(r"ac lin (\d+) \$fine_low \$fine_high", text).group(1))
    return low, high, points


def first_fall(frequency, gain, level):
    """Linear interpolation of the first downward crossing of level, as ngspice's meas when does."""
    above = gain - level
    index = np.nonzero((above[:-1] > 0) & (above[1:] <= 0))[0]
    if index.size == 0:
        raise ValueError("no crossing in the sweep")
    i = index[0]
    return frequency[i] + (frequency[i + 1] - frequency[i]) * above[i] / (above[i] - above[i + 1])


def measured_f3(grid, scale):
    """f3 read on the grid (in units of the target) from the prototype whose f3 sits at scale."""
    prototype = specified_prototype()
    ratio = cutoff_ratio(prototype)
    reference = gain_db(prototype, np.array([1e-2 / scale * ratio]))[0]
    return first_fall(grid, gain_db(prototype, grid / scale * ratio), reference - 3.0103)


def test_fine_grid_reads_f3_within_half_a_thousandth():
    low, high, points = fine_grid()
    grid = np.linspace(low, high, points)
    for scale in np.linspace(low + 0.01, high - 0.01, 57):
        assert measured_f3(grid, scale) / scale == pytest.approx(1.0, abs=5e-4)


def test_coarse_grid_misses_what_the_fine_grid_catches():
    low, high, points = fine_grid()
    coarse = np.logspace(np.log10(low), np.log10(high), 4)
    fine = np.linspace(low, high, points)
    scale = 1.013
    assert abs(measured_f3(coarse, scale) / scale - 1) > 1e-3
    assert abs(measured_f3(fine, scale) / scale - 1) < 5e-4


def test_known_crossing_and_no_crossing():
    frequency = np.array([1.0, 2.0, 3.0])
    assert first_fall(frequency, np.array([0.0, -2.0, -4.0]), -3.0) == pytest.approx(2.5)
    assert first_fall(frequency, np.array([0.0, -4.0, -2.0]), -3.0) == pytest.approx(1.75)
    with pytest.raises(ValueError):
        first_fall(frequency, np.array([-4.0, -2.0, 0.0]), -3.0)
