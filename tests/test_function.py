import numpy as np
import pytest

from ammvec import function, measure, table

FREQUENCY = function.FREQUENCY


def points(source):
    numbers = [float(word) for word in source.split("pwl(")[1].rstrip(")").split()]
    return list(zip(numbers[::2], numbers[1::2]))


# Stimulus

def test_phase_bits_change_half_a_clock_before_their_capture_edge():
    source = function.bit_source("vphase2", "phase2", [0, 1, 1, 0], 1.8)
    found = points(source)
    assert found[0] == (0, 0)
    rise, fall = found[1:3], found[3:5]
    assert rise[0][1] == 0 and rise[1][1] == 1.8 and fall[0][1] == 1.8 and fall[1][1] == 0
    first = function.input_edge(function.FIRST_CODE)
    assert rise[0][0] + function.PERIOD / 2 == pytest.approx(function.edge(first + 1), abs=1e-12)
    assert fall[0][0] + function.PERIOD / 2 == pytest.approx(function.edge(first + 3), abs=1e-12)


def test_codes_reach_the_decoder_one_edge_before_the_enables_move():
    # two register stages: a code taken at edge n shows on the enables at edge n + 1
    assert function.STAGES == 2
    assert function.input_edge(function.FIRST_CODE) == function.FIRST_CODE - 1


def test_stimulus_ties_mode_and_phase5_low_and_drives_mute():
    lines = function.stimulus([4, 4, 4], [0, 1, 0], 1.8, 10)
    assert "vmode mode 0 dc 0" in lines and "vphase5 phase5 0 dc 0" in lines
    mute = next(line for line in lines if line.startswith("vmute "))
    times = [time for time, _ in points(mute)[1:]]
    assert times[0] + function.PERIOD / 2 == pytest.approx(function.edge(11), abs=1e-12)
    assert times[2] + function.PERIOD / 2 == pytest.approx(function.edge(12), abs=1e-12)
    phase2 = next(line for line in lines if line.startswith("vphase2 "))
    assert points(phase2) == [(0, 1.8)]


# Common mode

def wave(level_before, level_after, at, stop=20e-9, ripple=0.05):
    time = np.arange(0, stop, 5e-12)
    level = np.where(time < at + 0.1e-9, level_before, level_after)
    return time, level + ripple * np.sin(2 * np.pi * 2 * FREQUENCY * time)


def test_window_mean_of_whole_periods_drops_the_ripple():
    time, values = wave(0.7, 0.7, 30e-9)
    assert function.window_mean(time, values, 3e-9, 3e-9 + function.FIT) == pytest.approx(0.7, abs=1e-5)


def test_common_mode_step_known_answer():
    time, values = wave(0.70, 0.52, 10e-9)
    assert function.common_mode_step(time, values, 10e-9) == pytest.approx(-0.18, abs=1e-5)


def test_common_mode_step_leaves_out_the_switching_transient():
    time, values = wave(0.70, 0.52, 10e-9)
    values = values + np.where((time > 10e-9) & (time < 11.5e-9), 0.3, 0.0)
    assert function.common_mode_step(time, values, 10e-9) == pytest.approx(-0.18, abs=1e-5)


def test_window_outside_the_samples_fails():
    time, values = wave(0.7, 0.7, 30e-9, stop=10e-9)
    with pytest.raises(measure.DataError, match="do not cover"):
        function.window_mean(time, values, 9.5e-9, 10.5e-9)
    with pytest.raises(measure.DataError, match="do not cover"):
        function.window_mean(time, values, 2e-9, 2e-9)


def test_sparse_samples_fail():
    time = np.linspace(0, 10e-9, 20)
    with pytest.raises(measure.DataError, match="too few samples"):
        function.window_mean(time, np.ones_like(time), 2e-9, 2e-9 + function.FIT)


@pytest.mark.parametrize("steps", [[0.12, -0.25, 0.03], [-0.25, 0.12, 0.03], [0.03, 0.12, -0.25]])
def test_largest_step_keeps_its_sign_in_any_order(steps):
    assert function.largest_step(steps) == -0.25
    assert function.largest_step([-step for step in steps]) == 0.25


def test_no_step_fails():
    with pytest.raises(measure.DataError):
        function.largest_step([])


# Data file

def test_data_file_known_answer(tmp_path):
    path = tmp_path / "function.txt"
    path.write_text("time v(out_p) v(out_n) v(xdut.vg)\n0 0.7 0.6 0.9\n1e-12 0.71 0.59 0.9\n")
    time, out_p, out_n, gate_bias = function.read_data(path)
    assert list(out_p) == [0.7, 0.71] and list(gate_bias) == [0.9, 0.9]


@pytest.mark.filterwarnings("ignore:loadtxt")
@pytest.mark.parametrize("body", ["", "0 0.7 0.6\n1e-12 0.7 0.6\n", "0 0.7 0.6 nan\n1e-12 0.7 0.6 0.9\n",
                                  "0 0.7 0.6 0.9\n1e-12 0.7 x 0.9\n"])
def test_garbled_data_file_fails(tmp_path, body):
    path = tmp_path / "function.txt"
    path.write_text("time v(out_p) v(out_n) v(xdut.vg)\n" + body)
    with pytest.raises(measure.DataError):
        function.read_data(path)


def test_missing_data_file_fails(tmp_path):
    with pytest.raises(measure.DataError, match="unreadable"):
        function.read_data(tmp_path / "function.txt")


def test_six_bit_indices_go_in_with_mode_high_and_phase5():
    lines = function.stimulus([4, table.Fine(32), table.Fine(57)], [0, 0, 0], 1.8, 10)
    mode = next(line for line in lines if line.startswith("vmode "))
    assert points(mode)[-1] == (pytest.approx(function.edge(11) - function.PERIOD / 2 + 100e-12), 1.8)
    phase5 = next(line for line in lines if line.startswith("vphase5 "))
    assert [level for _, level in points(phase5)][-1] == 1.8
    phase3 = next(line for line in lines if line.startswith("vphase3 "))
    # 57 is 111001, so phase[3] rises only at the last index
    assert [level for _, level in points(phase3)] == [0, 0, 1.8]


def test_sequence_keeps_the_eight_codes_and_ends_on_odd_indices():
    states = function.sequence()
    assert [function.steps_of(state) for state in states[:8]] == list(function.CODES)
    assert all(isinstance(state, table.Fine) and state.index % 2 for state in states[8:])
    assert function.steps_of(table.Fine(9)) == 4.5
