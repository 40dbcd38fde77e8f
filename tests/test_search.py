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


# ==============================================================================
# Safeguards of regula falsi
# ==============================================================================
CLIFF = 2101.25e-12     # dfrtn_1 RESET_B pulse width at low_vdd, CLK_N=0, D=0


def cliff(boundary=CLIFF):
    """Pulse width with a cliff: 4.0 ns delays just below the boundary, 1.0 ns above.

    The shape of the dfrtn_1 RESET_B pulse width at low_vdd (constraint study
    20261221T094802Z-418efd), where the search stalled 0.6 ps wide.
    """
    def measure(width):
        if width < boundary - 300e-12:
            return Sample(reached=False)
        if width < boundary:
            return Sample(reached=True, delay=4000e-12 + 60e-12 * (boundary - width) / 300e-12)
        return Sample(reached=True, delay=1004e-12 + 5e-12 * math.exp(-(width - boundary) / 50e-12))
    return measure


def unguarded(measure, start, degrade):
    """Width of the bracket after MAX_STEPS steps of the search as it was before the
    safeguards: Illinois regula falsi on the push-out, and a bisection only where a
    failing run has no delay or a step took off less than a tenth of the bracket."""
    good, bad = start, 0.0
    reference = measure(good).delay

    def excess(found):
        return found.delay / reference - 1 - degrade if found.delay is not None else None

    f_good, f_bad, kept, stalled = excess(measure(good)), excess(measure(bad)), None, False
    for _ in range(search.MAX_STEPS):
        width = good - bad
        if f_bad is not None and not stalled:
            offset = good - f_good * (bad - good) / (f_bad - f_good)
            offset = min(max(offset, bad + 0.4 * search.RESOLUTION),
                         good - 0.4 * search.RESOLUTION)
        else:
            offset = 0.5 * (good + bad)
        found = measure(offset)
        if search.passes(found, reference, degrade):
            good, f_good = offset, excess(found)
            f_bad = f_bad * 0.5 if kept == "bad" and f_bad is not None else f_bad
            kept = "bad"
        else:
            bad, f_bad = offset, excess(found)
            f_good *= 0.5 if kept == "good" else 1.0
            kept = "good"
        stalled = good - bad > 0.9 * width
    return good - bad


def test_cliff_stalls_the_unguarded_search_and_not_the_search():
    # the low_vdd bracket of that point, [0, 4.02 ns]
    measure = cliff()
    assert unguarded(measure, 4020e-12, DEGRADE) > search.RESOLUTION

    found = search.find(measure, 4020e-12, DEGRADE, "stub", lower=0.0)
    assert CLIFF <= found.value < CLIFF + search.RESOLUTION
    assert found.steps < search.MAX_STEPS


@pytest.mark.parametrize("start, steps", [(205e-9, 19), (210e-9, 20)])
def test_cliff_found_within_the_step_limit(start, steps):
    # starts chosen so that the cliff takes 19 and 20 steps
    found = search.find(cliff(), start, DEGRADE, "stub", lower=0.0)
    assert found.steps == steps
    assert CLIFF <= found.value < CLIFF + search.RESOLUTION


def test_cliff_one_step_past_the_limit_fails():
    # this start needs 21 steps
    with pytest.raises(SearchError, match=r"stub: bracket \[.* ps, .* ps\] still .* wide "
                                          r"after 20 steps"):
        search.find(cliff(), 220e-9, DEGRADE, "stub", lower=0.0)


def test_two_steps_short_of_halving_are_followed_by_a_bisection():
    # a flat passing side and a failing side just over the limit put regula
    # falsi next to the failing end, where each step takes off a little
    boundary = 0.9e-9

    def shelf(offset):
        return Sample(reached=True, delay=DELAY * (1.0 if offset >= boundary else 1.105))
    measure, calls = counted(shelf)
    search.find(measure, START, DEGRADE, "stub")
    good, bad = START, -START
    brackets = []
    for offset in calls[2:]:
        brackets.append((good, bad))
        if offset >= boundary:
            good = offset
        else:
            bad = offset
    widths = [good - bad for good, bad in brackets]
    assert widths[1] > 0.5 * widths[0] and calls[2] != pytest.approx(sum(brackets[0]) / 2)
    assert widths[2] > 0.5 * widths[0]
    assert calls[4] == pytest.approx(sum(brackets[2]) / 2, rel=1e-12)


