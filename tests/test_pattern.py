
import pytest

from wanfive import harness, measure, pattern

PERIOD = 10e-9
VDD = 1.2


def table_for(cycles, words, sae_cycles):
    """A synthetic run: SAE pulses in the given cycles, DOUT steps to each word late in its cycle."""
    starts = [(index + 1) * PERIOD for index in range(len(cycles))]
    time = [0.0]
    for start in starts:
        time += [start + share * PERIOD for share in (0.1, 0.2, 0.3, 0.4, 0.6, 0.9, 0.99)]
    table = {"time": time, "v(xmacro.sae)": []}
    for when in time:
        index = int(when / PERIOD) - 1
        share = when / PERIOD - index - 1
        table["v(xmacro.sae)"].append(VDD if index in sae_cycles and 0.15 < share < 0.45 else 0.0)
    for bit in range(8):
        column, word = [], 0
        for when in time:
            index = int(when / PERIOD) - 1
            if 0 <= index < len(words) and when / PERIOD - index - 1 >= 0.3 and words[index] is not None:
                word = words[index]
            column.append(VDD if word >> bit & 1 else 0.0)
        table[f"v(dout{bit})"] = column
    return table, starts


def reads(data):
    return [(1, 0, 0, 0, word) for word in data]


def test_clean_reads_count_no_errors():
    cycles = reads([0xAA, 0x55, 0xAA])
    table, starts = table_for(cycles, [0xAA, 0x55, 0xAA], {0, 1, 2})
    assert pattern.judge(table, cycles, starts, PERIOD, VDD)[:2] == (0, 0)


def test_one_wrong_bit_is_one_error():
    cycles = reads([0xAA, 0x55, 0xAA])
    table, starts = table_for(cycles, [0xAA, 0x54, 0xAA], {0, 1, 2})
    assert pattern.judge(table, cycles, starts, PERIOD, VDD)[:2] == (1, 0)


def test_read_without_sense_pulse_loses_its_word():
    cycles = reads([0xAA, 0x55, 0xAA])
    table, starts = table_for(cycles, [0xAA, 0x55, 0xAA], {0, 2})
    assert pattern.judge(table, cycles, starts, PERIOD, VDD)[:2] == (8, 1)


def test_stale_output_is_caught_by_the_read_order():
    cycles = reads([0xAA, 0x55])
    table, starts = table_for(cycles, [0xAA, None], {0, 1})
    assert pattern.judge(table, cycles, starts, PERIOD, VDD)[0] == 8


def test_program_alternates_expected_words():
    expected = [cycle[4] for cycle in pattern.program() if cycle[0] and not cycle[1]]
    assert len(expected) == 13
    assert all(later == earlier ^ 0xFF for earlier, later in zip(expected, expected[1:]))


def test_truncated_run_fails():
    cycles = reads([0xAA, 0x55])
    table, starts = table_for(cycles, [0xAA, 0x55], {0, 1})
    cut = len(table["time"]) // 2
    short = {name: values[:cut] for name, values in table.items()}
    with pytest.raises(measure.MeasureError):
        pattern.judge(short, cycles, starts, PERIOD, VDD)


def test_array_carries_a_load_on_every_line():
    loads = [line.split() for line in pattern.array() if line.startswith("c")]
    assert len(loads) == 16 + 16 + 8 and all(words[2] == "VSS" for words in loads)
    assert pattern.array()[-1] == ".ends"


def test_schedule_wakes_from_sleep_and_reads():
    cycles, sleep, stored = pattern.schedule()
    assert len(cycles) == len(sleep)
    woken = sleep.index(0)
    assert woken == pattern.RESET_CYCLES and not any(sleep[woken:])
    assert not any(cycle[0] for cycle in cycles[:woken + 1])
    first = cycles[woken + 1]
    assert first[0] and not first[1] and first[4] == stored[first[2]]


def test_schedule_reads_each_write_in_the_next_cycle():
    cycles, _, stored = pattern.schedule()
    writes = [index for index, cycle in enumerate(cycles) if cycle[0] and cycle[1]]
    assert len(writes) == 12
    for index in writes:
        written, read = cycles[index], cycles[index + 1]
        assert read[0] and not read[1] and read[2:] == written[2:]
    words = {cycle[2:4] for cycle in cycles if cycle[0]}
    assert {0, 15} <= {row for row, _ in words} and {half for _, half in words} == {0, 1}


def test_schedule_writes_the_checkerboard_and_its_inverse_over_the_stored_word():
    cycles, _, stored = pattern.schedule()
    held = dict(stored)
    written = {True: set(), False: set()}
    for cycle in cycles:
        enable, write, row, half, data = cycle
        if enable and write:
            assert data == held.get((row, half), stored[row]) ^ 0xFF
            held[(row, half)] = data
            written[data == pattern.checkerboard(row)].add((row, half))
    assert written[True] == written[False] == set(pattern.WORDS)


