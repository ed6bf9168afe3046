import itertools
import re
from dataclasses import dataclass, field
from functools import partial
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


# TIMING ARCS
# Each arc names its pins and its Liberty type and sense. The side states that
# sensitise it are found from the kind's own state table: every reachable
# state from which the related pin's edge moves the output.

TIMING_TYPES = {"combinational": ("rise", "fall"), "rising_edge": ("rise",), "falling_edge": ("fall",)}
TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")


@dataclass(frozen=True)
class Arc:
    output: str
    related: str
    timing_type: str
    timing_sense: str

    def __post_init__(self):
        if self.timing_type not in TIMING_TYPES:
            raise ValueError(f"unknown timing_type {self.timing_type!r}")
        if self.timing_sense not in TIMING_SENSES:
            raise ValueError(f"unknown timing_sense {self.timing_sense!r}")

    @property
    def name(self):
        return f"{self.related}-{self.output}"


@dataclass(frozen=True)
class Edge:
    arc: Arc
    before: State             # levels before the related pin moves
    related_edge: str         # rise or fall of the related pin
    output_edge: str          # rise or fall of the output

    @property
    def after(self):
        return self.before.as_dict() | {self.arc.related: 1 if self.related_edge == "rise" else 0}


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
    liberty_groups: str = ""
    reachable: Callable = None
    writer: Callable = None
    output_rule: Callable = None
    next_stored: Callable = None   # (levels before, inputs after) to the observed stored level
    internal_rule: Callable = None  # stored value where no output shows it, e.g. a transparent clock gate
    cell_attributes: tuple = ()     # Liberty lines at cell level
    pin_attributes: dict = field(default_factory=dict)   # extra Liberty lines of a pin
    state_function_outputs: tuple = ()   # outputs written with state_function, not function
    arcs: tuple = ()                     # timing arcs measured so far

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
        if set(levels) != set(self.when_pins):
            raise ValueError(f"{self.name} cannot hold {levels}: it needs {', '.join(self.when_pins)}")
        candidate = State(tuple((pin, int(levels[pin])) for pin in self.when_pins))
        if candidate not in self.states():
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
            if self.internal_rule is not None:
                follows = follows or self.internal_rule(levels) != self.internal_rule(away)
            result.append(Holding(pin, state, follows))
        return result

    def holding(self, pin, **levels):
        """One holding state of pin; ValueError where the cell cannot hold it for that pin."""
        state = self.state(**levels)
        for entry in self.holding_states(pin):
            if entry.state == state:
                return entry
        raise ValueError(f"{self.name}: {pin} cannot toggle from {state.key} without writing a new value")

    def arc_edges(self, arc, output_edge):
        """Every reachable state from which the related pin's edge takes the output to output_edge."""
        if arc not in self.arcs:
            raise ValueError(f"{self.name} has no arc {arc.name}")
        target = 1 if output_edge == "rise" else 0
        result = []
        for state in self.states():
            levels = state.as_dict()
            related_edge = "fall" if levels[arc.related] else "rise"
            if related_edge not in TIMING_TYPES[arc.timing_type]:
                continue
            after = self.flipped(levels, arc.related)
            if self.output_rule(levels, arc.output) == 1 - target and self.output_rule(after, arc.output) == target:
                if arc.timing_sense != "non_unate":
                    positive = related_edge == output_edge
                    if positive != (arc.timing_sense == "positive_unate"):
                        raise ValueError(f"{self.name} {arc.name}: {state.key} moves the output against"
                                         f" {arc.timing_sense}")
                result.append(Edge(arc, state, related_edge, output_edge))
        if not result:
            raise ValueError(f"{self.name} {arc.name}: no state moves the output to {output_edge}")
        return result

    def path(self, start, target):
        """Fewest single-pin moves from one state to another, as a list of levels after each move."""
        start, target = dict(start), dict(target)
        seen = {tuple(sorted(start.items()))}
        frontier = [(start, [])]
        while frontier:
            following = []
            for levels, moves in frontier:
                if levels == target:
                    return moves
                for pin in self.inputs:
                    after = self.flipped(levels, pin)
                    key = tuple(sorted(after.items()))
                    if key not in seen:
                        seen.add(key)
                        following.append((after, moves + [after]))
            frontier = following
        raise ValueError(f"{self.name}: no path from {start} to {target}")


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


