import pytest

from ammvec import function


def test_phase_bits_change_half_a_clock_before_their_capture_edge():
    source = function.bit_source("vphase2", "phase2", [0, 1, 1, 0], 1.8)
    numbers = [float(word) for word in source.split("pwl(")[1].rstrip(")").split()]
    points = list(zip(numbers[::2], numbers[1::2]))
    assert points[0] == (0, 0)
    rise, fall = points[1:3], points[3:5]
    assert rise[0][1] == 0 and rise[1][1] == 1.8 and fall[0][1] == 1.8 and fall[1][1] == 0
    assert rise[0][0] + function.PERIOD / 2 == pytest.approx(function.edge(function.FIRST_CODE + 1), abs=1e-12)
    assert fall[0][0] + function.PERIOD / 2 == pytest.approx(function.edge(function.FIRST_CODE + 3), abs=1e-12)
