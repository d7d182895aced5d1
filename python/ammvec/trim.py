"""Trim code solver from the cardinal states measured at 2.3, 2.4 and 2.5 GHz."""

from dataclasses import dataclass
from itertools import product

import numpy as np

from ammvec import measure
from ammvec.table import FULL_SCALE, STATES, weights

CODES = range(8)
MID = 4
CENTRE_HZ = 2.4e9
IMBALANCE_LIMIT_DB = 3.0
TIE_DEG = 0.05
SPLIT_SLACK = 1  # supported gain-trim pairs: gtrim_i + gtrim_q from 7 to 9, checked by the headroom bench


class TrimError(ValueError):
    """The measured states cannot be trimmed."""


@dataclass
class Trim:
    qtrim: int
    gtrim_i: int
    gtrim_q: int
    phase_rms_deg: float
    gain_rms_db: float
    gain_mean_db: float
    phase_rms_untrimmed_deg: float
    quadrature_deg: float
    imbalance_db: float
    qtrim_null: float
    gain_null: float


def plan():
    """Every (code, qtrim, gtrim_i, gtrim_q) the tester measures.

    The I states are measured at every qtrim too, because the Q bank loads the input node
    that both arms share and so turns the I arm as well as the Q arm.
    """
    keys = {(code, MID, gtrim_i, MID) for code in (0, 16) for gtrim_i in CODES}
    keys |= {(code, qtrim, MID, MID) for code in (0, 16) for qtrim in CODES}
    keys |= {(code, qtrim, MID, MID) for code in (8, 24) for qtrim in CODES}
    keys |= {(code, MID, MID, gtrim_q) for code in (8, 24) for gtrim_q in CODES}
    return sorted(keys)


# Arm vectors

def quadrature_deg(a_i, a_q):
    return np.degrees(np.angle(a_q * np.conj(a_i) * np.exp(-0.5j * np.pi)))


def imbalance_db(a_i, a_q):
    return 20 * np.log10(np.abs(a_q / a_i))


def predict(a_i, a_q):
    """Sdd21 of every state from the two arm vectors."""
    states = {}
    for code in range(STATES):
        w_i, w_q = weights(code)
        states[code] = (w_i * a_i - w_q * a_q) / FULL_SCALE
    return states


def _arms(frequency, measured):
    nfreq = len(frequency)
    for key in plan():
        value = measured.get(key)
        if value is None:
            raise TrimError(f"cardinal state {key} was not measured")
        value = np.atleast_1d(np.asarray(value, dtype=complex))
        if value.shape != (nfreq,) or not np.all(np.isfinite(value)):
            raise TrimError(f"cardinal state {key} is not {nfreq} finite values")

    def state(*key):
        return np.atleast_1d(np.asarray(measured[key], dtype=complex))

    a_i_by_gtrim = np.array([(state(0, MID, g, MID) - state(16, MID, g, MID)) / 2 for g in CODES])
    a_i_by_qtrim = np.array([(state(0, q, MID, MID) - state(16, q, MID, MID)) / 2 for q in CODES])
    a_q_by_qtrim = np.array([(state(8, q, MID, MID) - state(24, q, MID, MID)) / 2 for q in CODES])
    a_q_by_gtrim = np.array([(state(8, MID, MID, g) - state(24, MID, MID, g)) / 2 for g in CODES])
    arms = (a_i_by_gtrim, a_i_by_qtrim, a_q_by_qtrim, a_q_by_gtrim)
    if any(np.any(arm == 0) for arm in arms):
        raise TrimError("an arm measured zero")
    return arms


# Continuous trim estimates

def _null(values):
    """Continuous code where a per-code curve crosses zero, extrapolated one end step."""
    last = len(values) - 1
    for code in range(last):
        low, high = values[code], values[code + 1]
        if low == 0:
            return float(code)
        if low * high < 0 or high == 0:
            return code + low / (low - high)
    if abs(values[0]) <= abs(values[last]):
        position = -values[0] / (values[1] - values[0])
        return position if position < 0 else np.inf
    position = last - values[last] / (values[last] - values[last - 1])
    return position if position > last else np.inf


def _gain_null(imbalance_i, imbalance_q, imbalance_mid):
    """gtrim_q position that nulls imbalance with gtrim_i at its most helpful code."""
    best = np.inf
    for gtrim_i in CODES:
        curve = imbalance_q + imbalance_i[gtrim_i] - imbalance_mid
        position = _null(curve)
        distance = max(0.0, -position, position - CODES[-1])
        if distance < max(0.0, -best, best - CODES[-1]):
            best = position
    return best