def _shown(levels, pin):
    # a sequential cell's one output is the pin that shows its stored value
    return levels[pin]


def _dff_next(before, inputs):
    if before["CLK"] == 0 and inputs["CLK"] == 1:
        return 1 - inputs["D"]
    return before["QN"]


# LATCHES
# DHLx1 is transparent with CLK high and DLLx1 with CLK low. Each write opens
# and closes the latch twice, and the target write moves Q as it opens.

def _latch_reachable(levels, open_level):
    return levels["CLK"] != open_level or levels["D"] == levels["Q"]


def _latch_write(levels, open_level):
    clock, data, stored = levels["CLK"], levels["D"], levels["Q"]
    shut = 1 - open_level
    vectors = (
        {"CLK": shut, "D": 1 - stored},
        {"CLK": open_level, "D": 1 - stored},
        {"CLK": shut, "D": 1 - stored},      # complement stored
        {"CLK": shut, "D": stored},
        {"CLK": open_level, "D": stored},
        {"CLK": shut, "D": stored},          # target stored
        {"CLK": shut, "D": data},
        {"CLK": clock, "D": data},
    )
    return Sequence(vectors, 2, 5, 1 - stored, stored,
                    ("CLK", "rise" if open_level else "fall", 4), stored)


def _latch_next(before, inputs, open_level):
    return inputs["D"] if inputs["CLK"] == open_level else before["Q"]


# INTEGRATED CLOCK GATE
# IQ is a latch transparent while CLK is low, IQ = ENA | SE there, and GCLK =
# CLK & IQ. GCLK shows IQ only with CLK high, so every write ends on CLK high.
# A target IQ = 0 never moves GCLK: it is low before the edge because CLK is
# low and after it because IQ is low, and the two levels alone prove the write.

def _icg_stored(levels):
    if levels["CLK"]:
        return levels["GCLK"]
    return levels["ENA"] | levels["SE"]


def _icg_reachable(levels):
    return levels["CLK"] == 1 or levels["GCLK"] == 0


def _icg_write(levels):
    clock, enable, test = levels["CLK"], levels["ENA"], levels["SE"]
    stored = _icg_stored(levels)
    vectors = (
        {"CLK": 0, "ENA": 1 - stored, "SE": 0},
        {"CLK": 1, "ENA": 1 - stored, "SE": 0},    # complement stored, shown on GCLK
        {"CLK": 0, "ENA": stored, "SE": 0},
        {"CLK": 1, "ENA": stored, "SE": 0},        # target stored
        {"CLK": 1, "ENA": enable, "SE": test},
        {"CLK": clock, "ENA": enable, "SE": test},
    )
    trigger = ("CLK", "rise", 3) if stored else None
    return Sequence(vectors, 1, 3, 1 - stored, stored, trigger, clock & stored)


def _icg_next(before, inputs):
    if inputs["CLK"] == 0:
        stored = inputs["ENA"] | inputs["SE"]
    elif before["CLK"] == 0:
        # the latch closes on the rising edge with what it passed before it
        stored = before["ENA"] | before["SE"]
    else:
        stored = before["GCLK"]
    return inputs["CLK"] & stored


ICG_STATETABLE = """statetable ("CLK ENA SE", "IQ") {
  table : "L L L : - : L, \\
           L L H : - : H, \\
           L H L : - : H, \\
           L H H : - : H, \\
           H - - : - : N";
}
pin (IQ) {
  direction : internal;
  internal_node : "IQ";
}
"""


# SCAN FLIP-FLOP
# QN shows IQN, next_state is !((SE & SI) | (!SE & D)). The writes go through
# D with SE low and the inputs move to their final values with CLK high.

def _sdf_write(levels):
    clock, test, data, scan, stored = (levels[pin] for pin in ("CLK", "SE", "D", "SI", "QN"))
    vectors = (
        {"CLK": 0, "SE": 0, "D": stored, "SI": 0},
        {"CLK": 1, "SE": 0, "D": stored, "SI": 0},          # complement stored
        {"CLK": 0, "SE": 0, "D": 1 - stored, "SI": 0},
        {"CLK": 1, "SE": 0, "D": 1 - stored, "SI": 0},      # target stored
        {"CLK": 1, "SE": test, "D": data, "SI": scan},
        {"CLK": clock, "SE": test, "D": data, "SI": scan},
    )
    return Sequence(vectors, 1, 3, 1 - stored, stored, ("CLK", "rise", 3), stored)


