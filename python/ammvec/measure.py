"""Figures of merit from simulated or measured S-parameters and transients."""

from collections.abc import Mapping
from pathlib import Path

import numpy as np
import skrf

from ammvec.table import FINE_STATES, STATES, STEP_DEG, Fine, target_deg

Z0 = 50.0
BOLTZMANN = 1.380649e-23
T0 = 290.0
MIN_PERIODS = 3
SAMPLES_PER_PERIOD = 8


class DataError(ValueError):
    """A data file or a state set that cannot give a figure."""


# Mixed-mode conversion

def mixed_mode(frequency, s):
    """(Sdd21, Sdd11) from single-ended ports in_p, in_n, out_p, out_n."""
    s = np.asarray(s, dtype=complex)
    frequency = np.asarray(frequency, dtype=float)
    if s.shape != (len(frequency), 4, 4):
        raise DataError(f"expected ({len(frequency)}, 4, 4) S-parameters, got {s.shape}")

    # scikit-rf pairs ports (0, 1) and (2, 3) with the plus side first, which is
    # already the bench order, so no renumbering is needed here.
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="Hz"), s=s, z0=Z0)
    network.se2gmm(p=2)
    return network.s[:, 1, 0], network.s[:, 0, 0]


# ngspice wrdata reader

def read_wrdata(path, complex_values=True):
    """Frequency and vectors written with wr_singlescale and wr_vecnames.

    Complex vectors take two columns each, real ones (a noise spectrum) one.
    """
    path = Path(path)
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if not lines:
        raise DataError(f"{path}: empty file")

    header = lines[0]
    if complex_values:
        if header[0] != "frequency" or len(header) % 2 == 0:
            raise DataError(f"{path}: header must be frequency then real and imaginary pairs")
        names = header[1::2]
        if names != header[2::2]:
            raise DataError(f"{path}: header columns are not in name pairs")
    else:
        if header[0] != "frequency" or len(header) < 2:
            raise DataError(f"{path}: header must be frequency then vector names")
        names = header[1:]
        if len(set(names)) != len(names):
            raise DataError(f"{path}: a vector name appears twice")
    if len(lines) < 2:
        raise DataError(f"{path}: no data rows")

    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise DataError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise DataError(f"{path}:{number}: {error}") from None
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise DataError(f"{path}: non-finite values")

    if complex_values:
        vectors = {name: data[:, 1 + 2 * n] + 1j * data[:, 2 + 2 * n] for n, name in enumerate(names)}
    else:
        vectors = {name: data[:, 1 + n] for n, name in enumerate(names)}
    return data[:, 0], vectors


def read_sparameters(path, ports=4):
    """Frequency and an (nfreq, ports, ports) array from S_i_j vectors."""
    frequency, vectors = read_wrdata(path)
    s = np.empty((len(frequency), ports, ports), dtype=complex)
    for row in range(ports):
        for column in range(ports):
            name = f"S_{row + 1}_{column + 1}"
            if name not in vectors:
                raise DataError(f"{path}: no column {name}")
            s[:, row, column] = vectors[name]
    return frequency, s


# State set figures

def state_codes(states):
    """The 64 indices of the 6-bit mode where the set holds any, else the 32 codes."""
    if any(isinstance(code, Fine) for code in states):
        return [Fine(index) for index in range(FINE_STATES)]
    return list(range(STATES))


def _stack(states):
    codes = state_codes(states)
    missing = [code for code in codes if code not in states]
    if missing:
        raise DataError(f"states missing: {missing}")
    values = np.array([np.atleast_1d(states[code]) for code in codes], dtype=complex)
    if not np.all(np.isfinite(values)) or np.any(values == 0):
        raise DataError("states must be finite and nonzero")
    return codes, values


def phase_errors_deg(states):
    """Per state and frequency, the phase about the first state less the target."""
    codes, values = _stack(states)
    target = np.exp(-1j * np.radians([target_deg(code) for code in codes]))[:, None]
    return np.degrees(np.angle(values * np.conj(values[0]) * target))


def phase_rms_deg(states):
    return np.sqrt(np.mean(phase_errors_deg(states) ** 2, axis=0))


def gains_db(states):
    return 20 * np.log10(np.abs(_stack(states)[1]))