# Solver

def solve(frequency, measured):
    """Trim codes with the smallest worst-frequency rms phase error."""
    frequency = np.asarray(frequency, dtype=float)
    centre = np.flatnonzero(np.isclose(frequency, CENTRE_HZ, rtol=1e-6))
    if centre.size == 0:
        raise TrimError("the 2.4 GHz point was not measured")
    centre = int(centre[0])
    a_i, a_i_by_qtrim, a_q_by_qtrim, a_q_by_gtrim = _arms(frequency, measured)
    a_i_mid, a_q_mid = a_i[MID], a_q_by_qtrim[MID]

    # Refusals
    imbalance_mid = imbalance_db(a_i[MID], a_q_mid)
    if np.any(np.abs(imbalance_mid) > IMBALANCE_LIMIT_DB):
        raise TrimError(f"imbalance {imbalance_mid.round(2)} dB at mid codes is past the limit")

    qtrim_null = _null(quadrature_deg(a_i_by_qtrim, a_q_by_qtrim)[:, centre])
    if not -1 <= qtrim_null <= 8:
        raise TrimError(f"quadrature null at qtrim {qtrim_null:.2f} is past the trim range")

    gain_null = _gain_null(imbalance_db(a_i, a_q_mid)[:, centre],
                           imbalance_db(a_i[MID], a_q_by_gtrim)[:, centre],
                           imbalance_mid[centre])
    if not -1 <= gain_null <= 8:
        raise TrimError(f"imbalance null at gtrim_q {gain_null:.2f} is past the trim range")

    # Search every code triple
    results = []
    for qtrim, gtrim_i, gtrim_q in product(CODES, CODES, CODES):
        # An I/Q correction is split between the DACs, so the total tail current stays near
        # nominal. Raising both together would starve the 45 degree states of headroom.
        if abs(gtrim_i + gtrim_q - 2 * MID) > SPLIT_SLACK:
            continue
        a_q = a_q_by_qtrim[qtrim] * a_q_by_gtrim[gtrim_q] / a_q_mid
        states = predict(a_i_by_qtrim[qtrim] * a_i[gtrim_i] / a_i_mid, a_q)
        results.append((measure.phase_rms_deg(states).max(), measure.gain_rms_db(states).max(),
                        measure.gain_mean_db(states).min(), (qtrim, gtrim_i, gtrim_q)))

    best_phase = min(result[0] for result in results)
    phase, gain, mean, codes = min((result for result in results if result[0] <= best_phase + TIE_DEG),
                                   key=lambda result: result[1])
    untrimmed = measure.phase_rms_deg(predict(a_i[MID], a_q_mid)).max()

    return Trim(*codes, phase_rms_deg=phase, gain_rms_db=gain, gain_mean_db=mean,
                phase_rms_untrimmed_deg=float(untrimmed),
                quadrature_deg=float(quadrature_deg(a_i[MID], a_q_mid)[centre]),
                imbalance_db=float(imbalance_mid[centre]),
                qtrim_null=float(qtrim_null), gain_null=float(gain_null))


def confirm(states):
    """Quadrature error and imbalance per frequency from codes 0, 8, 16 and 24."""
    missing = [code for code in (0, 8, 16, 24) if code not in states]
    if missing:
        raise TrimError(f"confirmation states missing: {missing}")
    s = {code: np.atleast_1d(np.asarray(states[code], dtype=complex)) for code in (0, 8, 16, 24)}
    if not all(np.all(np.isfinite(value)) for value in s.values()):
        raise TrimError("confirmation states must be finite")
    a_i = (s[0] - s[16]) / 2
    a_q = (s[8] - s[24]) / 2
    return quadrature_deg(a_i, a_q), imbalance_db(a_i, a_q)


def mixing_offset_deg(states):
    """Mean phase per frequency of the 28 states that mix I and Q against the vector sum of
    the cardinal states; negative is late."""
    missing = [code for code in range(STATES) if code not in states]
    if missing:
        raise TrimError(f"states missing: {missing}")
    s = {code: np.atleast_1d(np.asarray(states[code], dtype=complex)) for code in range(STATES)}
    if not all(np.all(np.isfinite(value)) and np.all(value != 0) for value in s.values()):
        raise TrimError("every state must be finite and non-zero")
    predicted = predict((s[0] - s[16]) / 2, (s[8] - s[24]) / 2)
    offsets = [np.degrees(np.angle(s[code] * np.conj(predicted[code])))
               for code in range(STATES) if code % 8]
    return np.mean(offsets, axis=0)
