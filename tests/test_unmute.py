import numpy as np
import pytest

from ammvec import function, measure, unmute
from ammvec.function import FREQUENCY, edge

UNMUTE = unmute.MUTE_EDGE + unmute.HOLD
AMPLITUDE = 0.2


def waveforms(first_phase=3.0, first_gain_db=-1.0, last_phase=1.0, stop=None):
    """Outputs with a known phase, amplitude and common mode in each part of the sequence."""
    stop = stop or edge(UNMUTE + unmute.HOLD) + 0.1e-9
    time = np.arange(0, stop, 5e-12)
    # the enables move a little after their clock edge
    after = time - 0.1e-9
    muted = (after >= edge(unmute.MUTE_EDGE)) & (after < edge(UNMUTE))
    first = (after >= edge(UNMUTE)) & (after < edge(UNMUTE + 1))
    later = after >= edge(UNMUTE + 1)
    phase = np.select([first, later], [first_phase, last_phase], 0.0)
    amplitude = np.select([muted, first], [1e-4, AMPLITUDE * 10 ** (first_gain_db / 20)], AMPLITUDE)
    common_mode = np.select([after < edge(unmute.MUTE_EDGE), muted, time < edge(UNMUTE + unmute.HOLD) - 2e-9],
                            [0.70, 0.72, 0.33], 0.69)
    differential = amplitude * np.cos(2 * np.pi * FREQUENCY * time + np.radians(phase))
    return time, common_mode + differential / 2, common_mode - differential / 2


def test_figures_known_answer():
    found = unmute.figures(*waveforms())
    assert found["phase_error_deg"] == pytest.approx(3.0, abs=0.01)
    assert found["first_window_phase_deg"] == pytest.approx(2.0, abs=0.01)
    assert found["first_window_gain_db"] == pytest.approx(-1.0, abs=0.01)
    assert found["cm_step_mv"] == pytest.approx(-390.0, abs=0.5)
    assert found["cm_left_mv"] == pytest.approx(-10.0, abs=0.5)


def test_phase_error_is_a_magnitude_either_way():
    assert unmute.figures(*waveforms(first_phase=-7.0))["phase_error_deg"] == pytest.approx(7.0, abs=0.01)
    assert unmute.figures(*waveforms(first_phase=7.0))["phase_error_deg"] == pytest.approx(7.0, abs=0.01)


def test_phase_wraps_across_180_degrees():
    found = unmute.figures(*waveforms(first_phase=179.0, last_phase=-179.0))
    assert found["first_window_phase_deg"] == pytest.approx(-2.0, abs=0.01)


def test_waveform_that_stops_early_fails():
    with pytest.raises(measure.DataError):
        unmute.figures(*waveforms(stop=edge(UNMUTE + unmute.HOLD) - 0.5e-9))


def test_mute_reaches_the_enables_for_the_hold():
    codes, mutes = unmute.levels()
    assert set(codes) == {unmute.CODE}
    shown = [number + function.STAGES - 1 for number, muted in enumerate(mutes) if muted]
    assert shown == list(range(unmute.MUTE_EDGE, UNMUTE))
    assert len(mutes) + function.STAGES - 1 > UNMUTE + unmute.HOLD - 1


def test_mute_source_changes_half_a_clock_before_its_input_edges():
    codes, mutes = unmute.levels()
    source = next(line for line in function.stimulus(codes, mutes, 1.8, 0) if line.startswith("vmute "))
    numbers = [float(word) for word in source.split("pwl(")[1].rstrip(")").split()]
    changes = numbers[2::4]
    on, off = (edge(unmute.MUTE_EDGE - function.STAGES + 1), edge(UNMUTE - function.STAGES + 1))
    assert changes[0] + function.PERIOD / 2 == pytest.approx(on, abs=1e-12)
    assert changes[1] + function.PERIOD / 2 == pytest.approx(off, abs=1e-12)


def test_operating_point_holds_code_4_and_the_trims():
    levels = function.held_levels(unmute.CODE, (4, 5, 3), 1.8)
    assert len(levels) == 24 + 9
    # code 4 is +11 -11: cells 0, 1 and 3 on, straight in I and cross in Q
    assert [levels[f"en_st_i{bit}"] for bit in range(4)] == [1.8, 1.8, 0.0, 1.8]
    assert [levels[f"en_cr_q{bit}"] for bit in range(4)] == [1.8, 1.8, 0.0, 1.8]
    assert levels["en_bl_i2"] == levels["en_bl_q2"] == 1.8
    assert [levels[f"gtrim_i{bit}"] for bit in range(3)] == [1.8, 0.0, 1.8]
    assert [levels[f"gtrim_q{bit}"] for bit in range(3)] == [1.8, 1.8, 0.0]


def test_reset_and_trim_load_come_before_the_first_edge():
    assert function.RESET_RELEASE < edge(0) - 0.1e-9
    start, stop = function.TRIM_LOAD
    assert start < edge(0) < stop < edge(1)


def test_waveform_that_misses_the_operating_point_fails():
    time, out_p, out_n = waveforms()
    with pytest.raises(measure.DataError, match="operating point"):
        unmute.figures(time[1:], out_p[1:], out_n[1:])
