# ------------------------------------------------------------------------------
# search.py    bracket and regula falsi of the constraint search
# ------------------------------------------------------------------------------
from dataclasses import dataclass

MAX_DOUBLINGS = 3
MAX_STEPS = 20
RESOLUTION = 0.5e-12
STALL_SHARE = 0.9
EXTRA_HALF_WIDTH = 2e-9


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


def half_width(slews, clock_to_output):
    """First half-width (s) of the bracket: slews in s, the measured delay in s."""
    return 2 * max(slews) + 2 * clock_to_output + EXTRA_HALF_WIDTH


def _ps(value):
    return f"{value * 1e12:.1f} ps"


def find(measure, start, degrade, what, lower=None):
    """Least offset that passes, with fails below it.

    measure(offset) gives a Sample. The bracket is [-h, h], or [lower, h] for a
    pulse width, and h doubles at most MAX_DOUBLINGS times until the upper end
    passes and the lower end fails. The delay at the upper end is the relaxed
    reference, and a sample passes when it reached its final state with a delay
    at most (1 + degrade) times the reference. Where both ends of the bracket
    have a delay, the next offset comes from Illinois regula falsi on the
    push-out over the limit, else from bisection.
    """
    samples = {}

    def sample(offset):
        if offset not in samples:
            samples[offset] = measure(offset)
        return samples[offset]

    # bracket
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

    def excess(found):
        if reference is None or found.delay is None:
            return None
        return found.delay / reference - 1 - degrade

    # narrowing
    good, bad = h, low
    f_good, f_bad = excess(upper), excess(bottom) if bottom.reached else None
    kept = None
    steps = 0
    stalled = False
    while good - bad >= RESOLUTION:
        if steps == MAX_STEPS:
            raise SearchError(f"{what}: bracket [{_ps(bad)}, {_ps(good)}] still "
                              f"{_ps(good - bad)} wide after {MAX_STEPS} steps")
        width = good - bad
        if f_good is not None and f_bad is not None and f_bad > f_good and not stalled:
            offset = good - f_good * (bad - good) / (f_bad - f_good)
            # a point within a quarter of the resolution of an end is moved a
            # little inside, so that the bracket can close from that side
            nudge = 0.4 * RESOLUTION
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
        # a step that took off less than a tenth of the bracket is followed by
        # a bisection, as a nearly flat push-out would stall regula falsi
        stalled = good - bad > STALL_SHARE * width
    return Found(value=good, failing=bad, reference=reference, doublings=doubling,
                 steps=steps, runs=len(samples))


def passes(found, reference, degrade):
    if not found.reached:
        return False
    if reference is None or found.delay is None:
        return True
    return found.delay <= reference * (1 + degrade)
