# ------------------------------------------------------------------------------
# test_search.py    constraint bracket and regula falsi on stub cells
# ------------------------------------------------------------------------------
import math

import pytest

from cornereffort import search
from cornereffort.search import Sample, SearchError

DEGRADE = 0.10
START = 1e-9
DELAY = 300e-12


def step_at(boundary):
    """Output ends right at and above the boundary, no delay (a must-not-move check)."""
    def measure(offset):
        return Sample(reached=offset >= boundary)
    return measure


def push_out(boundary, tau=20e-12, reach=100e-12):
    """Clock-to-output delay that grows as the offset nears a capture limit.

    Within reach of the limit the delay is DELAY + tau * ln(reach / (offset -
    limit)), as a latch resolving from near its balance point, and DELAY
    beyond it. The limit is placed so that the 10% push-out falls exactly at
    the boundary.
    """
    limit = boundary - reach * math.exp(-DEGRADE * DELAY / tau)

    def measure(offset):
        if offset <= limit:
            return Sample(reached=False)
        extra = tau * math.log(reach / (offset - limit)) if offset - limit < reach else 0.0
        return Sample(reached=True, delay=DELAY + extra)
    return measure


def counted(measure):
    calls = []

    def wrapped(offset):
        calls.append(offset)
        return measure(offset)
    return wrapped, calls


# ==============================================================================
# Bracket
# ==============================================================================
def test_half_width_from_slews_and_delay():
    assert search.half_width([0.01e-9, 1.5e-9], 0.3e-9) == pytest.approx(5.6e-9)
    assert search.half_width([1.5e-9, 0.01e-9], 0.3e-9) == pytest.approx(5.6e-9)


def test_boundary_at_3_2_ns_found_to_half_a_picosecond():
    found = search.find(step_at(3.2e-9), 4e-9, DEGRADE, "stub")
    assert 3.2e-9 <= found.value < 3.2e-9 + search.RESOLUTION
    assert found.value - found.failing < search.RESOLUTION
    assert found.doublings == 0
    assert found.steps <= search.MAX_STEPS


def test_boundary_found_after_doublings():
    found = search.find(step_at(3.2e-9), START, DEGRADE, "stub")
    assert found.doublings == 2
    assert found.value == pytest.approx(3.2e-9, abs=search.RESOLUTION)


def test_boundary_just_inside_the_doubling_limit():
    last = START * 2 ** search.MAX_DOUBLINGS
    boundary = last * (1 - 1e-3)
    found = search.find(step_at(boundary), START, DEGRADE, "stub")
    assert found.doublings == search.MAX_DOUBLINGS
    assert found.value == pytest.approx(boundary, abs=search.RESOLUTION)


def test_boundary_just_past_the_doubling_limit_fails():
    last = START * 2 ** search.MAX_DOUBLINGS
    with pytest.raises(SearchError, match=r"stub point: no bracket after 3 doublings, "
                                          r"last bracket \[-8000.0 ps, 8000.0 ps\]"):
        search.find(step_at(last * (1 + 1e-3)), START, DEGRADE, "stub point")


def test_never_passing_names_the_point_and_the_last_bracket():
    def never(offset):
        return Sample(reached=False)
    with pytest.raises(SearchError, match=r"dfxtp_1 D setup rise at slews \(0.01, 0.5\) ns: "
                                          r"no bracket .* \[-8000.0 ps, 8000.0 ps\] .*"
                                          r"upper end failing"):
        search.find(never, START, DEGRADE, "dfxtp_1 D setup rise at slews (0.01, 0.5) ns")


def test_always_passing_fails():
    with pytest.raises(SearchError, match="lower end passing"):
        search.find(step_at(-1.0), START, DEGRADE, "stub")


def test_negative_constraint():
    found = search.find(step_at(-137e-12), START, DEGRADE, "stub")
    assert found.value == pytest.approx(-137e-12, abs=search.RESOLUTION)
    assert found.value < 0


def test_pulse_width_bracket_starts_at_zero():
    measure, calls = counted(step_at(0.42e-9))
    found = search.find(measure, START, DEGRADE, "stub", lower=0.0)
    assert min(calls) == 0.0
    assert found.value == pytest.approx(0.42e-9, abs=search.RESOLUTION)


def test_pulse_width_passing_at_zero_fails():
    with pytest.raises(SearchError, match=r"\[0.0 ps, 1000.0 ps\] with the lower end passing"):
        search.find(step_at(-1e-12), START, DEGRADE, "stub", lower=0.0)


# ==============================================================================
# Push-out
# ==============================================================================
@pytest.mark.parametrize("boundary", [-0.215e-9, 0.0834e-9, 1.7e-9])
def test_push_out_boundary_by_regula_falsi(boundary):
    measure, calls = counted(push_out(boundary))
    found = search.find(measure, START, DEGRADE, "stub")
    assert found.value == pytest.approx(boundary, abs=search.RESOLUTION)
    assert found.value >= boundary
    assert found.failing < boundary
    assert found.steps <= search.MAX_STEPS
    assert found.runs == len(calls) == len(set(calls))


def test_reference_is_the_relaxed_delay():
    found = search.find(push_out(0.1e-9), START, DEGRADE, "stub")
    relaxed = push_out(0.1e-9)(START).delay
    assert found.reference == relaxed


def test_regula_falsi_beats_bisection_on_a_smooth_push_out():
    # bisection alone needs log2(2 ns / 0.5 ps) = 12 steps
    found = search.find(push_out(0.3e-9, tau=60e-12, reach=400e-12), START, DEGRADE, "stub")
    assert found.steps < 12


def test_pushed_out_past_the_limit_fails_even_when_reached():
    def measure(offset):
        return Sample(reached=True, delay=DELAY * (1.5 if offset < 0.2e-9 else 1.0))
    found = search.find(measure, START, DEGRADE, "stub")
    assert found.value == pytest.approx(0.2e-9, abs=search.RESOLUTION)


def test_limit_is_inclusive_and_just_past_it_fails():
    reference = DELAY
    at_limit = Sample(reached=True, delay=reference * (1 + DEGRADE))
    past_limit = Sample(reached=True, delay=reference * (1 + DEGRADE) * (1 + 1e-9))
    assert search.passes(at_limit, reference, DEGRADE)
    assert not search.passes(past_limit, reference, DEGRADE)
    assert not search.passes(Sample(reached=False, delay=reference), reference, DEGRADE)
    assert search.passes(Sample(reached=True), None, DEGRADE)


def test_step_limit_fails_naming_the_bracket():
    # a boundary the bracket cannot resolve in 20 halvings of a wide start
    with pytest.raises(SearchError, match=r"stub: bracket \[.* ps, .* ps\] still .* wide "
                                          r"after 20 steps"):
        search.find(step_at(math.pi * 1e-9), 2e-4, DEGRADE, "stub")
