# ------------------------------------------------------------------------------
# search.py    bracket and regula falsi of the constraint search, warm-started
# ------------------------------------------------------------------------------
from dataclasses import dataclass

MAX_DOUBLINGS = 3
MAX_STEPS = 20
RESOLUTION = 0.5e-12
EXTRA_HALF_WIDTH = 2e-9

# Warm start from the entries found before (architecture, section 3.4). The
# shares were chosen by replaying the full-search tables of the six cells at
# nominal (sweep 20261221T012138Z-452c5d) with stub outcomes; the other corners
# never entered the choice.
WARM_FLOOR = 2e-12          # least first step from the guess
PARALLEL_SHARE = 0.05       # first step over the change taken from the row above
LINE_RATIO = 1.0            # change along the first row or column over the change before
LINE_SHARE = 0.6            # first step over that change before
SLEW_SHARE = 0.15           # first step over the slew's change, next to the first entry
STATE_STEP = 5e-12          # first step from another side state's value at the same entry
WIDENINGS = 3               # steps widened before the full bracket is taken
WIDENING = 3                # each widening's factor on the step


class SearchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Sample:
    """One run at one offset: did the output end right, and its delay (s) if it moved."""
    reached: bool
    delay: float | None = None


@dataclass(frozen=True)
class Found:
    value: float            # passing end of the last bracket (s)
    failing: float          # failing end of the last bracket (s)
    reference: float | None
    doublings: int
    steps: int
    runs: int
    warm: bool = False      # found from a narrow bracket next to a guess
    widenings: int = 0      # widened steps to that bracket


def half_width(slews, clock_to_output):
    """First half-width (s) of the bracket: slews in s, the measured delay in s."""
    return 2 * max(slews) + 2 * clock_to_output + EXTRA_HALF_WIDTH


def _ps(value):
    return f"{value * 1e12:.1f} ps"


def find(measure, start, degrade, what, lower=None, near=None, timed=True, known=None):
    """Least offset that passes, with fails below it.

    measure(offset) gives a Sample. The full bracket is [-h, h], or [lower, h]
    for a pulse width, and h doubles at most MAX_DOUBLINGS times until the upper
    end passes and the lower end fails. The delay at the upper end is the relaxed
    reference, and a sample passes when it reached its final state with a delay
    at most (1 + degrade) times the reference. Where both ends of the bracket
    have a delay, the next offset comes from Illinois regula falsi on the
    push-out over the limit, else from bisection.

    near=(guess, step) first looks for a narrow bracket next to the guess
    (_warm_bracket), one that holds a pass at its upper end and a fail at its
    lower end; no other is accepted, and where none is found in WIDENINGS
    widened steps the search goes on from the full bracket. The reference is
    still measured at the full bracket's upper end h, because a narrow
    bracket's own upper end can already be pushed out. timed=False says that
    the outcome has no delay, as an earlier search of the same bench found, so
    a narrow bracket runs no reference. known holds samples already run,
    by offset, which are not run again.
    """
    samples = dict(known or {})
    seeded = len(samples)

    def sample(offset):
        if offset not in samples:
            samples[offset] = measure(offset)
        return samples[offset]

    if near is not None:
        warm = _warm_bracket(sample, start, degrade, lower, *near, timed)
        if warm is not None:
            good, bad, reference, widenings = warm
            return _narrow(sample, samples, good, bad, reference, degrade, what, doublings=0,
                           warm=True, widenings=widenings, seeded=seeded)

    # full bracket
    h = start
    for doubling in range(MAX_DOUBLINGS + 1):
        low = -h if lower is None else lower
        upper, bottom = sample(h), sample(low)
        reference = upper.delay if upper.reached else None
        upper_passes = upper.reached
        bottom_passes = passes(bottom, reference, degrade)
        if upper_passes and not bottom_passes:
            break
        # a fixed lower end that passes cannot be cured by doubling
        if doubling == MAX_DOUBLINGS or (bottom_passes and lower is not None):
            raise SearchError(
                f"{what}: no bracket after {doubling} doublings, last bracket "
                f"[{_ps(low)}, {_ps(h)}] with the lower end "
                f"{'passing' if bottom_passes else 'failing'} and the upper end "
                f"{'passing' if upper_passes else 'failing'}")
        h *= 2
    return _narrow(sample, samples, h, low, reference, degrade, what, doublings=doubling,
                   warm=False, seeded=seeded)


def confirm(measure, found, start, degrade):
    """Outcomes of another history where a search ended: (passes at the passing end,
    passes at the failing end, samples by offset).

    The other history runs at the two ends of the found bracket, and first at
    the relaxed end h where the search had a reference, because its own delay
    there is the one its push-out is judged against. A relaxed end that fails
    passes nowhere. The samples can seed a full search of that history.
    """
    samples = {}
    reference = None
    if found.reference is not None:
        samples[start] = measure(start)
        if not samples[start].reached:
            return False, False, samples
        reference = samples[start].delay
    for offset in (found.value, found.failing):
        samples[offset] = measure(offset)
    return (passes(samples[found.value], reference, degrade),
            passes(samples[found.failing], reference, degrade), samples)


