import pytest

from alder import cells

DFF = cells.KINDS["DFFHQNx2"]
LATCH = cells.KINDS["DHLx1"]
LOW_LATCH = cells.KINDS["DLLx1"]
GATE = cells.KINDS["ICGx3"]
SCAN = cells.KINDS["SDFHx1"]
ASYNC = cells.KINDS["DFFASRHQNx1"]
INVERTER = cells.KINDS["INVx1"]
BUFFER = cells.KINDS["BUFx2"]
NAND = cells.KINDS["NAND2xp5"]
SEQUENTIAL = [kind for kind in cells.KINDS.values() if kind.sequential]


def keys(kind, pin):
    return {entry.key: (entry.sense, entry.follows) for entry in kind.holding_states(pin)}


# HOLDING STATES

def test_inverter_has_two_and_its_output_follows():
    assert keys(INVERTER, "A") == {"A=0": ("rise", True), "A=1": ("fall", True)}


def test_latch_d_includes_clock_high_where_q_follows():
    assert keys(LATCH, "D") == {
        "CLK=0 D=0 Q=0": ("rise", False), "CLK=0 D=0 Q=1": ("rise", False),
        "CLK=0 D=1 Q=0": ("fall", False), "CLK=0 D=1 Q=1": ("fall", False),
        "CLK=1 D=0 Q=0": ("rise", True), "CLK=1 D=1 Q=1": ("fall", True)}


def test_latch_enable_toggle_that_writes_is_excluded():
    # CLK up with D unequal to Q would store D
    assert keys(LATCH, "CLK") == {
        "CLK=0 D=0 Q=0": ("rise", False), "CLK=0 D=1 Q=1": ("rise", False),
        "CLK=1 D=0 Q=0": ("fall", False), "CLK=1 D=1 Q=1": ("fall", False)}


def test_flop_d_in_every_state():
    assert set(keys(DFF, "D")) == {state.key for state in DFF.states()}
    assert not any(follows for _, follows in keys(DFF, "D").values())


def test_flop_clock_toggle_with_d_unequal_to_stored_value_is_excluded():
    # QN shows IQN, so the stored value IQ is !QN and D unequal to it means D == QN
    held = keys(DFF, "CLK")
    assert held == {"CLK=0 D=0 QN=1": ("rise", False), "CLK=0 D=1 QN=0": ("rise", False),
                    "CLK=1 D=0 QN=1": ("fall", False), "CLK=1 D=1 QN=0": ("fall", False)}
    for clock in (0, 1):
        for data in (0, 1):
            assert f"CLK={clock} D={data} QN={data}" not in held


def test_holding_refuses_a_state_the_cell_cannot_hold():
    assert DFF.holding("CLK", CLK=0, D=1, QN=0).sense == "rise"
    with pytest.raises(ValueError, match="without writing"):
        DFF.holding("CLK", CLK=0, D=1, QN=1)
    with pytest.raises(ValueError, match="cannot hold"):
        LATCH.holding("D", CLK=1, D=1, Q=0)
    with pytest.raises(ValueError, match="no input"):
        DFF.holding_states("QN")


def test_every_holding_state_pairs_with_its_flip():
    for kind in cells.KINDS.values():
        for pin in kind.inputs:
            states = {entry.state for entry in kind.holding_states(pin)}
            for entry in kind.holding_states(pin):
                away = cells.State(tuple(kind.flipped(entry.state.as_dict(), pin).items()))
                assert away in states, (kind.name, pin, entry.key)


# WRITE SEQUENCES AGAINST THE NEXT-STATE RULE
# The writers and next_stored are written apart; each must agree with the other
# from either stored value at power-up.

@pytest.mark.parametrize("kind", SEQUENTIAL, ids=lambda kind: kind.name)
def test_write_sequences_follow_the_next_state_rule(kind):
    for state in kind.states():
        sequence = kind.sequence(state)
        for start in (0, 1):
            stored = start
            previous = dict(sequence.vectors[0], **{kind.observe: stored})
            seen = []
            for vector in sequence.vectors:
                stored = kind.next_stored(previous, vector)
                previous = dict(vector, **{kind.observe: stored})
                seen.append(stored)
            if sequence.complement_end is not None:
                assert seen[sequence.complement_end] == sequence.complement_level, (state.key, start)
            assert seen[sequence.target_end] == sequence.target_level, (state.key, start)
            assert previous == state.as_dict(), (state.key, start)