def test_review_program_writes_and_reads_every_word():
    cycles, sleep, stored = pattern.review_schedule()
    writes = [cycle[2:] for cycle in cycles if cycle[0] and cycle[1]]
    reads = [cycle[2:] for cycle in cycles if cycle[0] and not cycle[1]]
    assert not any(sleep)
    assert len({(row, half) for row, half, _ in writes}) == 32 and sorted(reads) == sorted(writes)
    for bit in range(8):
        assert {data >> bit & 1 for _, _, data in writes} == {0, 1}
    for row, half, data in writes:
        assert stored[row][half] == data ^ 0xFF


def test_preset_stores_each_half_of_a_pair():
    lines = pattern.preset({3: (0x01, 0x00)})
    pulled = {line.split()[1] for line in lines}
    assert f"qb_3_{harness.column(0, 0)}" in pulled and f"q_3_{harness.column(0, 1)}" in pulled
    assert len(lines) == 16


def test_preset_pulls_each_low_node_to_the_array_ground():
    lines = pattern.preset({row: pattern.checkerboard(row) for row in range(pattern.ROWS)})
    assert len(lines) == pattern.ROWS * pattern.COLUMNS
    low = {line.split()[1] for line in lines}
    assert "q_0_0" in low and "qb_0_1" in low and "qb_1_0" in low
    assert all(line.split()[2] == "VSSC" for line in lines)


def test_access_ends_where_sleep_begins():
    cycles = [(1, 1, 0, 0, 0xAA), (0, 0, 0, 0, 0), (1, 0, 0, 0, 0xAA)]
    starts = [PERIOD, 2 * PERIOD, 3 * PERIOD]
    time = [share * PERIOD for share in (0.0, 1.0, 1.25, 1.5, 1.75, 2.0, 2.5, 3.0, 3.5, 4.0, 4.5)]
    vssc = [0.0, 0.0, 0.004, 0.004, 0.09, 0.1, 0.1, 0.002, 0.001, 0.0, 0.0]
    table = {"time": time, "v(xmacro.vssc)": vssc}
    asleep, access = pattern.vssc_levels(table, cycles, [0, 1, 0], starts, PERIOD)
    assert asleep == pytest.approx(0.1) and access == pytest.approx(0.004)


def test_vssc_outside_the_run_fails():
    cycles = [(1, 0, 0, 0, 0xAA), (0, 0, 0, 0, 0)]
    table = {"time": [0.0, 1.5 * PERIOD], "v(xmacro.vssc)": [0.0, 0.0]}
    with pytest.raises(measure.MeasureError):
        pattern.vssc_levels(table, cycles, [0, 1], [PERIOD, 2 * PERIOD], PERIOD)


def test_sleep_deck_holds_the_sequencer_asleep():
    text = pattern.sleep_deck({0: 0xAA}, 0.9, 1, "header.spice", "cells.spice")
    sources = {line.split()[1]: float(line.split()[3]) for line in text.splitlines() if line.startswith("v") and " VSS " in line}
    assert sources["SLEEP_N"] == 0 and sources["WLEN"] == 0 and sources["PRE0"] == 0 and sources["ASSIST1"] == 0
    assert sources["WEN_N0"] == sources["D_N7"] == sources["COL_N"] == sources["MODE_Q"] == 0.9


def test_settled_levels_act_in_the_operating_point_alone():
    line, = pattern.settled({"xmacro.vssc": 0.25})
    assert line.startswith("bsettle_xmacro_vssc xmacro.vssc 0 ") and "time > 0 ? 0 :" in line and "-0.25)" in line


def test_stopped_review_judges_the_reads_it_finished(tmp_path, capsys):
    cycles = reads([0xAA, 0x55, 0xAA, 0x55])
    table, _ = table_for(cycles, [0xAA, 0x54, 0xAA, 0x55], {0, 1, 2, 3})
    names = ["v(xmacro.sae)", *pattern.DOUTS]
    kept = [index for index, when in enumerate(table["time"]) if when < 3.5 * PERIOD]
    rows = [" ".join(f"{table[name][index]:.6e}" for name in ["time", *names]) for index in kept]
    (tmp_path / "pattern.txt").write_text("\n".join([" ".join(["time", *names]), *rows]) + "\n")
    pattern.stopped(tmp_path, names, cycles, VDD, 0)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert printed["reads_done"] == "2" and printed["bit_errors"] == "1" and printed["reads_without_sae"] == "0"
