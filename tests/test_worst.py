import math

import numpy as np
import pytest

from measure import worst


@pytest.mark.parametrize(
    "values, sense, expected",
    [
        ([40, 60], "min", (0, 40)),
        ([60, 40], "min", (1, 40)),
        ([40, 60], "max", (1, 60)),
        ([60, 40], "max", (0, 60)),
        ([55.0, 48.5, 61.2, 50.0, 49.9], "min", (1, 48.5)),
        ([0.4, 0.9, -0.1], "max", (1, 0.9)),
        (np.array([3.0, -2.0, 1.0]), "min", (1, -2.0)),
    ],
)
def test_worst_picks_the_right_end(values, sense, expected):
    assert worst(values, sense) == expected


def test_ties_give_the_first():
    assert worst([1.0, 1.0], "max") == (0, 1.0)


@pytest.mark.parametrize("values", [[40, math.nan], [math.nan], [40, None], [], ["fast"]])
@pytest.mark.parametrize("sense", ["min", "max"])
def test_bad_values_fail(values, sense):
    with pytest.raises(ValueError):
        worst(values, sense)


@pytest.mark.parametrize("sense", ["worst", "MIN", None, ""])
def test_unknown_sense_fails(sense):
    with pytest.raises(ValueError, match="sense"):
        worst([1, 2], sense)
