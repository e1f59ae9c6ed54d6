import pytest

from heskew.arcs import CELLS, ArcState, Function, FunctionError, arc_states, cell_arcs

COUNTS = {
    "sky130_fd_sc_hd__inv_8": 1,
    "sky130_fd_sc_hd__nand3_2": 3,
    "sky130_fd_sc_hd__a21oi_1": 5,
    "sky130_fd_sc_hd__xnor2_1": 4,
    "sky130_fd_sc_hd__mux2i_1": 6,
    "sky130_fd_sc_hd__fa_1": 18,
}
MAPPING = {"sky130_fd_sc_hd__nand2_1": 2, "sky130_fd_sc_hd__buf_1": 1}


@pytest.mark.parametrize("cell", sorted(COUNTS | MAPPING))
def test_arc_state_counts(cell):
    assert len(cell_arcs(cell)) == (COUNTS | MAPPING)[cell]


def test_totals():
    states = [state for cell in COUNTS for state in cell_arcs(cell)]
    assert len(states) == 37
    assert len(states) * 2 == 74
    assert len(states) + sum(len(cell_arcs(cell)) for cell in MAPPING) == 40
    assert sorted(CELLS) == sorted(COUNTS | MAPPING)


def test_pairs_per_cell():
    pairs = lambda cell: sorted({(s.related_pin, s.pin) for s in cell_arcs(cell)})
    assert pairs("sky130_fd_sc_hd__fa_1") == [(p, o) for p in ("A", "B", "CIN") for o in ("COUT", "SUM")]
    per_pair = {}
    for state in cell_arcs("sky130_fd_sc_hd__fa_1"):
        per_pair[state.related_pin, state.pin] = per_pair.get((state.related_pin, state.pin), 0) + 1
    assert all(per_pair[pin, "COUT"] == 2 and per_pair[pin, "SUM"] == 4 for pin in ("A", "B", "CIN"))
    a21oi = {}
    for state in cell_arcs("sky130_fd_sc_hd__a21oi_1"):
        a21oi[state.related_pin] = a21oi.get(state.related_pin, 0) + 1
    assert a21oi == {"A1": 1, "A2": 1, "B1": 3}


def test_senses_and_when():
    nand = {s.related_pin: s for s in cell_arcs("sky130_fd_sc_hd__nand3_2")}
    assert nand["A"].when == "B&C" and nand["A"].timing_sense == "negative_unate"
    xnor = {(s.related_pin, s.when): s.timing_sense for s in cell_arcs("sky130_fd_sc_hd__xnor2_1")}
    assert xnor == {("A", "!B"): "negative_unate", ("A", "B"): "positive_unate",
                    ("B", "!A"): "negative_unate", ("B", "A"): "positive_unate"}
    fa = [s for s in cell_arcs("sky130_fd_sc_hd__fa_1") if s.related_pin == "CIN" and s.pin == "SUM"]
    assert {s.when for s in fa} == {"!A&!B", "!A&B", "A&!B", "A&B"}
    assert {s.when: s.timing_sense for s in fa}["A&!B"] == "negative_unate"
    mux = [s for s in cell_arcs("sky130_fd_sc_hd__mux2i_1") if s.related_pin == "S"]
    assert {s.when: s.timing_sense for s in mux} == {"A0&!A1": "positive_unate", "!A0&A1": "negative_unate"}


def test_when_fixes_every_side_input_and_states_are_disjoint():
    for cell, (inputs, _) in CELLS.items():
        states = cell_arcs(cell)
        for state in states:
            assert sorted(name for name, _ in state.side) == sorted(set(inputs) - {state.related_pin})
        keys = [(s.related_pin, s.pin, s.when) for s in states]
        assert len(keys) == len(set(keys))


def test_inverter_has_no_when():
    (state,) = cell_arcs("sky130_fd_sc_hd__inv_8")
    assert state.when == "" and state.timing_sense == "negative_unate"
    assert state.output_edge("rise") == "fall"


def test_function_precedence():
    assert Function("A^B&C")({"A": 1, "B": 1, "C": 0}) == 0
    assert Function("A|B&C")({"A": 0, "B": 1, "C": 0}) == 0
    assert Function("!A'")({"A": 1}) == 1
    assert Function("(A+B)*C")({"A": 1, "B": 0, "C": 1}) == 1


@pytest.mark.parametrize("text", ["", "A&", "(A|B", "A $ B", "A B)"])
def test_garbled_function_fails(text):
    with pytest.raises(FunctionError):
        Function(text)


def test_unknown_pin_and_cell_fail():
    with pytest.raises(FunctionError):
        arc_states(("A",), {"Y": "A&B"})
    with pytest.raises(FunctionError):
        cell_arcs("sky130_fd_sc_hd__nor2_1")
    with pytest.raises(FunctionError):
        Function("A&B")({"A": 1})


def test_constant_pair_has_no_arc():
    assert arc_states(("A", "B"), {"Y": "A"}) == [ArcState("", "A", "Y", "positive_unate", (("B", 0),)),
                                                    ArcState("", "A", "Y", "positive_unate", (("B", 1),))]