# STATES OF EACH KIND

def test_state_counts_of_every_kind():
    counts = {name: len(kind.states()) for name, kind in cells.KINDS.items()}
    assert counts == {"DFFHQNx2": 8, "DHLx1": 6, "DLLx1": 6, "ICGx3": 12, "SDFHx1": 32,
                      "DFFASRHQNx1": 20, "INVx1": 2, "BUFx2": 2, "NAND2xp5": 4}
    assert sum(counts[name] for name in counts if cells.KINDS[name].sequential) == 84


def test_low_latch_is_transparent_with_clock_low():
    keys = {state.key for state in LOW_LATCH.states()}
    assert keys == {"CLK=0 D=0 Q=0", "CLK=0 D=1 Q=1", "CLK=1 D=0 Q=0", "CLK=1 D=0 Q=1",
                    "CLK=1 D=1 Q=0", "CLK=1 D=1 Q=1"}
    with pytest.raises(ValueError, match="cannot hold"):
        LOW_LATCH.state(CLK=0, D=1, Q=0)


def test_clock_gate_output_is_low_with_clock_low():
    for state in GATE.states():
        levels = state.as_dict()
        assert levels["CLK"] or not levels["GCLK"]
    assert len([s for s in GATE.states() if s.as_dict()["CLK"]]) == 8
    with pytest.raises(ValueError, match="cannot hold"):
        GATE.state(CLK=0, ENA=1, SE=0, GCLK=1)


def test_scan_flop_holds_every_assignment():
    assert len({state.key for state in SCAN.states()}) == 2 ** 5


def test_asserted_set_or_reset_forces_the_stored_value():
    states = {state.key for state in ASYNC.states()}
    for clock in (0, 1):
        for data in (0, 1):
            assert f"CLK={clock} D={data} RESETN=0 SETN=1 QN=1" in states
            assert f"CLK={clock} D={data} RESETN=0 SETN=1 QN=0" not in states
            assert f"CLK={clock} D={data} RESETN=1 SETN=0 QN=0" in states
            assert f"CLK={clock} D={data} RESETN=1 SETN=0 QN=1" not in states
            # with both low the cell holds QN low, as our runs read it
            assert f"CLK={clock} D={data} RESETN=0 SETN=0 QN=0" in states
            assert f"CLK={clock} D={data} RESETN=0 SETN=0 QN=1" not in states
    with pytest.raises(ValueError, match="cannot hold"):
        ASYNC.state(CLK=0, D=0, RESETN=0, SETN=1, QN=0)


def test_combinational_outputs():
    assert [BUFFER.output_level(state, "Y") for state in BUFFER.states()] == [0, 1]
    assert [NAND.output_level(state, "Y") for state in NAND.states()] == [1, 1, 1, 0]
    with pytest.raises(ValueError, match="cannot hold"):
        NAND.state(A=1)


# HOLDING STATES OF THE NEW KINDS

def test_low_latch_enable_toggle_that_writes_is_excluded():
    assert keys(LOW_LATCH, "CLK") == {
        "CLK=0 D=0 Q=0": ("rise", False), "CLK=0 D=1 Q=1": ("rise", False),
        "CLK=1 D=0 Q=0": ("fall", False), "CLK=1 D=1 Q=1": ("fall", False)}
    following = {key for key, (_, follows) in keys(LOW_LATCH, "D").items() if follows}
    assert following == {"CLK=0 D=0 Q=0", "CLK=0 D=1 Q=1"}


