import os

import pytest

from heskew import ngspice
from heskew.ngspice import DeckError, LibraryError, measure_names, offending_lines, parse_measures

HEADER = "Measurements for Transient Analysis"
GOOD = "dly                 =  7.344776e-10 targ=  2.234478e-09 trig=  1.500000e-09"
FAILED = ".meas tran never trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1 failed!"

RC_DECK = """* rc ramp
v1 in 0 pwl(0 0 1n 0 2n 1 10n 1)
r1 in out 1k
c1 out 0 1p
.meas tran dly trig v(in) val=0.5 rise=1 targ v(out) val=0.5 rise=1
.meas tran never trig v(in) val=0.5 rise=1 targ v(out) val=2 rise=1
.tran 10p 10n
.end
"""

KIT = "/opt/pdk/sky130A"
INVERTER_DECK = f"""* sky130 inverter
.lib {KIT}/libs.tech/combined/sky130.lib.spice tt
.include {KIT}/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.temp 25
.options klu method=gear reltol=1e-3
vpwr vpwr 0 1.8
vgnd vgnd 0 0
va a 0 pwl(0 0 100p 0 200p 1.8 2n 1.8)
x1 a vgnd vgnd vpwr vpwr y sky130_fd_sc_hd__inv_1
cl y 0 5f
.meas tran tphl trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1
.meas tran tf trig v(y) val=1.44 fall=1 targ v(y) val=0.36 fall=1
.tran 1p 2n
.end
"""


# Measurement parser

def test_parse_good_line():
    assert parse_measures([HEADER, GOOD], ["dly"]) == {"dly": 7.344776e-10}


def test_parse_long_name_without_space():
    line = "delay_12_fall_of_output=  4.362601e-11 targ=  1.936260e-10 trig=  1.500000e-10"
    assert parse_measures([HEADER, line], ["delay_12_fall_of_output"]) == {
        "delay_12_fall_of_output": 4.362601e-11
    }


def test_parse_failed_line_without_crossing():
    lines = [HEADER, "out of interval", FAILED, GOOD]
    assert parse_measures(lines, ["dly", "never"]) == {"dly": 7.344776e-10, "never": None}


def test_parse_failed_line_for_another_reason():
    lines = [HEADER, "no such vector as 'v(nosuch)'", FAILED]
    with pytest.raises(DeckError, match="no such vector"):
        parse_measures(lines, ["never"])


def test_parse_failed_line_without_reason():
    with pytest.raises(DeckError, match="no reason"):
        parse_measures([HEADER, FAILED], ["never"])


@pytest.mark.parametrize("line", [
    "dly = ",
    "dly = 1.2.3e-9",
    "dly = nan",
    "dly =  7.344776e-10 targ=  2.2.34e-09 trig=  1.500000e-09",
])
def test_parse_garbled_line(line):
    with pytest.raises(DeckError, match="unparsed"):
        parse_measures([HEADER, line], ["dly"])


def test_parse_missing_name():
    with pytest.raises(DeckError, match="no result printed for measurement tphl"):
        parse_measures([HEADER, GOOD], ["dly", "tphl"])


def test_parse_unexpected_name():
    with pytest.raises(DeckError, match="not in the deck"):
        parse_measures([HEADER, GOOD], ["tphl"])


def test_parse_repeated_name():
    with pytest.raises(DeckError, match="twice"):
        parse_measures([HEADER, GOOD, GOOD], ["dly"])


def test_parse_stray_line():
    with pytest.raises(DeckError, match="unparsed measurement output"):
        parse_measures([HEADER, "doAnalyses: something odd", GOOD], ["dly"])


def test_parse_without_header():
    with pytest.raises(DeckError, match="no measurement results"):
        parse_measures(["No. of Data Rows : 1014"], ["dly"])


def test_measure_names_lower_case():
    text = ".MEAS TRAN Tphl trig v(a) val=0.9 rise=1 targ v(y) val=0.9 fall=1\n" \
           ".measure tran tf when v(y)=0.5\n"
    assert measure_names(text) == ["tphl", "tf"]


def test_measure_names_refuse_repeats_and_stubs():
    with pytest.raises(DeckError, match="twice"):
        measure_names(".meas tran a when v(y)=1\n.meas tran A when v(y)=2\n")
    with pytest.raises(DeckError, match="incomplete"):
        measure_names(".meas tran a\n")


# Output screening

def test_known_lines_pass():
    lines = [
        ("stdout", "Note: Compatibility modes selected: hs a"),
        ("stdout", "Circuit: * rc"),
        ("stdout", "Doing analysis at TEMP = 25.000000 and TNOM = 27.000000"),
        ("stdout", "y                                          1.8"),
        ("", " Reference value :  0.00000e+00"),
        ("stdout", "No. of Data Rows : 2014"),
        ("stdout", "Note: Starting dynamic gmin stepping"),
        ("stdout", "Note: Dynamic gmin stepping completed"),
    ]
    assert offending_lines(lines) == []


def test_warnings_errors_and_strangers_flagged():
    lines = [
        ("stderr", "Warning : voltage source v1 has non-increasing PWL time points."),
        ("stderr", "Error: unknown subckt: x1 in out nosuch"),
        ("stdout", "error_node                                 0"),
        ("stderr", "run simulation not started"),
        ("stderr", "Warning: Dynamic gmin stepping failed"),
        ("stdout", "Note: Starting true gmin stepping"),
    ]
    assert offending_lines(lines) == [text for _, text in lines]