def test_step_limit_fails_naming_the_bracket():
    # a boundary the bracket cannot resolve in 20 halvings of a wide start
    with pytest.raises(SearchError, match=r"stub: bracket \[.* ps, .* ps\] still .* wide "
                                          r"after 20 steps"):
        search.find(step_at(math.pi * 1e-9), 2e-4, DEGRADE, "stub")


# ==============================================================================
# Warm start from a neighbouring entry
# ==============================================================================
# dfxtp_1 setup fall at nominal (ps), rows the related slew and columns the
# constrained slew 0.01, 0.5 and 1.5 ns, from the full search of sweep
# 20261221T012138Z-452c5d; the rows and columns bend, as the kit's do
SETUP_FALL = [[113.9, 335.6, 666.6], [8.4, 225.6, 552.4], [-61.9, 153.8, 476.3]]
SLEWS = [0.01, 0.5, 1.5]


def warm_table(boundaries, measure_of=push_out, index_2=SLEWS):
    """Search every entry in row order, each from the entries before it."""
    found, results = {}, {}
    for i, row in enumerate(boundaries):
        for j, boundary in enumerate(row):
            near = search.neighbour(found, i, j, SLEWS, index_2)
            measure, calls = counted(measure_of(boundary * 1e-12))
            result = search.find(measure, search.half_width([1.5e-9], 0.3e-9), DEGRADE,
                                 "stub", near=near)
            assert result.runs == len(calls) == len(set(calls))
            found[i, j] = result.value
            results[i, j] = result
    return results


@pytest.mark.parametrize("measure_of", [push_out, step_at])
def test_warm_table_finds_every_entry(measure_of):
    results = warm_table(SETUP_FALL, measure_of)
    for (i, j), result in results.items():
        boundary = SETUP_FALL[i][j] * 1e-12
        assert boundary <= result.value < boundary + search.RESOLUTION
        assert result.value - result.failing < search.RESOLUTION
    assert not results[0, 0].warm
    assert all(result.warm for key, result in results.items() if key != (0, 0))


def test_warm_table_runs_fewer_than_the_full_search():
    warm = warm_table(SETUP_FALL)
    full = [search.find(push_out(b * 1e-12), search.half_width([1.5e-9], 0.3e-9), DEGRADE,
                        "stub") for row in SETUP_FALL for b in row]
    inner = [warm[i, j].runs for i in (1, 2) for j in (1, 2)]
    assert max(inner) < min(result.runs for result in full)


def test_warm_one_index_table():
    # a pulse width table: one index, entries (i, 0)
    widths = [[161.7], [314.4], [451.6]]
    found, values = {}, []
    for i, (width,) in enumerate(widths):
        near = search.neighbour(found, i, 0, SLEWS)
        result = search.find(step_at(width * 1e-12), START, DEGRADE, "stub", lower=0.0,
                             near=near)
        found[i, 0] = result.value
        values.append(result.value)
    assert values == pytest.approx([w * 1e-12 for (w,) in widths], abs=search.RESOLUTION)


def test_far_neighbour_falls_back_to_the_full_bracket():
    measure, calls = counted(push_out(0.6666e-9))
    found = search.find(measure, 5.6e-9, DEGRADE, "stub", near=(-2e-9, 5e-12))
    assert not found.warm
    assert found.value == pytest.approx(0.6666e-9, abs=search.RESOLUTION)
    # the narrow ends and their widenings were run, and count
    assert found.runs == len(calls) > 2 + search.WIDENINGS


def test_bracket_without_a_fail_is_widened_never_accepted():
    # the guess and its first step down both pass, so the step grows
    measure, calls = counted(step_at(100e-12))
    found = search.find(measure, START, DEGRADE, "stub", near=(130e-12, 5e-12))
    assert found.warm and found.widenings > 0
    assert found.value == pytest.approx(100e-12, abs=search.RESOLUTION)
    assert min(calls) < 100e-12


def reach(steps):
    """Offset from the guess, in first steps, after that many widened steps."""
    return sum(search.WIDENING ** k for k in range(steps + 1))


@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("past, warm", [(-1, True), (1, False)])
def test_widenings_just_inside_and_past_their_limit(sign, past, warm):
    # steps up from a failing guess, or down from a passing one
    step = 5e-12
    boundary = sign * (reach(search.WIDENINGS) + past) * step
    if sign < 0:
        boundary += step * 1e-3
    found = search.find(step_at(boundary), START, DEGRADE, "stub", near=(0.0, step))
    assert found.warm is warm
    assert found.widenings == (search.WIDENINGS if warm else 0)
    assert found.value == pytest.approx(boundary, abs=search.RESOLUTION)


