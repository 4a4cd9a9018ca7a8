"""Searches for the least passing value of a setup or hold offset.

A probe returns (passes, distance). distance is the signed distance from the
method's limit (negative passes) where Q settled on both sides of the test,
else None. Bigger offsets pass.
"""

import math
from dataclasses import dataclass, field


class SearchFailed(RuntimeError):
    pass


@dataclass
class Result:
    value: float
    bracket: tuple
    steps: int
    trace: list = field(default_factory=list)
    slope: float | None = None


def find_bracket(probe, guess, step, steps, trace, slope=None, resolution=None):
    """Walks out from guess by doubling steps until a pass and a fail are known.

    Where the first run settles and a negative slope of the distance is known,
    one Newton step aimed just past its estimate (a tenth of the step, or four
    tenths of the resolution) usually lands across the limit and close to it,
    so the bracket forms in two runs and one more can close it.
    """
    passes, distance = probe(guess)
    trace.append((guess, passes, distance))
    ends = {passes: (guess, distance)}
    x = guess
    if distance is not None and slope is not None and slope < 0 and resolution:
        move = -distance / slope
        move = move + math.copysign(max(0.4 * resolution, 0.1 * abs(move)), move)
        # a flat stretch of the curve would send the step far out, past the far values
        reach = max(4 * step, 0.25 * abs(guess))
        move = min(max(move, -reach), reach)
        if (move < 0) == passes:
            x = guess + move
            found = probe(x)
            trace.append((x, *found))
            ends[found[0]] = (x, found[1])
            step = max(step, abs(move))
    direction = -1.0 if passes else 1.0
    for _ in range(steps):
        if True in ends and False in ends:
            break
        x = x + direction * step
        step *= 2
        found = probe(x)
        trace.append((x, *found))
        ends[found[0]] = (x, found[1])
    if True not in ends or False not in ends:
        raise SearchFailed(f"no bracket within {steps} steps of {guess:.4g}")
    return ends[False], ends[True]


def narrow(probe, failing, passing, resolution, steps, trace, illinois=True, moved=None):
    """Closes the bracket to resolution; Illinois where both ends settle.

    illinois=None bisects throughout (method a); False is plain regula falsi,
    kept only to show in tests why it is not used. Illinois aims each run
    four tenths of the resolution past its estimate, away from the end that
    moved last ("failing" or "passing", moved names it for the first run), so
    that a good estimate closes the bracket in two runs.
    """
    (a, fa), (b, fb) = failing, passing
    # halving a bracket of the resolution times a power of two ends a rounding error above it
    closed = resolution * (1 + 1e-6)
    kept = None
    for _ in range(steps):
        if abs(b - a) <= closed:
            return b
        if illinois is not None and fa is not None and fb is not None and fa != fb:
            x = (a * fb - b * fa) / (fb - fa)
            if illinois:
                toward = {"passing": a, "failing": b}.get(moved)
                if toward is not None:
                    x += math.copysign(0.4 * resolution, toward - x)
                low, high = min(a, b), max(a, b)
                x = min(max(x, low + resolution / 2), high - resolution / 2)
        else:
            x = (a + b) / 2
        passes, fx = probe(x)
        trace.append((x, passes, fx))
        if passes:
            b, fb = x, fx
            if kept == "failing" and illinois and fa is not None:
                fa /= 2
            kept, moved = "failing", "passing"
        else:
            a, fa = x, fx
            if kept == "passing" and illinois and fb is not None:
                fb /= 2
            kept, moved = "passing", "failing"
    if abs(b - a) <= closed:
        return b
    raise SearchFailed(f"bracket {a:.6g}..{b:.6g} still open after {steps} steps")


def slope_of(trace, resolution):
    """How fast the distance fell between the first two settled runs that lie apart, or None."""
    settled = [(x, distance) for x, _, distance in trace if distance is not None]
    for (x0, d0), (x1, d1) in zip(settled, settled[1:]):
        if abs(x1 - x0) > 0.5 * resolution:
            return (d1 - d0) / (x1 - x0)
    return None


def least_passing(probe, guess, step, resolution, bracket_steps, narrow_steps, illinois=True, slope=None):
    trace = []
    failing, passing = find_bracket(probe, guess, step, bracket_steps, trace,
                                    slope if illinois else None, resolution)
    moved = "passing" if trace[-1][1] else "failing"
    value = narrow(probe, failing, passing, resolution, narrow_steps, trace, illinois, moved)
    return Result(value, (failing[0], passing[0]), len(trace), trace, slope_of(trace, resolution))
