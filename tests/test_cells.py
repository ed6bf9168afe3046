import pytest

from alder import cells

DFF = cells.KINDS["DFFHQNx2"]
LATCH = cells.KINDS["DHLx1"]
INVERTER = cells.KINDS["INVx1"]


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

@pytest.mark.parametrize("kind", [DFF, LATCH], ids=lambda kind: kind.name)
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