def test_narrow_end_pushed_out_is_judged_against_the_full_reference():
    # dfxtp_1 setup fall: 476.3 ps at slews 1.5, 1.5 ns beside 666.6 ps at 0.01,
    # 1.5 ns. With a push-out that reaches far, the narrow bracket's upper end is
    # already slower than the relaxed delay, so judged against itself it would pass
    boundary = 666.6e-12
    measure = push_out(boundary, tau=20e-12, reach=2e-9)
    start = search.half_width([1.5e-9], 0.3e-9)
    near = (476.3e-12, 20e-12)
    relaxed = measure(start).delay
    upper = measure(near[0] + near[1]).delay
    assert upper > relaxed * 1.001
    assert not search.passes(measure(near[0] + near[1]), relaxed, DEGRADE)
    warm = search.find(measure, start, DEGRADE, "stub", near=near)
    full = search.find(measure, start, DEGRADE, "stub")
    assert warm.reference == full.reference == relaxed
    assert abs(warm.value - full.value) < search.RESOLUTION
    assert warm.value == pytest.approx(boundary, abs=search.RESOLUTION)


def test_warm_step_stops_at_the_full_bracket_ends():
    # a guess above the relaxed end, and a pulse width guessed below zero
    found = search.find(step_at(0.2e-9), START, DEGRADE, "stub", near=(2 * START, 5e-12))
    assert found.value == pytest.approx(0.2e-9, abs=search.RESOLUTION)
    measure, calls = counted(step_at(0.3e-9))
    found = search.find(measure, START, DEGRADE, "stub", lower=0.0, near=(-0.1e-9, 5e-12))
    assert min(calls) == 0.0
    assert found.value == pytest.approx(0.3e-9, abs=search.RESOLUTION)


def test_relaxed_end_failing_takes_the_full_bracket():
    measure, calls = counted(step_at(1.5 * START))
    found = search.find(measure, START, DEGRADE, "stub", near=(0.9 * START, 5e-12))
    assert not found.warm and found.doublings == 1
    assert found.value == pytest.approx(1.5 * START, abs=search.RESOLUTION)


# ==============================================================================
# The neighbour's guess
# ==============================================================================
FOUND = {(0, 0): 100e-12, (0, 1): 300e-12, (0, 2): 400e-12,
         (1, 0): 20e-12, (1, 1): 230e-12}


def test_first_entry_has_no_neighbour():
    assert search.neighbour({}, 0, 0, SLEWS, SLEWS) is None


def test_inside_the_table_the_step_of_the_row_above():
    guess, half = search.neighbour(FOUND, 1, 2, SLEWS, SLEWS)
    assert guess == pytest.approx(230e-12 + 100e-12)
    assert half == pytest.approx(search.PARALLEL_SHARE * 100e-12)
    guess, half = search.neighbour(FOUND, 1, 1, SLEWS, SLEWS)
    assert guess == pytest.approx(20e-12 + 200e-12)


def test_along_the_first_row_and_column():
    guess, half = search.neighbour(FOUND, 0, 2, SLEWS, SLEWS)
    assert guess == pytest.approx(300e-12 + search.LINE_RATIO * 200e-12)
    assert half == pytest.approx(search.LINE_SHARE * 200e-12)
    guess, half = search.neighbour(FOUND, 2, 0, SLEWS, SLEWS)
    assert guess == pytest.approx(20e-12 - search.LINE_RATIO * 80e-12)
    assert half == pytest.approx(search.LINE_SHARE * 80e-12)


def test_next_to_the_first_entry_the_slew_change():
    # unequal slew steps in the two indexes, in both orders
    guess, half = search.neighbour(FOUND, 0, 1, [0.01, 1.0], [0.01, 0.5])
    assert (guess, half) == (100e-12, pytest.approx(search.SLEW_SHARE * 0.49e-9))
    guess, half = search.neighbour(FOUND, 1, 0, [0.01, 1.0], [0.01, 0.5])
    assert (guess, half) == (100e-12, pytest.approx(search.SLEW_SHARE * 0.99e-9))


