# ------------------------------------------------------------------------------
# test_timestep.py    step choice of the convergence study
# ------------------------------------------------------------------------------
import pytest

from cornereffort import timestep
from cornereffort.bench import Point

PS = 1e-12


# ==============================================================================
# Figures
# ==============================================================================
def test_figures_order():
    result = {"fall": (0.031, 0.022), "rise": (0.041, 0.027)}
    assert timestep.figures(result) == pytest.approx([41.0, 27.0, 31.0, 22.0], rel=1e-12)


def test_study_points():
    slews = [0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5]
    loads = [0.0005, 0.001, 0.003, 0.008, 0.02, 0.06, 0.15]
    assert timestep.study_points(slews, loads) == [
        Point(0.01, 0.0005), Point(0.01, 0.001), Point(0.01, 0.15),
        Point(1.5, 0.0005), Point(1.5, 0.15), Point(0.1, 0.008)]


# ==============================================================================
# Worst change
# ==============================================================================
def test_worst_change_both_orders():
    before = [20.0, 30.0, 40.0]
    assert timestep.worst_change(before, [20.05, 30.3, 40.1]) == (pytest.approx(0.3), 1)
    assert timestep.worst_change(before, [20.3, 30.05, 40.1]) == (pytest.approx(0.3), 0)
    assert timestep.worst_change(before, [20.05, 30.1, 40.3]) == (pytest.approx(0.3), 2)


def test_worst_change_sign():
    # a fall in a figure counts as much as a rise
    assert timestep.worst_change([10.0, 10.0], [10.2, 9.7]) == (pytest.approx(0.3), 1)
    assert timestep.worst_change([10.0, 10.0], [9.7, 10.2]) == (pytest.approx(0.3), 0)


@pytest.mark.parametrize("before, after", [
    ([], []),
    ([1.0, 2.0], [1.0]),
    ([1.0], [1.0, 2.0]),
])
def test_worst_change_garbled(before, after):
    with pytest.raises(ValueError):
        timestep.worst_change(before, after)


# ==============================================================================
# Chosen step
# ==============================================================================
def test_largest_passing_step():
    rows = [{"step": 40 * PS, "change_ps": 0.35},
            {"step": 20 * PS, "change_ps": 0.08},
            {"step": 10 * PS, "change_ps": 0.02}]
    assert timestep.chosen_step(rows) == 20 * PS
    assert timestep.chosen_step(list(reversed(rows))) == 20 * PS


@pytest.mark.parametrize("change, chosen", [
    (0.1,    40 * PS),
    (0.0999, 40 * PS),
    (0.1001, 20 * PS),
])
def test_limit(change, chosen):
    rows = [{"step": 40 * PS, "change_ps": change}, {"step": 20 * PS, "change_ps": 0.01}]
    assert timestep.chosen_step(rows) == chosen


def test_none_passing():
    rows = [{"step": 40 * PS, "change_ps": 0.5}, {"step": 20 * PS, "change_ps": 0.1001}]
    with pytest.raises(ValueError, match="0.1 ps"):
        timestep.chosen_step(rows)


def test_no_rows():
    with pytest.raises(ValueError):
        timestep.chosen_step([])


def test_chosen_step_needs_every_smaller_step():
    rows = [{"step": 40 * PS, "change_ps": 0.05}, {"step": 20 * PS, "change_ps": 0.15},
            {"step": 10 * PS, "change_ps": 0.05}]
    assert timestep.chosen_step(rows) == 10 * PS
    assert timestep.chosen_step(list(reversed(rows))) == 10 * PS