def test_clock_gate_clock_holds_only_where_the_latch_keeps_its_value():
    held = keys(GATE, "CLK")
    assert len(held) == 8
    # with CLK high, a toggle through low loads ENA | SE, so GCLK must equal it
    for key in held:
        levels = dict(item.split("=") for item in key.split())
        if levels["CLK"] == "1":
            assert int(levels["GCLK"]) == (int(levels["ENA"]) | int(levels["SE"])), key
    assert held["CLK=0 ENA=1 SE=0 GCLK=0"] == ("rise", True)
    assert held["CLK=0 ENA=0 SE=0 GCLK=0"] == ("rise", False)
    with pytest.raises(ValueError, match="without writing"):
        GATE.holding("CLK", CLK=1, ENA=1, SE=0, GCLK=0)


def test_clock_gate_enable_moves_the_transparent_latch_only():
    held = keys(GATE, "ENA")
    assert len(held) == 12
    # IQ follows ENA with CLK low and SE low, and GCLK stays low
    assert held["CLK=0 ENA=0 SE=0 GCLK=0"] == ("rise", True)
    assert held["CLK=0 ENA=0 SE=1 GCLK=0"] == ("rise", False)
    assert held["CLK=1 ENA=0 SE=0 GCLK=0"] == ("rise", False)


def test_scan_flop_clock_holds_where_the_selected_input_keeps_the_value():
    held = keys(SCAN, "CLK")
    assert len(held) == 16
    for key in held:
        levels = {pin: int(level) for pin, level in (item.split("=") for item in key.split())}
        selected = levels["SI"] if levels["SE"] else levels["D"]
        assert levels["QN"] == 1 - selected, key
    for pin in ("SE", "D", "SI"):
        assert len(keys(SCAN, pin)) == 32


def test_asynchronous_pins_hold_only_where_they_write_nothing():
    reset = keys(ASYNC, "RESETN")
    assert len(reset) == 16
    assert "CLK=0 D=0 RESETN=1 SETN=1 QN=0" not in reset
    assert reset["CLK=0 D=0 RESETN=1 SETN=1 QN=1"] == ("fall", False)
    set_ = keys(ASYNC, "SETN")
    assert "CLK=0 D=0 RESETN=1 SETN=1 QN=1" not in set_
    assert set_["CLK=0 D=0 RESETN=1 SETN=1 QN=0"] == ("fall", False)
    with pytest.raises(ValueError, match="without writing"):
        ASYNC.holding("RESETN", CLK=0, D=0, RESETN=1, SETN=1, QN=0)
    assert len(keys(ASYNC, "CLK")) == 16
    assert len(keys(ASYNC, "D")) == 20


def test_combinational_inputs_hold_in_every_state():
    assert keys(BUFFER, "A") == {"A=0": ("rise", True), "A=1": ("fall", True)}
    assert keys(NAND, "A") == {"A=0 B=0": ("rise", False), "A=0 B=1": ("rise", True),
                               "A=1 B=0": ("fall", False), "A=1 B=1": ("fall", True)}


# CLOCK-GATE WRITES
# A target IQ = 0 never moves GCLK, so the write carries no trigger and the
# two levels, read with CLK high, prove it.

def test_clock_gate_writes_end_with_clock_high():
    for state in GATE.states():
        sequence = GATE.sequence(state)
        assert sequence.vectors[sequence.complement_end]["CLK"] == 1
        assert sequence.vectors[sequence.target_end]["CLK"] == 1
        stored = GATE.internal_rule(state.as_dict())
        assert sequence.target_level == stored
        assert (sequence.trigger is None) == (stored == 0), state.key
        assert sequence.final_level == state.as_dict()["GCLK"]


def test_asynchronous_writes_move_the_asserted_pin():
    for state in ASYNC.states():
        levels = state.as_dict()
        sequence = ASYNC.sequence(state)
        pin, sense, vector = sequence.trigger
        if levels["RESETN"] and levels["SETN"]:
            assert (pin, sense) == ("CLK", "rise")
        else:
            assert levels[pin] == 0 and sense == "fall"
            assert sequence.vectors[vector - 1][pin] == 1 and sequence.vectors[vector][pin] == 0


# LIBERTY GROUPS

def test_clear_preset_values_follow_the_stored_value_with_both_pins_low():
    group = ASYNC.liberty_groups
    assert 'clear : "!SETN"' in group and 'preset : "!RESETN"' in group
    assert "clear_preset_var1 : L;" in group
    assert "clear_preset_var2 : H;" in group
