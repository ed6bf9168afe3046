import itertools
import re
from dataclasses import dataclass
from typing import Callable

FLAVOURS = ("R", "L", "SL")
SUFFIX = "_ASAP7_75t_"


# STATES

@dataclass(frozen=True)
class State:
    levels: tuple  # ((pin, 0 or 1), ...) in the kind's pin order

    def as_dict(self):
        return dict(self.levels)

    @property
    def key(self):
        return " ".join(f"{pin}={level}" for pin, level in self.levels)

    @property
    def when(self):
        return " & ".join(pin if level else f"!{pin}" for pin, level in self.levels)


_TERM = re.compile(r"^(!?)\s*([A-Za-z_][A-Za-z0-9_]*)$")


def parse_when(text):
    """Product term such as "(CLK * !D * QN)" or "!CLK & D" to {pin: level}."""
    if not isinstance(text, str) or not text.strip():
        raise ValueError(f"empty when string: {text!r}")
    body = text.strip()
    while body.startswith("(") and body.endswith(")") and _balanced(body[1:-1]):
        body = body[1:-1].strip()
    levels = {}
    for part in re.split(r"[&*]", body):
        part = part.strip()
        while part.startswith("(") and part.endswith(")"):
            part = part[1:-1].strip()
        match = _TERM.match(part)
        if not match:
            raise ValueError(f"not a product of pins: {text!r}")
        pin = match.group(2)
        level = 0 if match.group(1) else 1
        if pin in levels:
            raise ValueError(f"pin {pin} twice in {text!r}")
        levels[pin] = level
    return levels


def _balanced(text):
    depth = 0
    for char in text:
        depth += {"(": 1, ")": -1}.get(char, 0)
        if depth < 0:
            return False
    return depth == 0


# WRITE SEQUENCES

@dataclass(frozen=True)
class Sequence:
    vectors: tuple            # input levels, one dict a step
    complement_end: int       # index of the last vector of the complement write, or None
    target_end: int           # index of the last vector of the target write, or None
    complement_level: int     # observed pin at the end of the complement write
    target_level: int         # observed pin at the end of the target write
    trigger: tuple            # (pin, rise or fall, vector index) that moves the observed pin, or None
    final_level: int          # observed pin in the hold


# HOLDING STATES
# A pin's capacitance is taken on the edge that leaves a reachable state and
# on the edge that comes back. The state and the charge of its leaving edge
# make one value: rising where the pin starts low, falling where it starts high.

@dataclass(frozen=True)
class Holding:
    pin: str
    state: State
    follows: bool             # an output or a transparent latch's stored value moves with the pin

    @property
    def key(self):
        return self.state.key

    @property
    def sense(self):
        return "fall" if self.state.as_dict()[self.pin] else "rise"


# KINDS

@dataclass(frozen=True)
class Kind:
    name: str
    inputs: tuple
    outputs: tuple
    observe: str
    functions: dict
    clock: str = None
    stored: str = None
    observe_clock: int = None   # clock level at which observe shows the stored value; None: any
    liberty_groups: str = ""
    reachable: Callable = None
    writer: Callable = None
    output_rule: Callable = None
    next_stored: Callable = None   # (levels before, inputs after) to the observed stored level

    @property
    def sequential(self):
        return self.stored is not None

    @property
    def when_pins(self):
        return self.inputs + ((self.observe,) if self.sequential else ())

    def states(self):
        result = []
        for bits in itertools.product((0, 1), repeat=len(self.when_pins)):
            levels = dict(zip(self.when_pins, bits))
            if self.reachable is None or self.reachable(levels):
                result.append(State(tuple(levels.items())))
        return result

    def state(self, **levels):
        candidate = State(tuple((pin, int(levels[pin])) for pin in self.when_pins))
        if set(levels) != set(self.when_pins) or candidate not in self.states():
            raise ValueError(f"{self.name} cannot hold {levels}")
        return candidate

    def sequence(self, state):
        if state not in self.states():
            raise ValueError(f"{self.name} cannot hold {state.key}")
        return self.writer(state.as_dict())

    def output_level(self, state, pin):
        return self.output_rule(state.as_dict(), pin)

    def flipped(self, levels, pin):
        """Levels after pin changes alone and the storage settles."""
        after = dict(levels)
        after[pin] = 1 - levels[pin]
        if self.sequential:
            after[self.observe] = self.next_stored(levels, {name: after[name] for name in self.inputs})
        return after

    def holding_states(self, pin):
        """Reachable states from which pin can go and come back without writing a new value."""
        if pin not in self.inputs:
            raise ValueError(f"{self.name} has no input {pin}")
        reachable = set(self.states())
        result = []
        for state in self.states():
            levels = state.as_dict()
            away = self.flipped(levels, pin)
            if self.flipped(away, pin) != levels:
                continue
            if State(tuple(away.items())) not in reachable:
                raise ValueError(f"{self.name}: {pin} leads from {state.key} to a state the table lacks")
            follows = any(self.output_rule(levels, out) != self.output_rule(away, out) for out in self.outputs)
            result.append(Holding(pin, state, follows))
        return result

    def holding(self, pin, **levels):
        """One holding state of pin; ValueError where the cell cannot hold it for that pin."""
        state = self.state(**levels)
        for entry in self.holding_states(pin):
            if entry.state == state:
                return entry
        raise ValueError(f"{self.name}: {pin} cannot toggle from {state.key} without writing a new value")


