import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ammvec import measure
from ammvec.measure import DataError
from ammvec.table import Fine

CASES = Path(__file__).parent / "cases"
STEP = np.radians(11.25)


def ideal_states(gain=0.7, offset_deg=0.0, errors_deg=None):
    errors = errors_deg or {}
    return {k: gain * np.exp(1j * (np.radians(offset_deg + errors.get(k, 0.0)) + k * STEP))
            for k in range(32)}


def four_port(pairs, nfreq=2):
    s = np.zeros((nfreq, 4, 4), dtype=complex)
    for (row, column), value in pairs.items():
        s[:, row, column] = value
    return np.array([2.3e9, 2.5e9][:nfreq]), s


# Mixed mode

def test_through_line_is_plus_one():
    frequency, s = four_port({(2, 0): 1, (0, 2): 1, (3, 1): 1, (1, 3): 1})
    sdd21, sdd11 = measure.mixed_mode(frequency, s)
    assert np.allclose(sdd21, 1) and np.allclose(sdd11, 0)


def test_crossed_line_is_minus_one():
    frequency, s = four_port({(3, 0): 1, (0, 3): 1, (2, 1): 1, (1, 2): 1})
    sdd21, _ = measure.mixed_mode(frequency, s)
    assert np.allclose(sdd21, -1)


def test_input_reflection_signs():
    _, sdd11 = measure.mixed_mode(*four_port({(0, 0): 0.5, (1, 1): 0.5}))
    assert np.allclose(sdd11, 0.5)
    _, sdd11 = measure.mixed_mode(*four_port({(0, 1): 0.5, (1, 0): 0.5}))
    assert np.allclose(sdd11, -0.5)


def test_mixed_mode_rejects_wrong_shape():
    with pytest.raises(DataError):
        measure.mixed_mode([2.4e9], np.zeros((1, 2, 2)))


# ngspice wrdata reader

def series_rl(frequency):
    impedance = 50 + 2j * np.pi * frequency * 3.3157e-9
    return 100 / (100 + impedance), impedance / (impedance + 100)


def test_reads_two_port():
    frequency, vectors = measure.read_wrdata(CASES / "resistive_2port.txt")
    assert np.allclose(frequency, [2.3e9, 2.4e9, 2.5e9])
    assert np.allclose(vectors["S_1_1"], 9 / 19) and np.allclose(vectors["S_2_1"], 8 / 19)
    assert np.allclose(vectors["S_2_2"], 5 / 19)


def test_series_rl_through_known_answer():
    frequency, s = measure.read_sparameters(CASES / "diff_series.txt")
    sdd21, sdd11 = measure.mixed_mode(frequency, s)
    expected21, expected11 = series_rl(frequency)
    assert np.allclose(sdd21, expected21, atol=1e-6)
    assert np.allclose(sdd11, expected11, atol=1e-6)
    assert np.all(np.angle(sdd21) < 0)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_live_ngspice_matches_case(tmp_path):
    shutil.copy(CASES / "diff_series.cir", tmp_path)
    subprocess.run(["ngspice", "-b", "diff_series.cir"], cwd=tmp_path, check=True,
                   capture_output=True)
    frequency, s = measure.read_sparameters(tmp_path / "diff_series.txt")
    assert np.allclose(measure.mixed_mode(frequency, s)[0], series_rl(frequency)[0], atol=1e-6)


def garble(tmp_path, edit):
    lines = (CASES / "resistive_2port.txt").read_text().splitlines()
    path = tmp_path / "garbled.txt"
    path.write_text("\n".join(edit(lines)) + "\n")
    return path


