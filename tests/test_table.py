import cmath
import math
from pathlib import Path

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
