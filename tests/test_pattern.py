import pytest

from wanfive import measure, pattern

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
    assert len(expected) == 12
    assert all(later == earlier ^ 0xFF for earlier, later in zip(expected, expected[1:]))


def test_truncated_run_fails():
    cycles = reads([0xAA, 0x55])
    table, starts = table_for(cycles, [0xAA, 0x55], {0, 1})
    cut = len(table["time"]) // 2
    short = {name: values[:cut] for name, values in table.items()}
    with pytest.raises(measure.MeasureError):
        pattern.judge(short, cycles, starts, PERIOD, VDD)