def test_half_width_never_below_the_floor():
    flat = {(0, 0): 1e-12, (0, 1): 1e-12, (1, 0): 1e-12}
    assert search.neighbour(flat, 1, 1, SLEWS, SLEWS)[1] == search.WARM_FLOOR
    assert search.neighbour(flat, 0, 2, SLEWS, SLEWS)[1] == search.WARM_FLOOR


def test_missing_entry_before_fails():
    with pytest.raises(KeyError):
        search.neighbour({(0, 0): 1e-12}, 1, 1, SLEWS, SLEWS)


def test_outcome_without_delay_runs_no_reference():
    for timed, runs_start in ((True, True), (False, False)):
        measure, calls = counted(step_at(100e-12))
        found = search.find(measure, START, DEGRADE, "stub", near=(98e-12, 5e-12),
                            timed=timed)
        assert (START in calls) is runs_start
        assert found.warm
        assert found.value == pytest.approx(100e-12, abs=search.RESOLUTION)


# ==============================================================================
# The guess from another side state
# ==============================================================================
def test_beside_moves_the_other_state_by_the_last_shared_difference():
    mine = {(0, 0): 104e-12, (0, 1): 306e-12}
    other = {(0, 0): 100e-12, (0, 1): 300e-12, (0, 2): 500e-12}
    guess, step = search.beside(mine, other, (0, 2))
    assert guess == pytest.approx(506e-12)
    assert step == pytest.approx(max(search.WARM_FLOOR, search.PARALLEL_SHARE * 200e-12))


def test_beside_takes_the_last_shared_entry_in_both_orders():
    other = {(0, 0): 100e-12, (1, 0): 50e-12, (1, 1): 80e-12}
    for mine in ({(0, 0): 90e-12, (1, 0): 45e-12}, {(1, 0): 45e-12, (0, 0): 90e-12}):
        guess, _ = search.beside(mine, other, (1, 1))
        assert guess == pytest.approx(45e-12 + 30e-12)


def test_beside_at_a_first_entry_takes_the_other_value():
    assert search.beside({}, {(0, 0): 1e-10}, (0, 0)) == (1e-10, search.STATE_STEP)


def test_beside_without_the_entry_fails():
    with pytest.raises(KeyError):
        search.beside({}, {(0, 0): 1e-10}, (0, 1))


# ==============================================================================
# Another history at the ends of a search
# ==============================================================================
def ended(value, failing, reference=DELAY):
    return search.Found(value=value, failing=failing, reference=reference, doublings=0,
                        steps=0, runs=0)


@pytest.mark.parametrize("boundary, outcomes", [
    (100e-12, (True, False)),       # inside the bracket: the same outcomes
    (100.6e-12, (False, False)),    # just above the passing end
    (99.4e-12, (True, True)),       # just below the failing end
])
def test_confirm_outcomes_at_the_two_ends(boundary, outcomes):
    measure, calls = counted(step_at(boundary))
    passing, failing, known = search.confirm(measure, ended(100.3e-12, 99.8e-12, None), START,
                                             DEGRADE)
    assert (passing, failing) == outcomes
    # no delay, so no relaxed end is run
    assert calls == [100.3e-12, 99.8e-12] and set(known) == set(calls)


def test_confirm_judges_against_its_own_relaxed_delay():
    # the other history is twice as slow everywhere: against the first one's
    # reference it would fail at both ends
    def measure(offset):
        first = push_out(100e-12)(offset)
        return Sample(first.reached, first.delay * 2 if first.reached else None)
    found = search.find(push_out(100e-12), START, DEGRADE, "stub")
    measured, calls = counted(measure)
    passing, failing, known = search.confirm(measured, found, START, DEGRADE)
    assert (passing, failing) == (True, False)
    assert calls == [START, found.value, found.failing]


def test_confirm_with_a_failing_relaxed_end_passes_nowhere():
    measure, calls = counted(lambda offset: Sample(reached=False))
    assert search.confirm(measure, ended(100.3e-12, 99.8e-12), START, DEGRADE)[:2] == \
        (False, False)
    assert calls == [START]


def test_known_samples_are_not_run_again():
    measure, calls = counted(push_out(120e-12))
    known = {START: measure(START), -START: measure(-START)}
    found = search.find(measure, START, DEGRADE, "stub", known=known)
    assert calls.count(START) == calls.count(-START) == 1
    assert found.runs == len(set(calls)) - 2
    assert abs(found.value - search.find(push_out(120e-12), START, DEGRADE, "stub").value) < 1e-18