def _warm_bracket(sample, start, degrade, lower, guess, step, timed=True):
    """(passing end, failing end, reference, widenings) of a narrow bracket, or None.

    The guess is run first. Its outcome sets the side: down by the step where
    it passes, up where it fails, and each further step is WIDENING times the
    one before, at most WIDENINGS times, until the outcome changes. The two
    last offsets are then the bracket, with a pass above and a fail below.
    """
    reference = None
    if timed:
        relaxed = sample(start)
        if not relaxed.reached:
            return None
        reference = relaxed.delay
    offset = min(guess, start) if lower is None else min(max(guess, lower), start)
    passed = passes(sample(offset), reference, degrade)
    for widening in range(WIDENINGS + 1):
        if passed:
            after = offset - step if lower is None else max(offset - step, lower)
        else:
            after = min(offset + step, start)
        if after == offset:
            return None
        if passes(sample(after), reference, degrade) != passed:
            good, bad = (offset, after) if passed else (after, offset)
            return good, bad, reference, widening
        offset, step = after, step * WIDENING
    return None


def neighbour(found, i, j, index_1, index_2=()):
    """(guess, first step) in s of entry (i, j) of a table, from the entries before it.

    found maps (i, j) to the values (s) already found, in row order; a table of
    one index has j = 0. Inside the table the guess adds to the entry on the
    left the change between the same two columns of the row above. Along the
    first row or column it adds LINE_RATIO of the change before it, and next
    to the first entry, where no change is known, it is that entry, with a
    step from the change of the slew. None for the first entry.
    """
    if i and j:
        change = found[i - 1, j] - found[i - 1, j - 1]
        return found[i, j - 1] + change, max(WARM_FLOOR, PARALLEL_SHARE * abs(change))
    if i == 0 and j == 0:
        return None
    # along the first row (j) or the first column (i)
    k, index = (j, index_2) if j else (i, index_1)
    at = (lambda n: (0, n)) if j else (lambda n: (n, 0))
    if k == 1:
        change = abs(index[1] - index[0]) * 1e-9
        return found[at(0)], max(WARM_FLOOR, SLEW_SHARE * change)
    change = found[at(k - 1)] - found[at(k - 2)]
    return found[at(k - 1)] + LINE_RATIO * change, max(WARM_FLOOR, LINE_SHARE * abs(change))


def beside(mine, other, at):
    """(guess, first step) in s of an entry that another side state has found already.

    mine and other map entries to the values found by this side state and the
    other. The guess is the other state's value there, moved by the two states'
    difference at the last entry that both found; at this state's first entry it
    is the other state's value, with STATE_STEP.
    """
    shared = [entry for entry in mine if entry in other]
    if not shared:
        return other[at], STATE_STEP
    last = max(shared)
    change = other[at] - other[last]
    return mine[last] + change, max(WARM_FLOOR, PARALLEL_SHARE * abs(change))


def _narrow(sample, samples, good, bad, reference, degrade, what, doublings, warm,
            widenings=0, seeded=0):
    """Regula falsi and bisection from a bracket whose good end passes and bad end fails;
    runs counts the samples beyond the seeded ones."""
    # A failing run's push-out counts at most as far over the limit as the
    # limit lies over the reference. Past a cliff (4.0 ns against 1.0 ns at
    # the dfrtn_1 RESET_B pulse width at low_vdd) the true excess would pin
    # every regula falsi point to the passing end.
    def excess(found):
        if reference is None or found.delay is None:
            return None
        return min(found.delay / reference - 1 - degrade, degrade)

    upper, bottom = sample(good), sample(bad)
    f_good, f_bad = excess(upper), excess(bottom) if bottom.reached else None
    kept = None
    steps = 0
    widths = [good - bad]
    while good - bad >= RESOLUTION:
        if steps == MAX_STEPS:
            raise SearchError(f"{what}: bracket [{_ps(bad)}, {_ps(good)}] still "
                              f"{_ps(good - bad)} wide after {MAX_STEPS} steps")
        # two steps that have not halved the bracket are followed by a bisection
        stalled = len(widths) > 2 and widths[-1] > 0.5 * widths[-3]
        # a point within a quarter of the resolution of an end is moved a
        # little inside, so that the bracket can close from that side
        nudge = 0.4 * RESOLUTION
        if f_good is not None and f_bad is not None and f_bad > f_good and not stalled:
            offset = good - f_good * (bad - good) / (f_bad - f_good)
            offset = min(max(offset, bad + nudge), good - nudge)
        else:
            offset = 0.5 * (good + bad)
        found = sample(offset)
        steps += 1
        if passes(found, reference, degrade):
            good, f_good = offset, excess(found)
            if kept == "bad" and f_bad is not None:
                f_bad *= 0.5
            kept = "bad"
        else:
            bad, f_bad = offset, excess(found) if found.reached else None
            if kept == "good" and f_good is not None:
                f_good *= 0.5
            kept = "good"
        widths.append(good - bad)
    return Found(value=good, failing=bad, reference=reference, doublings=doublings,
                 steps=steps, runs=len(samples) - seeded, warm=warm, widenings=widenings)


def passes(found, reference, degrade):
    if not found.reached:
        return False
    if reference is None or found.delay is None:
        return True
    return found.delay <= reference * (1 + degrade)