# RISING-EDGE FLIP-FLOP
# QN shows IQN, next_state is !D, so D = !q stores q

def _dff_write(levels):
    clock, data, stored = levels["CLK"], levels["D"], levels["QN"]
    vectors = (
        {"CLK": 0, "D": stored},
        {"CLK": 1, "D": stored},          # complement stored
        {"CLK": 0, "D": 1 - stored},
        {"CLK": 1, "D": 1 - stored},      # target stored
        {"CLK": 1, "D": data},
        {"CLK": clock, "D": data},
    )
    return Sequence(vectors, 1, 3, 1 - stored, stored,
                    ("CLK", "rise", 3), stored)


def _dff_output(levels, pin):
    return levels["QN"]


def _dff_next(before, inputs):
    if before["CLK"] == 0 and inputs["CLK"] == 1:
        return 1 - inputs["D"]
    return before["QN"]


# LATCH, TRANSPARENT HIGH

def _dhl_reachable(levels):
    return levels["CLK"] == 0 or levels["D"] == levels["Q"]


def _dhl_write(levels):
    clock, data, stored = levels["CLK"], levels["D"], levels["Q"]
    vectors = (
        {"CLK": 0, "D": 1 - stored},
        {"CLK": 1, "D": 1 - stored},
        {"CLK": 0, "D": 1 - stored},      # complement stored
        {"CLK": 0, "D": stored},
        {"CLK": 1, "D": stored},
        {"CLK": 0, "D": stored},          # target stored
        {"CLK": 0, "D": data},
        {"CLK": clock, "D": data},
    )
    return Sequence(vectors, 2, 5, 1 - stored, stored,
                    ("CLK", "rise", 4), stored)


def _dhl_output(levels, pin):
    return levels["Q"]


def _dhl_next(before, inputs):
    return inputs["D"] if inputs["CLK"] else before["Q"]


# INVERTER

def _inv_write(levels):
    return Sequence(({"A": levels["A"]},), None, None, None, None, None,
                    1 - levels["A"])


def _inv_output(levels, pin):
    return 1 - levels["A"]


KINDS = {
    "DFFHQNx2": Kind(
        name="DFFHQNx2", inputs=("CLK", "D"), outputs=("QN",), observe="QN",
        functions={"QN": "IQN"}, clock="CLK", stored="IQN",
        liberty_groups='ff (IQN,IQNN) {\n  clocked_on : "CLK";\n  next_state : "!D";\n}\n',
        writer=_dff_write, output_rule=_dff_output, next_stored=_dff_next),
    "DHLx1": Kind(
        name="DHLx1", inputs=("CLK", "D"), outputs=("Q",), observe="Q",
        functions={"Q": "IQ"}, clock="CLK", stored="IQ",
        liberty_groups='latch (IQ,IQN) {\n  enable : "CLK";\n  data_in : "D";\n}\n',
        reachable=_dhl_reachable, writer=_dhl_write, output_rule=_dhl_output,
        next_stored=_dhl_next),
    "INVx1": Kind(
        name="INVx1", inputs=("A",), outputs=("Y",), observe="Y",
        functions={"Y": "!A"}, writer=_inv_write, output_rule=_inv_output),
}


def cell_name(kind, flavour):
    if flavour not in FLAVOURS:
        raise ValueError(f"unknown flavour {flavour!r}")
    return f"{kind}{SUFFIX}{flavour}"


def split_name(cell):
    base, sep, flavour = cell.partition(SUFFIX)
    if not sep or base not in KINDS or flavour not in FLAVOURS:
        raise ValueError(f"not a cell of the table: {cell!r}")
    return base, flavour


def kind_of(cell):
    return KINDS[split_name(cell)[0]]


def flavour_of(cell):
    return split_name(cell)[1]