def _sdf_next(before, inputs):
    if before["CLK"] == 0 and inputs["CLK"] == 1:
        selected = inputs["SI"] if inputs["SE"] else inputs["D"]
        return 1 - selected
    return before["QN"]


# FLIP-FLOP WITH ASYNCHRONOUS SET AND RESET
# RESETN low forces QN high, SETN low forces QN low. With both low the cell
# stores QN low: SETN pulls the master node MS up, and the slave node SH is
# pulled up through the SETN device of its keeper with CLK low and from MS
# through the transmission gate with CLK high. The leakage runs of the four
# states with both pins low read QN at the low rail, and Liberty's
# clear_preset_var1 and clear_preset_var2 are written from this value.
ASYNC_BOTH_QN = 0


def _async_forced(reset, set_):
    if not reset and not set_:
        return ASYNC_BOTH_QN
    if not reset:
        return 1
    if not set_:
        return 0
    return None


def _asr_reachable(levels):
    forced = _async_forced(levels["RESETN"], levels["SETN"])
    return forced is None or levels["QN"] == forced


def _asr_write(levels):
    clock, data, reset, set_, stored = (levels[pin] for pin in ("CLK", "D", "RESETN", "SETN", "QN"))
    if reset and set_:
        vectors = (
            {"CLK": 0, "D": stored, "RESETN": 1, "SETN": 1},
            {"CLK": 1, "D": stored, "RESETN": 1, "SETN": 1},          # complement stored
            {"CLK": 0, "D": 1 - stored, "RESETN": 1, "SETN": 1},
            {"CLK": 1, "D": 1 - stored, "RESETN": 1, "SETN": 1},      # target stored
            {"CLK": 1, "D": data, "RESETN": 1, "SETN": 1},
            {"CLK": clock, "D": data, "RESETN": 1, "SETN": 1},
        )
        return Sequence(vectors, 1, 3, 1 - stored, stored, ("CLK", "rise", 3), stored)
    # the asserted pins themselves store the target
    if not reset and not set_:
        mover = "SETN" if stored == 0 else "RESETN"
    else:
        mover = "RESETN" if not reset else "SETN"
    vectors = (
        {"CLK": 0, "D": stored, "RESETN": 1, "SETN": 1},
        {"CLK": 1, "D": stored, "RESETN": 1, "SETN": 1},              # complement stored
        {"CLK": 1, "D": stored, "RESETN": 1, "SETN": 1},
        {"CLK": 1, "D": stored, "RESETN": reset, "SETN": set_},       # target stored
        {"CLK": 1, "D": data, "RESETN": reset, "SETN": set_},
        {"CLK": clock, "D": data, "RESETN": reset, "SETN": set_},
    )
    return Sequence(vectors, 1, 3, 1 - stored, stored, (mover, "fall", 3), stored)


def _asr_next(before, inputs):
    forced = _async_forced(inputs["RESETN"], inputs["SETN"])
    if forced is not None:
        return forced
    if before["CLK"] == 0 and inputs["CLK"] == 1:
        return 1 - inputs["D"]
    return before["QN"]


def _preset_var(level):
    return "H" if level else "L"


# clear takes IQN low (QN low, the set), preset takes it high (the reset)
ASR_GROUP = (f'ff (IQN,IQNN) {{\n  clocked_on : "CLK";\n  next_state : "!D";\n'
             f'  clear : "!SETN";\n  preset : "!RESETN";\n'
             f'  clear_preset_var1 : {_preset_var(ASYNC_BOTH_QN)};\n'
             f'  clear_preset_var2 : {_preset_var(1 - ASYNC_BOTH_QN)};\n}}\n')


# COMBINATIONAL CELLS

def _held_inputs(levels, output):
    # no stored value: the final inputs from time 0, and the output level
    return Sequence((dict(levels),), None, None, None, None, None, output(levels, "Y"))


def _inv_output(levels, pin):
    return 1 - levels["A"]


def _buf_output(levels, pin):
    return levels["A"]


def _nand_output(levels, pin):
    return 1 - (levels["A"] & levels["B"])


