"""Side states, expected outcomes and prior-state vectors from the kit's ff and latch groups."""

import itertools
import re
from dataclasses import dataclass, field

STORED = "IQ"
_NAME = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")


class StateError(ValueError):
    pass


def names(expression):
    return list(dict.fromkeys(_NAME.findall(expression or "")))


_TOKEN = re.compile(r"\s*(?:([A-Za-z_][A-Za-z0-9_]*)|([01])|(.))")


def _tokens(expression):
    found = []
    for name, constant, operator in _TOKEN.findall(expression):
        if operator and operator not in "!'^&*|+()":
            raise StateError(f"function {expression!r} cannot be read: {operator!r}")
        found.append(("name", name) if name else ("constant", int(constant)) if constant else ("op", operator))
    return found


def evaluate(expression, levels):
    """Value (0 or 1) of a Liberty function string for pin levels.

    Liberty's operators, tightest first: ! and a trailing ' invert, ^ is
    exclusive or, & or * or a space is and, | or + is or.
    """
    if not isinstance(expression, str) or not expression.strip():
        raise StateError(f"function {expression!r} cannot be read")
    tokens = [token for token in _tokens(expression) if token != ("op", " ")]
    missing = [name for name in names(expression) if name not in levels]
    if missing:
        raise StateError(f"function {expression!r} reads {', '.join(missing)}, which has no level")
    at = 0

    def peek():
        return tokens[at] if at < len(tokens) else (None, None)

    def take(op):
        nonlocal at
        if peek() == ("op", op):
            at += 1
            return True
        return False

    def primary():
        nonlocal at
        kind, value = peek()
        if take("!"):
            value = 1 - primary()
        elif take("("):
            value = either()
            if not take(")"):
                raise StateError(f"function {expression!r} cannot be read: a ( is not closed")
        elif kind == "name":
            at += 1
            value = int(bool(levels[value]))
        elif kind == "constant":
            at += 1
        else:
            raise StateError(f"function {expression!r} cannot be read: an operand is missing")
        while take("'"):
            value = 1 - value
        return value

    def exclusive():
        value = primary()
        while take("^"):
            value ^= primary()
        return value

    def both():
        value = exclusive()
        while True:
            if take("&") or take("*"):
                value &= exclusive()
            elif peek()[0] in ("name", "constant") or peek() in (("op", "!"), ("op", "(")):
                value &= exclusive()  # a space between operands is and
            else:
                return value

    def either():
        value = both()
        while take("|") or take("+"):
            value |= both()
        return value

    value = either()
    if at != len(tokens):
        raise StateError(f"function {expression!r} cannot be read: {tokens[at][1]!r} is left over")
    return value


def label(state):
    """Readable side state, with the stored value shown as Q."""
    if not state:
        return "none"
    return " ".join(f"{'Q' if name == STORED else name}={level}" for name, level in state.items())


@dataclass(frozen=True)
class Storage:
    """The behaviour that a test needs of an ff or latch group."""
    kind: str
    clock: str
    clock_high: bool
    function: str
    clear: str | None = None
    preset: str | None = None

    @classmethod
    def from_kit(cls, storage):
        if storage is None:
            raise StateError("the cell has no ff or latch group")
        attributes = storage.attributes
        key, clock_key = {"ff": ("next_state", "clocked_on"),
                          "latch": ("data_in", "enable")}.get(storage.kind, (None, None))
        if key is None or key not in attributes or clock_key not in attributes:
            raise StateError(f"{storage.kind} group lacks its function or clock")
        clock = attributes[clock_key].replace(" ", "")
        match = re.fullmatch(r"(!?)([A-Za-z_][A-Za-z0-9_]*)", clock)
        if not match:
            raise StateError(f"clock {attributes[clock_key]!r} is not a single pin")
        return cls(storage.kind, match.group(2), not match.group(1), attributes[key],
                   attributes.get("clear"), attributes.get("preset"))

    @property
    def latch(self):
        return self.kind == "latch"

    def constraint_edge(self):
        """Edge of the related pin that setup and hold are measured to."""
        if self.latch:
            return "falling" if self.clock_high else "rising"
        return "rising" if self.clock_high else "falling"

    def timing_type(self, kind):
        return f"{kind}_{self.constraint_edge()}"

    def inactive(self, levels):
        return all(expression is None or evaluate(expression, levels) == 0
                   for expression in (self.clear, self.preset))

    def next_value(self, levels):
        return evaluate(self.function, levels)

    def read_pins(self, inputs):
        """Inputs that the function, clear or preset read, in the kit's pin order."""
        read = set(names(self.function)) | set(names(self.clear)) | set(names(self.preset))
        return [pin for pin in inputs if pin in read and pin != self.clock]


def _assignments(variables):
    for values in itertools.product((0, 1), repeat=len(variables)):
        yield dict(zip(variables, values))


def polarity(storage, pin, inputs):
    """'positive', 'negative' or 'binate': how the stored value follows the pin."""
    others = [name for name in storage.read_pins(inputs) if name != pin]
    senses = set()
    for levels in _assignments(others + [STORED]):
        if not storage.inactive({**levels, pin: 0}) or not storage.inactive({**levels, pin: 1}):
            continue
        low = storage.next_value({**levels, pin: 0})
        high = storage.next_value({**levels, pin: 1})
        if low != high:
            senses.add("positive" if high > low else "negative")
    if not senses:
        raise StateError(f"{pin} never decides the stored value")
    return senses.pop() if len(senses) == 1 else "binate"