@pytest.mark.parametrize("edit", [
    lambda lines: lines[:2] + [lines[2].replace("4.21052632e-01", "4.2105x632e-01", 1)] + lines[3:],
    lambda lines: lines[:2] + [lines[2].replace("4.21052632e-01", "nan", 1)] + lines[3:],
    lambda lines: lines[:2] + [lines[2] + " 1.0"] + lines[3:],
    lambda lines: [lines[0].replace("S_2_1           S_2_1", "S_2_1           S_1_2")] + lines[1:],
    lambda lines: lines[:1],
    lambda lines: [],
], ids=["text", "nan", "extra_column", "header_pairs", "no_rows", "empty"])
def test_garbled_wrdata_fails(tmp_path, edit):
    with pytest.raises(DataError):
        measure.read_wrdata(garble(tmp_path, edit))


def test_truncated_case_fails():
    with pytest.raises(DataError, match="columns"):
        measure.read_wrdata(CASES / "garbled_truncated.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_missing_vector_fails():
    with pytest.raises(DataError, match="S_1_3"):
        measure.read_sparameters(CASES / "resistive_2port.txt", ports=4)


# State set figures

def test_ideal_states_have_no_error_across_the_wrap():
    states = ideal_states(offset_deg=170.0)
    assert np.allclose(measure.phase_rms_deg(states), 0, atol=1e-9)


def test_one_planted_phase_error():
    states = ideal_states(offset_deg=-100.0, errors_deg={5: 8.0})
    errors = measure.phase_errors_deg(states)
    assert errors[5, 0] == pytest.approx(8.0)
    assert measure.phase_rms_deg(states)[0] == pytest.approx(np.sqrt(2))


def test_error_on_code_zero_moves_every_other_state():
    states = ideal_states(errors_deg={0: 4.0})
    assert measure.phase_errors_deg(states)[1, 0] == pytest.approx(-4.0)
    assert measure.phase_rms_deg(states)[0] == pytest.approx(4 * np.sqrt(31 / 32))


def test_reversed_rotation_is_large():
    states = {k: np.conj(value) for k, value in ideal_states().items()}
    assert measure.phase_rms_deg(states)[0] > 90


def test_gain_figures():
    states = {k: 10 ** ((0.0 if k % 2 else -2.0) / 20) * np.exp(1j * k * STEP) for k in range(32)}
    assert measure.gain_rms_db(states)[0] == pytest.approx(1.0)
    assert measure.gain_mean_db(states)[0] == pytest.approx(-1.0)


def test_state_set_must_be_complete_and_finite():
    states = ideal_states()
    del states[31]
    with pytest.raises(DataError, match="31"):
        measure.phase_rms_deg(states)
    states = ideal_states()
    states[3] = np.nan
    with pytest.raises(DataError):
        measure.gain_rms_db(states)


def six_bit_states(errors_deg=None):
    errors_deg = errors_deg or {}
    return {Fine(n): np.exp(1j * np.radians(5.625 * n + errors_deg.get(n, 0.0))) for n in range(64)}


def test_six_bit_set_is_judged_against_its_own_step():
    assert np.allclose(measure.phase_rms_deg(six_bit_states()), 0, atol=1e-9)
    states = six_bit_states({9: 8.0})
    assert measure.phase_errors_deg(states)[9, 0] == pytest.approx(8.0)
    assert measure.phase_rms_deg(states)[0] == pytest.approx(1.0)


def test_six_bit_set_must_be_complete():
    states = six_bit_states()
    del states[Fine(33)]
    with pytest.raises(DataError, match="33"):
        measure.phase_rms_deg(states)
    states = six_bit_states()
    states[Fine(2)] = 0
    with pytest.raises(DataError):
        measure.gain_rms_db(states)


@pytest.mark.parametrize("order", [(1.0, 3.0), (3.0, 1.0)])
def test_phase_worst_frequency_in_both_orders(order):
    frequency = np.array([2.3e9, 2.5e9])
    sets = [ideal_states(errors_deg={5: 8.0 * value}) for value in order]
    states = {k: np.array([s[k] for s in sets]) for k in range(32)}
    rms = measure.phase_rms_deg(states)
    where, value = measure.worst(frequency, rms)
    assert value == pytest.approx(max(order) * np.sqrt(2))
    assert where == frequency[int(np.argmax(order))]


@pytest.mark.parametrize("order", [(-1.0, -3.0), (-3.0, -1.0)])
def test_gain_mean_lowest_frequency_in_both_orders(order):
    frequency = np.array([2.3e9, 2.5e9])
    states = {k: 10 ** (np.array(order) / 20) * np.exp(1j * k * STEP) for k in range(32)}
    where, value = measure.worst(frequency, measure.gain_mean_db(states), lowest=True)
    assert value == pytest.approx(-3.0)
    assert where == frequency[int(np.argmin(order))]


@pytest.mark.parametrize("order", [(0.1, 0.2), (0.2, 0.1)])
def test_return_loss_in_both_orders(order):
    sdd11 = {0: np.array(order), 8: np.array([0.05, 0.05])}
    assert measure.return_loss_min_db(sdd11) == pytest.approx(-20 * np.log10(0.2))
    assert measure.return_loss_min_db(list(order)) == pytest.approx(13.9794, abs=1e-4)


def test_return_loss_rejects_nan():
    with pytest.raises(DataError):
        measure.return_loss_min_db([0.1, np.nan])


# Transient

FREQUENCY = 2.4e9


def tone(t, phase_deg, amplitude=0.3, offset=0.1):
    return amplitude * np.cos(2 * np.pi * FREQUENCY * t + np.radians(phase_deg)) + offset


@pytest.mark.parametrize("phase", [40.0, -120.0, 179.0])
def test_window_phase_uniform(phase):
    t = np.arange(2000) * 1e-12
    amplitude, fitted = measure.window_phase(t, tone(t, phase), FREQUENCY, 0.2e-9, 1.9e-9)
    assert amplitude == pytest.approx(0.3)
    assert fitted == pytest.approx(phase)


def test_window_phase_uneven_steps_with_harmonic():
    # dense first half, sparse second half of every period: an unweighted fit is 4 degrees off here
    period = 1 / FREQUENCY
    one = np.concatenate((np.linspace(0, 0.5, 40, endpoint=False),
                          np.linspace(0.5, 1, 5, endpoint=False))) * period
    t = (np.arange(12)[:, None] * period + one).ravel()
    v = tone(t, 40.0) + 0.05 * np.cos(2 * 2 * np.pi * FREQUENCY * t)
    amplitude, fitted = measure.window_phase(t, v, FREQUENCY, 0, t[-1])
    assert fitted == pytest.approx(40.0, abs=0.5)
    assert amplitude == pytest.approx(0.3, abs=0.01)


def test_window_phase_needs_periods_and_samples():
    t = np.arange(2000) * 1e-12
    with pytest.raises(DataError, match="periods"):
        measure.window_phase(t, tone(t, 0), FREQUENCY, 0, 1e-9)
    sparse = np.arange(40) * 100e-12
    with pytest.raises(DataError, match="samples"):
        measure.window_phase(sparse, tone(sparse, 0), FREQUENCY, 0, 4e-9)
    with pytest.raises(DataError, match="cover"):
        measure.window_phase(t, tone(t, 0), FREQUENCY, 0, 3e-9)


def test_window_of_exactly_three_periods_is_taken():
    t = np.arange(0, 2000) * 10e-12
    amplitude, fitted = measure.window_phase(t, tone(t, 25.0), FREQUENCY, 10e-9 - 1.25e-9, 10e-9)
    assert fitted == pytest.approx(25.0, abs=0.5)


@pytest.mark.parametrize("planted", [(0, 2, -5, 1, 0, 0, 0, 3), (0, 5, -2, 1, 0, 0, 0, 3)])
def test_transient_errors(planted):
    codes = np.arange(0, 32, 4)
    phases = [((150 + 45 * n + error + 180) % 360) - 180 for n, error in enumerate(planted)]
    errors, worst = measure.transient_errors_deg(phases, codes)
    assert np.allclose(errors, planted)
    assert worst == pytest.approx(5.0)
