"""The drawn comparator's delay ratio."""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import cmp_match  # noqa: E402
from measure import MeasureError  # noqa: E402


def test_ratio_known_answer():
    assert cmp_match.ratio(0.69, 0.6) == pytest.approx(1.15)


def test_ratio_keeps_its_order():
    assert cmp_match.ratio(0.6, 1.2) == pytest.approx(0.5)
    assert cmp_match.ratio(1.2, 0.6) == pytest.approx(2.0)


@pytest.mark.parametrize("extracted, schematic", [(0.6, 0.0), (0.0, 0.6), (-0.6, 0.5), (math.nan, 0.5)])
def test_ratio_refuses_bad_delays(extracted, schematic):
    with pytest.raises(MeasureError):
        cmp_match.ratio(extracted, schematic)
