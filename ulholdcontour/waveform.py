"""Input edges and pulses as PWL points, in fractions of the supply."""

from dataclasses import dataclass

EPSILON = 1e-15


@dataclass(frozen=True)
class Thresholds:
    input_rise: float
    input_fall: float
    output_rise: float
    output_fall: float
    slew_lower_rise: float
    slew_upper_rise: float
    slew_lower_fall: float
    slew_upper_fall: float
    derate: float

    def ramp(self, slew, rising):
        """Full-swing duration of a straight ramp with the given library transition."""
        if rising:
            span = self.slew_upper_rise - self.slew_lower_rise
        else:
            span = self.slew_upper_fall - self.slew_lower_fall
        return slew * self.derate / span

    def start(self, time, slew, rising):
        """Ramp start for an edge that crosses the input threshold at time."""
        fraction = self.input_rise if rising else 1.0 - self.input_fall
        return time - fraction * self.ramp(slew, rising)


def edge(thresholds, time, slew, rising):
    start = thresholds.start(time, slew, rising)
    end = start + thresholds.ramp(slew, rising)
    return [(start, 0.0 if rising else 1.0), (end, 1.0 if rising else 0.0)]


def pulse(thresholds, lead, trail, lead_slew, trail_slew, high):
    """Four points of a pulse whose edges cross the threshold at lead and trail.

    Where the two full ramps overlap, the pulse is the lower of them (the upper
    for a low pulse), so the points stay in order for any width, down to none.
    """
    rise_start = thresholds.start(lead, lead_slew, high)
    rise_length = thresholds.ramp(lead_slew, high)
    fall_start = thresholds.start(trail, trail_slew, not high)
    fall_length = thresholds.ramp(trail_slew, not high)
    rise_end = rise_start + rise_length
    fall_end = fall_start + fall_length

    if rise_end <= fall_start:
        top, left, right = 1.0, rise_end, fall_start
    else:
        # lines meet where (t - rise_start)/rise_length = (fall_end - t)/fall_length
        meet = (rise_start * fall_length + fall_end * rise_length) / (rise_length + fall_length)
        top = max(0.0, min(1.0, (meet - rise_start) / rise_length))
        left = right = max(rise_start, min(meet, fall_end))
        if top == 0.0:
            rise_start = fall_end = left
    points = [(rise_start, 0.0), (left, top), (right + EPSILON, top),
              (max(fall_end, right) + 2 * EPSILON, 0.0)]
    if not high:
        points = [(time, 1.0 - level) for time, level in points]
    return points


def ordered(points):
    """Keeps every time at least EPSILON after the one before; ngspice refuses a PWL that does not advance.

    A time a rounding step after the one before would advance here but not in
    the deck, whose times are written to 9 significant digits.
    """
    result = []
    for time, level in points:
        if result and time < result[-1][0] + EPSILON:
            time = result[-1][0] + EPSILON
        result.append((time, level))
    return result
