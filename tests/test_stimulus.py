"""The bench stimulus writer: edge shapes and sequence checks."""
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import write_stimulus as ws  # noqa: E402


def points(pwl_text):
    words = pwl_text.split()
    return [(float(words[i]), words[i + 1]) for i in range(0, len(words), 2)]


def test_single_piece_edge_keeps_two_points():
    assert ws.edge_words(1e-6, 0, 1) == ["1.0000000e-06 0", "1.0010000e-06 {vdd}"]


def test_fine_edge_is_the_same_ramp_in_four_pieces_and_held():
    words = ws.edge_words(1e-6, 1, 0, 4, 4, ws.EDGE)
    assert len(words) == 9
    times = [float(word.split()[0]) for word in words]
    assert times[0] == pytest.approx(1e-6) and times[4] == pytest.approx(1e-6 + ws.EDGE)
    assert times[-1] == pytest.approx(1e-6 + 2 * ws.EDGE)
    assert [word.split()[1] for word in words[:5]] == ["{vdd}", "{0.75*vdd}", "{0.5*vdd}", "{0.25*vdd}", "0"]
    assert all(word.endswith(" 0") for word in words[4:])


def test_en_edge_is_finer_and_held_longer():
    sequence = ws.Sequence()
    sequence.fine = True
    words = sequence.edge(1e-6, 0, 1, "EN")
    assert len(words) == ws.EN_STEPS + 1 + ws.EN_HOLD
    assert float(words[-1].split()[0]) == pytest.approx(1e-6 + ws.EDGE + ws.EN_HOLD_TIME)


@pytest.mark.parametrize("bench, steps", [("fullscale", 4), ("codes", 1)])
def test_benches_get_their_edges_and_times_rise(bench, steps):
    text, sequence = ws.stimulus_netlist(bench)
    assert sequence.fine == (steps > 1)
    clock = next(line for line in text.splitlines() if line.startswith("VCLK"))
    pairs = points(clock[clock.index("(") + 1:clock.rindex(")")])
    times = [time for time, _ in pairs]
    assert all(after > before for before, after in zip(times, times[1:]))
    rising = [i for i, (time, value) in enumerate(pairs) if value == "{vdd}" and pairs[i - 1][1] != "{vdd}"]
    assert rising, "no rising clock edge"
    assert pairs[rising[0]][0] - pairs[rising[0] - steps][0] == pytest.approx(ws.EDGE)


def test_overlapping_edges_are_refused():
    sequence = ws.Sequence()
    sequence.fine = True
    sequence.set("START", 1, 1e-6)
    sequence.set("START", 0, 1e-6 + 1.5e-9)
    with pytest.raises(ValueError, match="overlap"):
        sequence.pwl("START")


def test_dnl_writes_each_row_then_turns_rows_on_in_order():
    text, stop = ws.dnl_netlist()
    assert stop == pytest.approx(17 * ws.DNL_STEP)
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("V")}
    assert sorted(sources) == sorted([f"VWL{row}" for row in range(16)] + [f"VX{row}" for row in range(16)])
    first_on = []
    for row in range(16):
        pairs = points(sources[f"VX{row}"][sources[f"VX{row}"].index("(") + 1:-1])
        first_on.append(next(time for time, value in pairs if value == "{vdd}"))
        assert pairs[-1][1] == "{vdd}"
    assert first_on == sorted(first_on)
    assert first_on[0] == pytest.approx(ws.DNL_STEP + ws.EDGE)
    wordline = points(sources["VWL3"][sources["VWL3"].index("(") + 1:-1])
    assert wordline[-1][1] == "0" and wordline[-1][0] < first_on[0]


def test_inl_front_end_windows_match_the_controller():
    text, stop = ws.inl_netlist()
    sources = {line.split()[0]: line for line in text.splitlines() if line.startswith("V")}
    integ_n = points(sources["VINTEG"][sources["VINTEG"].index("(") + 1:-1])
    falls = [time for (time, value), (_, before) in zip(integ_n[1:], integ_n) if value == "0" and before == "{vdd}"]
    rises = [time for (time, value), (_, before) in zip(integ_n[1:], integ_n) if value == "{vdd}" and before == "0"]
    assert len(falls) == len(rises) == 17
    widths = [rise - fall for fall, rise in zip(falls, rises)]
    assert widths == pytest.approx([ws.INTEGRATE_CLOCKS * ws.PERIOD] * 17)

    # row 15 is on only in the last conversion, from LEAD before its SETTLE
    row15 = points(sources["VX15"][sources["VX15"].index("(") + 1:-1])
    first_on = next(time for time, value in row15 if value == "{vdd}")
    integ_start = falls[-1] - ws.EDGE
    assert integ_start - first_on == pytest.approx(ws.SETTLE_CLOCKS * ws.PERIOD + ws.LEAD - ws.EDGE)
    assert row15[-1][1] == "0" and stop > row15[-1][0]


def test_inl_row_zero_stays_off_in_the_first_conversion():
    text, _ = ws.inl_netlist()
    row0 = next(line for line in text.splitlines() if line.startswith("VX0 "))
    pairs = points(row0[row0.index("(") + 1:-1])
    assert pairs[0] == (0.0, "0")
    assert pairs[1][0] > ws.INL_FIRST_START + ws.SETTLE_CLOCKS * ws.PERIOD


@pytest.mark.parametrize("bench", ["codes", "hold", "column_mismatch"])
def test_decks_read_back_the_pattern_written_last(bench):
    print(f"{bench}: the deck's written patterns follow the stimulus's writes")
    deck = open(os.path.join(os.path.dirname(__file__), "..", "benches", f"{bench}.sp")).read()
    line = next(line for line in deck.splitlines() if line.startswith("compose written values"))
    written = [int(word) for word in line.split()[3:]]
    sequence = ws.SEQUENCES[bench]()
    assert written == [sequence.held[0]] + sequence.held


def test_codes_rewrites_the_complement_with_the_pattern():
    sequence = ws.codes_sequence()
    assert sequence.held == [ws.WEIGHTS] * 4 + [0xFFFF]
