import cmath
import math
from pathlib import Path

import pytest

from ammvec import table

ROOT = Path(__file__).resolve().parents[1]


def test_every_code_lands_within_a_degree_of_its_target():
    for code in range(table.STATES):
        angle = math.degrees(cmath.phase(table.vector(code)))
        error = (angle - table.target_deg(code) + 180) % 360 - 180
        assert abs(error) < 1.0, code


def test_phase_convention_for_the_cardinal_and_diagonal_codes():
    assert table.weights(0) == (15, 0)
    assert table.weights(8) == (0, -15)
    assert table.weights(16) == (-15, 0)
    assert table.weights(24) == (0, 15)
    assert table.weights(4) == (11, -11)


def test_each_cell_has_exactly_one_path_on():
    for code in range(table.STATES):
        enables = table.enables(code)
        for channel in "iq":
            for bit in range(4):
                assert sum(enables[f"en_{kind}_{channel}{bit}"] for kind in ("st", "cr", "bl")) == 1


def test_committed_spice_vectors_are_current():
    assert (ROOT / "benches" / "include" / "codes.spice").read_text() == table.spice_vectors()


def test_six_bit_table_keeps_the_five_bit_codes_and_its_window():
    for code in range(table.STATES):
        assert table.weights(table.Fine(2 * code)) == table.weights(code)
    for index in range(1, table.FINE_STATES, 2):
        magnitude = abs(table.vector(table.Fine(index)))
        assert 15 * 10 ** (-0.5 / 20) <= magnitude <= 15 * 10 ** (0.5 / 20), index
        angle = math.degrees(cmath.phase(table.vector(table.Fine(index))))
        error = (angle - table.target_deg(table.Fine(index)) + 180) % 360 - 180
        assert abs(error) < 2.0, index


def test_mute_bleeds_every_cell():
    enables = table.enables(table.MUTE)
    assert all(enables[name] == (1 if "_bl_" in name else 0) for name in table.ENABLE_NAMES)


def test_indices_outside_the_table_are_refused():
    with pytest.raises(ValueError):
        table.weights(table.Fine(64))
    with pytest.raises(ValueError):
        table.weights(32)


def test_datasheet_carries_the_generated_six_bit_table():
    assert table.markdown_6bit() in (ROOT / "doc" / "datasheet.md").read_text()
