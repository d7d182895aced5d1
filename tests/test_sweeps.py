import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from ammvec import measure, sweeps
from ammvec.measure import DataError

CASES = Path(__file__).parent / "cases"
SOURCE_NOISE = np.sqrt(measure.BOLTZMANN * measure.T0 * 100)


# Noise figure

def test_noiseless_circuit_is_zero_db():
    assert measure.noise_figure_db(0.0) == pytest.approx(0.0, abs=1e-12)


def test_noise_equal_to_the_source_is_three_db():
    assert measure.noise_figure_db(SOURCE_NOISE) == pytest.approx(3.0103, abs=1e-4)
    # the same noise against a 200 ohm source is half the source's
    assert measure.noise_figure_db([SOURCE_NOISE], source_ohms=200.0)[0] == pytest.approx(1.7609, abs=1e-4)


@pytest.mark.parametrize("values", [[-1e-9], [np.nan], []])
def test_noise_figure_rejects_bad_noise(values):
    with pytest.raises(DataError):
        measure.noise_figure_db(values)


def test_reads_shunt_case():
    assert sweeps.read_noise_figure(CASES / "noise_shunt.txt") == pytest.approx(3.0103, abs=0.005)


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_live_shunt_behind_sweep_source(tmp_path):
    deck = "* noise shunt\n" + sweeps.NOISE_SOURCE + (CASES / "noise_shunt.cir").read_text()
    (tmp_path / "noise_shunt.cir").write_text(deck)
    subprocess.run(["ngspice", "-b", "noise_shunt.cir"], cwd=tmp_path, check=True, capture_output=True)
    assert sweeps.read_noise_figure(tmp_path / "noise_shunt.txt") == pytest.approx(3.0103, abs=0.005)


def test_source_is_quiet():
    assert sweeps.NOISE_SOURCE.count("noisy=0") == 4


@pytest.mark.parametrize("text", [
    " frequency inoise_spectrum\n 2.4e9 8.9e-10x\n",
    " frequency inoise_spectrum\n 2.4e9 -8.9e-10\n",
    " frequency onoise_spectrum\n 2.4e9 8.9e-10\n",
    " frequency inoise_spectrum\n 2.3e9 8.9e-10\n",
    " frequency inoise_spectrum\n 2.4e9 8.9e-10\n 2.5e9 8.9e-10\n",
    " frequency inoise_spectrum inoise_spectrum\n 2.4e9 8.9e-10 0\n",
    " frequency inoise_spectrum\n",
    "",
], ids=["text", "negative", "other_vector", "other_frequency", "two_points", "complex_layout", "no_rows", "empty"])
def test_garbled_noise_fails(tmp_path, text):
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(DataError):
        sweeps.read_noise_figure(path)


def test_missing_noise_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        sweeps.read_noise_figure(tmp_path / "noise_4.txt")


# Return loss

def test_return_loss_of_series_case():
    frequency, s = measure.read_sparameters(CASES / "diff_series.txt")
    _, sdd11 = measure.mixed_mode(frequency, s)
    impedance = 50 + 2j * np.pi * frequency * 3.3157e-9
    expected = -20 * np.log10(np.abs(impedance / (impedance + 100)))
    assert np.allclose(measure.return_loss_db(sdd11), expected)
    assert measure.return_loss_db([0.5, -0.5j]) == pytest.approx([6.0206, 6.0206], abs=1e-4)


@pytest.mark.parametrize("values", [[0.0], [np.nan], []])
def test_return_loss_rejects_bad_reflection(values):
    with pytest.raises(DataError):
        measure.return_loss_db(values)
