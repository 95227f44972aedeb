import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gen_array  # noqa: E402
import gen_decks  # noqa: E402
from wanfive import harness  # noqa: E402


def test_read_words_and_critical_columns_are_drawn():
    for (row, half), _ in harness.READS.items():
        assert all(gen_array.drawn(row, harness.column(bit, half)) for bit in range(harness.BITS))
        column = harness.column(harness.CRITICAL_BIT, half)
        assert all(gen_array.drawn(other, column) for other in range(gen_array.ROWS))


def test_far_corner_is_the_critical_bit():
    far = next(iter(harness.READS))
    assert harness.column(harness.CRITICAL_BIT, far[1]) == gen_array.COLUMNS - 1


def test_power_words_are_drawn():
    for row, half, _ in gen_decks.POWER_WORDS:
        assert all(gen_array.drawn(row, harness.column(bit, half)) for bit in range(harness.BITS))


def test_every_load_tile_is_defined():
    loads = (ROOT / "spice" / "array_tile_load.spice").read_text()
    ports = re.search(r"^\.subckt array_tile_load ((?:\S+ )*\S+)$", loads, re.MULTILINE)
    used = re.findall(r"^xtile_\S+ (.*) array_tile_load$", gen_array.critical(), re.MULTILINE)
    assert ports and used
    assert all(len(nets.split()) == len(ports.group(1).split()) for nets in used)


def test_presets_name_drawn_tiles():
    drawn_tiles = set(re.findall(r"^(xtile_\d+_\d+) .* (?:array_tile|array_end_bottom|array_end_top)$", gen_array.critical(), re.MULTILINE))
    for deck in (gen_decks.access(), gen_decks.power()):
        nodes = re.findall(r"^bset_\S+ xmacro\.xarray\.(xtile_\d+_\d+)\.", deck, re.MULTILINE)
        assert nodes and set(nodes) <= drawn_tiles


def test_load_levels_known_answers():
    # Row 15 on half 1 reads 0x55 and row 0 on half 0 reads 0xAA; the other cells of a read column
    # hold the complement. Column 15 is bit 7 on half 1, column 13 bit 7 on half 0, column 0 bit 0 on half 0.
    assert gen_array.stored(15, 15) == 0
    assert gen_array.stored(7, 15) == 1
    assert gen_array.stored(0, 13) == 1
    assert gen_array.stored(7, 13) == 0
    assert gen_array.stored(0, 0) == 0
    assert gen_array.stored(7, 0) == 1


def test_load_tile_levels_name_the_pair_supply():
    line = next(line for line in gen_array.critical().splitlines() if line.startswith("xtile_1_0 "))
    assert line.split()[-3:] == ["VCELL0", "VSSC", "array_tile_load"]
