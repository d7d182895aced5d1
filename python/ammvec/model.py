"""Behavioural model of ammvec, fitted from block simulations at one corner.

Each state's Sdd21 is the sum of the I and Q paths through the output stage:

    Sdd21 = H_out(n) * [ H_I(qtrim) * sum_k s_Ik G_Ik(n) r_I(gtrim_i)
                       + H_Q(qtrim) * sum_k s_Qk G_Qk(n) r_Q(gtrim_q) ]

H_I and H_Q are the network's transfers from the source EMF to the I and Q gates,
G_ck is cell k's gain from its gates to the sum nodes, s_ck is +1 (straight), -1
(cross) or 0 (bleed), and H_out carries the sum nodes to the 100 ohm load. n is the
number of routed units, which sets the loads' common mode, and the model is linear
in n between its two measured points. The gain trim scales every cell of a channel
by r_c(gtrim), the channel's complex gain at that code against mid code.
"""

from dataclasses import dataclass

import numpy as np

from ammvec import table

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHM = 100.0
MID = 4
CELLS = 4
WEIGHTS = np.array([1, 2, 4, 8])
ROUTED = (15, 22)


class ModelError(ValueError):
    """Parameters that cannot give a prediction."""


@dataclass
class Parameters:
    frequency: np.ndarray        # (F,) Hz
    network: np.ndarray          # (2, 8, F) H_I, H_Q against qtrim, V per V of source EMF
    cells: np.ndarray            # (2, 2, 4, F) G[channel, routed point, cell], V at the sum nodes per V at the gates
    output: np.ndarray           # (2, F) H_out at each routed point
    trim_gain: np.ndarray        # (2, 8, F) each channel's gain at every gtrim code against mid code
    noise: "Noise | None" = None


@dataclass
class Noise:
    """Noise at 2.4 GHz in V^2/Hz, the source resistors quiet."""
    frequency: float
    network: np.ndarray          # (2, 2) cross-spectral matrix <n_c n_d*> of the network at the I and Q gates
    channel: np.ndarray          # (2,) each channel's input-referred noise with its 15 units routed
    output: float                # at the output with no unit routed: loads, followers, sinks and bias


# State description

def signs(code):
    """(2, 4) steering of every cell: +1 straight, -1 cross, 0 bleed."""
    enables = table.enables(code)
    result = np.zeros((2, CELLS))
    for channel, name in enumerate("iq"):
        for bit in range(CELLS):
            result[channel, bit] = enables[f"en_st_{name}{bit}"] - enables[f"en_cr_{name}{bit}"]
    return result


def routed_units(steering):
    """Units routed into the loads by each channel."""
    return np.abs(steering) @ WEIGHTS


# Block laws

def at_routed(values, units):
    """A quantity measured at 15 and 22 routed units, taken linearly in between and beyond."""
    low, high = ROUTED
    share = (units - low) / (high - low)
    return values[0] + share * (values[1] - values[0])


def trim_scale(parameters, channel, gtrim):
    return parameters.trim_gain[channel, gtrim]


def channel_gains(parameters, steering, gtrim_i, gtrim_q):
    """(2, F) gain of each channel from its gates to the 100 ohm load."""
    units = routed_units(steering).sum()
    cells = at_routed(parameters.cells.transpose(1, 0, 2, 3), units)
    output = at_routed(parameters.output, units)
    gains = np.einsum("ck,ckf->cf", steering, cells) * output
    for channel, gtrim in enumerate((gtrim_i, gtrim_q)):
        gains[channel] *= trim_scale(parameters, channel, gtrim)
    return gains


def sdd21(parameters, code, qtrim, gtrim_i, gtrim_q):
    """(F,) Sdd21 of one state."""
    gains = channel_gains(parameters, signs(code), gtrim_i, gtrim_q)
    return parameters.network[0, qtrim] * gains[0] + parameters.network[1, qtrim] * gains[1]


def states(parameters, qtrim, gtrim_i, gtrim_q, six_bit=False):
    """Every state of the 5-bit mode, or the 64 of the 6-bit mode."""
    codes = map(table.Fine, range(table.FINE_STATES)) if six_bit else range(table.STATES)
    return {code: sdd21(parameters, code, qtrim, gtrim_i, gtrim_q) for code in codes}


# Noise

def noise_figure_db(parameters, code, qtrim=MID, gtrim_i=MID, gtrim_q=MID):
    """Noise figure at the noise frequency, source at T0.

    The network's own noise reaches the output through both channels at once, so it adds on one
    diagonal and partly cancels on the other. A channel's input-referred noise grows as 15/u with
    u of its 15 units routed, because the routed units' noise adds in power and their gain in voltage.
    """
    noise = parameters.noise
    if noise is None:
        raise ModelError("the parameters carry no noise")
    at = np.flatnonzero(np.isclose(parameters.frequency, noise.frequency, rtol=1e-6))
    if at.size == 0:
        raise ModelError(f"no model point at {noise.frequency:g} Hz")
    at = int(at[0])

    steering = signs(code)
    gains = channel_gains(parameters, steering, gtrim_i, gtrim_q)[:, at]
    signal = sdd21(parameters, code, qtrim, gtrim_i, gtrim_q)[at]

    network = np.real(gains @ noise.network @ gains.conj())
    units = routed_units(steering)
    channels = sum(noise.channel[c] * 15 / units[c] * abs(gains[c]) ** 2 for c in range(2) if units[c])
    source = BOLTZMANN * T0 * SOURCE_OHM * abs(signal) ** 2
    return float(10 * np.log10(1 + (network + channels + noise.output) / source))


# DAC linearity

def dac_step_error_lsb(parameters, at):
    """Worst step of each channel's 4-bit DAC against its mean step, in LSB, at 15 routed units."""
    return step_errors_lsb(parameters.cells[:, 0, :, at])


def step_errors_lsb(cell_gains):
    """Worst step of each channel's DAC from its (2, 4) complex cell gains, in LSB.

    Steps are complex, so a cell whose phase is off counts as well as one whose weight is.
    """
    cell_gains = np.asarray(cell_gains, dtype=complex)
    if cell_gains.shape != (2, CELLS) or not np.all(np.isfinite(cell_gains)):
        raise ModelError(f"cell gains must be (2, {CELLS}) finite values, got {cell_gains.shape}")
    errors = []
    for channel in range(2):
        cells = cell_gains[channel]
        levels = np.array([sum(cells[bit] for bit in range(CELLS) if code >> bit & 1) for code in range(16)])
        lsb = levels[15] / 15
        errors.append(np.max(np.abs(np.diff(levels) - lsb)) / abs(lsb))
    return np.array(errors)


def cell_weight_errors(cells):
    """(2, 4) each cell's complex gain against its binary share of the channel, in LSB."""
    cells = np.asarray(cells, dtype=complex)
    lsb = cells.sum(axis=1, keepdims=True) / 15
    return np.abs(cells - WEIGHTS * lsb) / np.abs(lsb)
