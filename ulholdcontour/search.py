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


def find_bracket(probe, guess, step, steps, trace, slope=None, resolution=None, floor=None):
    """Walks out from guess until a pass and a fail are known.

    Where the last run settled and a falling slope of the distance is known
    (the secant through the last two settled runs, else the slope given), the
    next run is a Newton step aimed just past its estimate, by a tenth of the
    move or four tenths of the resolution. It usually lands across the limit
    and close to it. Elsewhere, and after two Newton runs, the walk doubles
    its step. With a floor the walk never goes below it, and a pass there
    ends the walk with no failing end (None).
    """
    if floor is not None:
        guess = max(guess, floor)
    passes, distance = probe(guess)
    trace.append((guess, passes, distance))
    ends = {passes: (guess, distance)}
    direction = -1.0 if passes else 1.0
    # a flat stretch of the curve would send a Newton step far out, past the far values
    reach = max(4 * step, 0.25 * abs(guess))
    x, last = guess, distance
    for number in range(steps):
        if True in ends and False in ends:
            break
        if floor is not None and passes and x <= floor:
            return None, ends[True]
        # two Newton runs at most, so that a curve steeper than its secant can't hold the walk back
        newton = last is not None and resolution and number < 2
        move = newton_move(trace, slope, resolution, reach) if newton else None
        if move is None or (move < 0) != (direction < 0):
            move = direction * step
            step *= 2
        else:
            step = max(step, abs(move))
        x = x + move
        if floor is not None:
            x = max(x, floor)
        found = probe(x)
        trace.append((x, *found))
        ends[found[0]] = (x, found[1])
        passes, last = found
    if floor is not None and passes and x <= floor:
        return None, ends[True]
    if True not in ends or False not in ends:
        raise SearchFailed(f"no bracket within {steps} steps of {guess:.4g}")
    return ends[False], ends[True]


def newton_move(trace, slope, resolution, reach):
    """Move from the last run to just past where the distance reaches zero, or None."""
    x, _, distance = trace[-1]
    falling = slope_of(trace[::-1], resolution)
    if falling is None or falling >= 0:
        falling = slope
    if falling is None or falling >= 0:
        return None
    move = -distance / falling
    move += math.copysign(max(0.4 * resolution, 0.1 * abs(move)), move)
    return min(max(move, -reach), reach)


def narrow(probe, failing, passing, resolution, steps, trace, illinois=True, moved=None):
    """Closes the bracket to resolution; Illinois where both ends settle.

    illinois=None bisects throughout (method a); False is plain regula falsi,
    kept only to show in tests why it is not used. Illinois aims each run
    four tenths of the resolution past its estimate, away from the end that
    moved last ("failing" or "passing", moved names it for the first run), so
    that a good estimate closes the bracket in two runs. Once three runs have
    not halved the bracket, the rest bisect it.
    """
    (a, fa), (b, fb) = failing, passing
    # halving a bracket of the resolution times a power of two ends a rounding error above it
    closed = resolution * (1 + 1e-6)
    kept = None
    widths, stalled = [abs(b - a)], False
    for _ in range(steps):
        if abs(b - a) <= closed:
            return b
        low, high = min(a, b), max(a, b)
        x = None
        if illinois is not None and fa is not None and fb is not None and fa != fb:
            x = (a * fb - b * fa) / (fb - fa)
        elif illinois and (fa is None) != (fb is None):
            # one end did not settle: Newton from the other along the settled runs' secant,
            # where it lands inside the bracket
            end, distance = (b, fb) if fb is not None else (a, fa)
            falling = slope_of(trace[::-1], resolution)
            if falling is not None and falling < 0 and low < end - distance / falling < high:
                x = end - distance / falling
        # three runs that did not halve the bracket between them: bisect from then on, so that it closes
        stalled = stalled or (illinois and len(widths) >= 4 and widths[-1] > 0.5 * widths[-4])
        if stalled:
            x = None
        if x is None:
            x = (a + b) / 2
        elif illinois:
            toward = {"passing": a, "failing": b}.get(moved)
            if toward is not None:
                x += math.copysign(0.4 * resolution, toward - x)
            x = min(max(x, low + resolution / 2), high - resolution / 2)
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
        widths.append(abs(b - a))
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


def least_passing(probe, guess, step, resolution, bracket_steps, narrow_steps, illinois=True, slope=None,
                  floor=None):
    """Least passing value to the resolution; with a floor, the floor itself where it passes."""
    trace = []
    failing, passing = find_bracket(probe, guess, step, bracket_steps, trace,
                                    slope if illinois else None, resolution, floor)
    if failing is None:
        return Result(passing[0], (None, passing[0]), len(trace), trace, slope_of(trace, resolution))
    moved = "passing" if trace[-1][1] else "failing"
    value = narrow(probe, failing, passing, resolution, narrow_steps, trace, illinois, moved)
    return Result(value, (failing[0], passing[0]), len(trace), trace, slope_of(trace, resolution))