def gain_rms_db(states):
    gains = gains_db(states)
    return np.sqrt(np.mean((gains - gains.mean(axis=0)) ** 2, axis=0))


def gain_mean_db(states):
    return gains_db(states).mean(axis=0)


def return_loss_min_db(sdd11):
    """Smallest return loss over every state and frequency given."""
    if isinstance(sdd11, Mapping):
        sdd11 = [np.atleast_1d(value) for value in sdd11.values()]
    values = np.abs(np.asarray(sdd11, dtype=complex)).ravel()
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise DataError("Sdd11 must be finite and not empty")
    return float(np.min(-20 * np.log10(values)))


def return_loss_db(sdd11):
    """Return loss of each value given."""
    values = np.abs(np.asarray(sdd11, dtype=complex))
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values == 0):
        raise DataError("Sdd11 must be finite, nonzero and not empty")
    return -20 * np.log10(values)


def worst(frequency, values, lowest=False):
    """(frequency, value) where a per-frequency figure is worst."""
    values = np.atleast_1d(values)
    index = int(np.argmin(values) if lowest else np.argmax(values))
    return float(np.atleast_1d(frequency)[index]), float(values[index])


# Noise

def noise_figure_db(input_noise, source_ohms=100.0):
    """Noise figure referred to T0 from the circuit's own input-referred noise in V/sqrt(Hz).

    The source resistors are quiet in the noise runs and the source's noise at T0 is added
    here. The drive is taken as half the source EMF, as in the noise benches, where vin drives
    both sides of the differential source, so the source's own noise referred to vin is
    kT0 R rather than 4kT0 R, and a noiseless circuit reads 0 dB.
    """
    values = np.asarray(input_noise, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)) or np.any(values < 0):
        raise DataError("input noise must be finite, not negative and not empty")
    if not source_ohms > 0:
        raise DataError(f"source resistance {source_ohms} must be positive")
    return 10 * np.log10(1 + values ** 2 / (BOLTZMANN * T0 * source_ohms))


# Transient

def window_phase(t, v, frequency, start, stop):
    """Amplitude and phase (degrees, cos reference at t = 0) of one tone in a window.

    Samples are weighted by the time each one stands for, so the variable time
    steps of a transient do not bias the fit towards the busy parts of the wave.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= start) & (t <= stop)
    t, v = t[inside], v[inside]
    periods = (stop - start) * frequency
    if periods < MIN_PERIODS * (1 - 1e-9):
        raise DataError(f"window holds {periods:.2f} periods, needs {MIN_PERIODS}")
    # the samples must reach both ends of the window, to within one sample slot
    slot = 1 / (frequency * SAMPLES_PER_PERIOD)
    if len(t) < 2 or t[0] - start > slot or stop - t[-1] > slot:
        raise DataError("the samples do not cover the window")
    if len(t) < SAMPLES_PER_PERIOD * periods:
        raise DataError(f"window holds {len(t)} samples for {periods:.1f} periods")
    if not np.all(np.isfinite(v)):
        raise DataError("non-finite samples in the window")

    edges = np.concatenate(([t[0]], (t[1:] + t[:-1]) / 2, [t[-1]]))
    weight = np.sqrt(np.diff(edges))
    omega_t = 2 * np.pi * frequency * t
    basis = np.column_stack((np.cos(omega_t), np.sin(omega_t), np.ones_like(t)))
    (a, b, _), *_ = np.linalg.lstsq(basis * weight[:, None], v * weight, rcond=None)
    return float(np.hypot(a, b)), float(np.degrees(np.arctan2(-b, a)))


def transient_errors_deg(phases_deg, codes):
    """Phase error of each window about the first one, and the worst magnitude."""
    phasors = np.exp(1j * np.radians(np.asarray(phases_deg, dtype=float)))
    codes = np.asarray(codes)
    if len(phasors) != len(codes) or len(phasors) < 2:
        raise DataError("need one phase per code and at least two windows")
    if not np.all(np.isfinite(phasors)):
        raise DataError("non-finite window phase")
    target = np.exp(-1j * np.radians(STEP_DEG * (codes - codes[0])))
    errors = np.degrees(np.angle(phasors * np.conj(phasors[0]) * target))
    return errors, float(np.max(np.abs(errors)))