KINDS = {
    "DFFHQNx2": Kind(
        name="DFFHQNx2", inputs=("CLK", "D"), outputs=("QN",), observe="QN",
        functions={"QN": "IQN"}, clock="CLK", stored="IQN",
        liberty_groups='ff (IQN,IQNN) {\n  clocked_on : "CLK";\n  next_state : "!D";\n}\n',
        writer=_dff_write, output_rule=_shown, next_stored=_dff_next,
        arcs=(Arc("QN", "CLK", "rising_edge", "non_unate"),)),
    "DHLx1": Kind(
        name="DHLx1", inputs=("CLK", "D"), outputs=("Q",), observe="Q",
        functions={"Q": "IQ"}, clock="CLK", stored="IQ",
        liberty_groups='latch (IQ,IQN) {\n  enable : "CLK";\n  data_in : "D";\n}\n',
        reachable=partial(_latch_reachable, open_level=1), writer=partial(_latch_write, open_level=1),
        output_rule=_shown, next_stored=partial(_latch_next, open_level=1),
        arcs=(Arc("Q", "CLK", "rising_edge", "non_unate"), Arc("Q", "D", "combinational", "positive_unate"))),
    "DLLx1": Kind(
        name="DLLx1", inputs=("CLK", "D"), outputs=("Q",), observe="Q",
        functions={"Q": "IQ"}, clock="CLK", stored="IQ",
        liberty_groups='latch (IQ,IQN) {\n  enable : "!CLK";\n  data_in : "D";\n}\n',
        reachable=partial(_latch_reachable, open_level=0), writer=partial(_latch_write, open_level=0),
        output_rule=_shown, next_stored=partial(_latch_next, open_level=0),
        arcs=(Arc("Q", "CLK", "falling_edge", "non_unate"), Arc("Q", "D", "combinational", "positive_unate"))),
    "ICGx3": Kind(
        name="ICGx3", inputs=("CLK", "ENA", "SE"), outputs=("GCLK",), observe="GCLK",
        functions={"GCLK": "CLK & IQ"}, clock="CLK", stored="IQ",
        liberty_groups=ICG_STATETABLE,
        reachable=_icg_reachable, writer=_icg_write, output_rule=_shown,
        next_stored=_icg_next, internal_rule=_icg_stored,
        cell_attributes=("clock_gating_integrated_cell : latch_posedge_precontrol;",),
        pin_attributes={"CLK": ("clock_gate_clock_pin : true;",),
                        "ENA": ("clock_gate_enable_pin : true;",),
                        "SE": ("clock_gate_test_pin : true;",),
                        "GCLK": ("clock_gate_out_pin : true;",)},
        state_function_outputs=("GCLK",)),
    "SDFHx1": Kind(
        name="SDFHx1", inputs=("CLK", "SE", "D", "SI"), outputs=("QN",), observe="QN",
        functions={"QN": "IQN"}, clock="CLK", stored="IQN",
        liberty_groups='ff (IQN,IQNN) {\n  clocked_on : "CLK";\n  next_state : "!((SE&SI)|(!SE&D))";\n}\n',
        writer=_sdf_write, output_rule=_shown, next_stored=_sdf_next),
    "DFFASRHQNx1": Kind(
        name="DFFASRHQNx1", inputs=("CLK", "D", "RESETN", "SETN"), outputs=("QN",), observe="QN",
        functions={"QN": "IQN"}, clock="CLK", stored="IQN",
        liberty_groups=ASR_GROUP,
        reachable=_asr_reachable, writer=_asr_write, output_rule=_shown, next_stored=_asr_next),
    "INVx1": Kind(
        name="INVx1", inputs=("A",), outputs=("Y",), observe="Y",
        functions={"Y": "!A"}, writer=partial(_held_inputs, output=_inv_output), output_rule=_inv_output,
        arcs=(Arc("Y", "A", "combinational", "negative_unate"),)),
    "BUFx2": Kind(
        name="BUFx2", inputs=("A",), outputs=("Y",), observe="Y",
        functions={"Y": "A"}, writer=partial(_held_inputs, output=_buf_output), output_rule=_buf_output,
        arcs=(Arc("Y", "A", "combinational", "positive_unate"),)),
    "NAND2xp5": Kind(
        name="NAND2xp5", inputs=("A", "B"), outputs=("Y",), observe="Y",
        functions={"Y": "!(A&B)"}, writer=partial(_held_inputs, output=_nand_output), output_rule=_nand_output,
        arcs=(Arc("Y", "A", "combinational", "negative_unate"), Arc("Y", "B", "combinational", "negative_unate"))),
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