def test_flagged_words_inside_results():
    lines = [("stdout", HEADER), ("stdout", GOOD), ("stderr", "Error: no scale vector.")]
    assert offending_lines(lines, measurements=True) == ["Error: no scale vector."]


# Library loading

def test_library_path_from_environment(monkeypatch):
    monkeypatch.setenv("HESKEW_LIBNGSPICE", "/nonexistent/libngspice.so")
    assert ngspice.library_path() == "/nonexistent/libngspice.so"


def test_missing_library_fails(monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    with pytest.raises(LibraryError, match="HESKEW_LIBNGSPICE"):
        ngspice.load_library("/nonexistent/libngspice.so")


# Engine

def test_rc_deck_measures():
    outcome = ngspice.run_deck(RC_DECK)
    assert set(outcome.measures) == {"dly", "never"}
    assert outcome.measures["never"] is None
    assert outcome.measures["dly"] > 0
    assert outcome.load_seconds >= 0 and outcome.run_seconds > 0
    assert outcome.rss_mb > 0


def test_engine_serves_many_decks():
    first = ngspice.run_deck(RC_DECK).measures
    for _ in range(5):
        assert ngspice.run_deck(RC_DECK).measures == first


def test_non_increasing_pwl_fails():
    deck = RC_DECK.replace("pwl(0 0 1n 0 2n 1 10n 1)", "pwl(0 0 1n 0 2n 1 1.5n 0 10n 0)")
    with pytest.raises(DeckError, match="non-increasing PWL time points"):
        ngspice.run_deck(deck)
    assert ngspice.run_deck(RC_DECK).measures["dly"] > 0


def test_measurement_on_missing_node_fails():
    deck = RC_DECK.replace("targ v(out) val=2", "targ v(nosuch) val=2")
    with pytest.raises(DeckError, match="no such vector"):
        ngspice.run_deck(deck)


# Timepoint limit

RUNAWAY_DECK = RC_DECK.replace(".tran 10p 10n", ".tran 10p 10m")


def data_rows(outcome):
    rows = [text for _, text in outcome.lines if text.startswith("No. of Data Rows")]
    assert len(rows) == 1, rows
    return int(rows[0].split(":")[1])


def test_runaway_deck_stops_at_the_default_limit():
    with pytest.raises(DeckError, match=f"stopped the deck after {ngspice.TIMEPOINT_LIMIT} timepoints"):
        ngspice.run_deck(RUNAWAY_DECK)


def test_runaway_deck_stops_at_a_given_limit():
    with pytest.raises(DeckError, match="stopped the deck after 2000 timepoints"):
        ngspice.engine().run(RUNAWAY_DECK, timepoint_limit=2000)


def test_limit_just_above_the_need_passes():
    current = ngspice.engine()
    reference = current.run(RC_DECK)
    need = data_rows(reference)
    with pytest.raises(DeckError, match=f"stopped the deck after {need} timepoints"):
        current.run(RC_DECK, timepoint_limit=need)
    assert current.run(RC_DECK, timepoint_limit=need + 1).measures == reference.measures


# A limit met on the last timepoint leaves a pause request behind in ngspice
@pytest.mark.parametrize("where", ["midway", "on the last timepoint"])
def test_normal_deck_after_a_stopped_one(where):
    current = ngspice.engine()
    reference = current.run(RC_DECK)
    limit = 500 if where == "midway" else data_rows(reference)
    with pytest.raises(DeckError, match="stopped the deck"):
        current.run(RC_DECK, timepoint_limit=limit)
    again = current.run(RC_DECK)
    assert again.measures == reference.measures
    assert data_rows(again) == data_rows(reference)


def test_bad_limit_refused():
    for limit in (0, -5, 2.5, True):
        with pytest.raises(ValueError, match="timepoint limit"):
            ngspice.engine().run(RC_DECK, timepoint_limit=limit)


def test_lost_compatibility_mode_fails():
    current = ngspice.engine()
    current.command("set ngbehavior=ps")
    try:
        with pytest.raises(DeckError, match="hs a"):
            current.run(RC_DECK)
    finally:
        current.command("set ngbehavior=hsa")
    assert current.run(RC_DECK).measures["dly"] > 0


def test_second_engine_refused():
    ngspice.engine()
    with pytest.raises(LibraryError, match="already started"):
        ngspice.NgSpice()


def test_settings_are_sent():
    assert ngspice.SETTINGS == (
        "set num_threads=1", "set ngbehavior=hsa", "set ng_nomodcheck", "set numdgt=10",
    )
    ngspice.engine()
    assert os.environ["OMP_NUM_THREADS"] == "1"


@pytest.mark.slow
def test_sky130_inverter_runs_clean():
    outcome = ngspice.run_deck(INVERTER_DECK)
    assert outcome.measures["tphl"] > 0
    assert outcome.measures["tf"] > 0
    assert offending_lines(outcome.lines, measurements=True) == []
    texts = [text for _, text in outcome.lines]
    assert any(text.startswith("option SCALE") for text in texts)
    assert "Using KLU as Direct Linear Solver" in texts
