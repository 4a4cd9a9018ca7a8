"""Searches for the least passing value of a setup or hold offset.

A probe returns (passes, distance). distance is the signed distance from the
method's limit (negative passes) where Q settled on both sides of the test,
else None. Bigger offsets pass.
"""

from dataclasses import dataclass, field


class SearchFailed(RuntimeError):
    pass


@dataclass
class Result:
    value: float
    bracket: tuple
    steps: int
    trace: list = field(default_factory=list)


def find_bracket(probe, guess, step, steps, trace):
    """Walks out from guess by doubling steps until a pass and a fail are known."""
    passes, distance = probe(guess)
    trace.append((guess, passes, distance))
    ends = {passes: (guess, distance)}
    direction = -1.0 if passes else 1.0
    x = guess
    for _ in range(steps):
        if True in ends and False in ends:
            break
        x = x + direction * step
        step *= 2
        passes, distance = probe(x)
        trace.append((x, passes, distance))
        ends[passes] = (x, distance)
        if passes != (direction < 0):
            break
    if True not in ends or False not in ends:
        raise SearchFailed(f"no bracket within {steps} steps of {guess:.4g}")
    return ends[False], ends[True]


def narrow(probe, failing, passing, resolution, steps, trace, illinois=True):
    """Closes the bracket to resolution; Illinois where both ends settle.

    illinois=None bisects throughout (method a); False is plain regula falsi,
    kept only to show in tests why it is not used.
    """
    (a, fa), (b, fb) = failing, passing
    kept = None
    for _ in range(steps):
        if abs(b - a) <= resolution:
            return b
        if illinois is not None and fa is not None and fb is not None and fa != fb:
            x = (a * fb - b * fa) / (fb - fa)
            if illinois:
                # keep the estimate off the ends so that one step can close the bracket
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
            kept = "failing"
        else:
            a, fa = x, fx
            if kept == "passing" and illinois and fb is not None:
                fb /= 2
            kept = "passing"
    if abs(b - a) <= resolution:
        return b
    raise SearchFailed(f"bracket {a:.6g}..{b:.6g} still open after {steps} steps")


def least_passing(probe, guess, step, resolution, bracket_steps, narrow_steps, illinois=True):
    trace = []
    failing, passing = find_bracket(probe, guess, step, bracket_steps, trace)
    value = narrow(probe, failing, passing, resolution, narrow_steps, trace, illinois)
    return Result(value, (failing[0], passing[0]), len(trace), trace)