def side_states(storage, pin, inputs):
    """States of the other inputs in which the pin decides the stored value.

    A select or enable pin (binate) also takes the stored value Q as a side
    variable, because the value it keeps may equal either input. For a data
    pin Q is what the prior clock edge loaded through the pin itself.
    """
    if pin not in storage.read_pins(inputs):
        raise StateError(f"{pin} is not read by the {storage.kind} group")
    others = [name for name in storage.read_pins(inputs) if name != pin]
    free = not storage.latch and polarity(storage, pin, inputs) == "binate"
    states = []
    for levels in _assignments(others + ([STORED] if free else [])):
        if not (storage.inactive({**levels, pin: 0}) and storage.inactive({**levels, pin: 1})):
            continue
        stored_values = [levels[STORED]] if free else ([0] if storage.latch else [0, 1])
        decides = {storage.next_value({**levels, STORED: q, pin: 0})
                   != storage.next_value({**levels, STORED: q, pin: 1}) for q in stored_values}
        if decides == {True}:
            states.append(levels)
        elif len(decides) == 2:
            raise StateError(f"{pin}: whether it decides depends on the stored value in {label(levels)}")
    if not states:
        raise StateError(f"{pin} decides the stored value in no state")
    return states


@dataclass(frozen=True)
class Test:
    """One setup or hold test: the pulse, what Q must do, and the prior-state vector."""
    pin: str
    setup: bool
    pulse: int
    stored: int
    prior: int
    levels: dict
    loader: dict
    reference: str
    preamble: list = field(default_factory=list)

    @property
    def start(self):
        return 1 - self.pulse

    @property
    def edge(self):
        return self.stored != self.prior


def pulse_level(setup, which):
    """Level that the constrained pin holds at the measured edge (setup: its new level)."""
    rises = which == "rise_constraint"
    return int(rises) if setup else int(not rises)


def plan(storage, pin, timing_type, which, state, inputs):
    setup = timing_type.startswith("setup")
    if timing_type != storage.timing_type("setup" if setup else "hold"):
        raise StateError(f"{timing_type} does not suit a {storage.kind} clocked on "
                         f"{'' if storage.clock_high else '!'}{storage.clock}")
    pulse = pulse_level(setup, which)
    side = {name: level for name, level in state.items() if name != STORED}
    start_levels = {**side, pin: 1 - pulse}
    test_levels = {**side, pin: pulse}

    if storage.latch:
        # transparent before the edge, so Q already follows the pin's first level
        stored = storage.next_value(test_levels)
        prior = storage.next_value(start_levels) if setup else stored
        return Test(pin, setup, pulse, stored, prior, side, dict(start_levels),
                    "data" if setup else "clock")

    if STORED in state:
        prior = state[STORED]
    else:
        values = {storage.next_value({**start_levels, STORED: q}) for q in (0, 1)}
        if len(values) != 1:
            raise StateError(f"{pin}: the prior value depends on Q in {label(state)}")
        prior = values.pop()
    stored = storage.next_value({**test_levels, STORED: prior})
    loader = prior_vector(storage, start_levels, prior, inputs)
    preamble = sorted(name for name in loader if loader[name] != start_levels.get(name, loader[name]))
    return Test(pin, setup, pulse, stored, prior, side, loader, "clock", preamble)


def prior_vector(storage, start_levels, prior, inputs):
    """Input levels at the prior clock edge that load `prior` whatever Q was.

    The pins start there and move to their test levels after that edge. The
    vector nearest the test's own first levels is taken, first in input order.
    """
    pins = storage.read_pins(inputs)
    best = None
    for levels in _assignments(pins):
        if not storage.inactive(levels):
            continue
        if any(storage.next_value({**levels, STORED: q}) != prior for q in (0, 1)):
            continue
        distance = sum(levels[name] != start_levels[name] for name in pins if name in start_levels)
        if best is None or distance < best[0]:
            best = (distance, levels)
    if best is None:
        raise StateError(f"no input vector loads Q={prior}")
    return best[1]


def delay_states(storage, inputs):
    """(data pin, side levels, inverted) for each way a clock edge can set Q either way.

    A state qualifies when Q follows the pin (or its inverse) whatever Q was,
    so one data pin toggles Q through its three clock edges.
    """
    if storage.latch:
        raise StateError("a latch has its own delay bench")
    pins = storage.read_pins(inputs)
    found = []
    for pin in pins:
        others = [name for name in pins if name != pin]
        for levels in _assignments(others):
            if not (storage.inactive({**levels, pin: 0}) and storage.inactive({**levels, pin: 1})):
                continue
            follows = {tuple(storage.next_value({**levels, pin: v, STORED: q}) for v in (0, 1))
                       for q in (0, 1)}
            if follows == {(0, 1)}:
                found.append((pin, levels, False))
            elif follows == {(1, 0)}:
                found.append((pin, levels, True))
    if not found:
        raise StateError("no input sets Q both ways on a clock edge")
    return found


def clear_states(storage, inputs, clear_pin):
    """Levels of the other inputs while the clear pin acts, each judged for the slowest."""
    if storage.clear is None or clear_pin not in names(storage.clear):
        raise StateError(f"{clear_pin} is not the clear pin")
    others = [name for name in storage.read_pins(inputs) if name != clear_pin]
    return [levels for levels in _assignments([storage.clock] + others)]


def worst(values):
    """Index and value of the greatest; the first on a tie."""
    values = list(values)
    if not values:
        raise ValueError("nothing to pick the worst of")
    index = 0
    for i, value in enumerate(values):
        if value != value:
            raise ValueError(f"value {i} is not a number")
        if value > values[index]:
            index = i
    return index, values[index]
