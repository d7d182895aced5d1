import numpy as np
import pytest

from ammvec import measure, trim
from ammvec.trim import TrimError

FREQUENCY = np.array([2.3e9, 2.4e9, 2.5e9])


def arms(quadrature=4.0, imbalance=0.0, rotation=0.0, qstep=-2.0, gstep=0.4):
    """Ideal vector modulator arms with a planted quadrature error and imbalance."""
    base = 0.8 * np.exp(1j * (np.radians(rotation) - 2 * np.pi * FREQUENCY * 150e-12))
    skew = quadrature + 0.5 * (FREQUENCY - 2.4e9) / 0.1e9

    def a_i(gtrim_i):
        return base * 10 ** (gstep * (gtrim_i - 4) / 20)

    def a_q(qtrim, gtrim_q):
        gain = 10 ** ((imbalance + gstep * (gtrim_q - 4)) / 20)
        return 1j * base * gain * np.exp(1j * np.radians(skew + qstep * (qtrim - 4)))

    return a_i, a_q


def cardinal(a_i, a_q, qtrim, gtrim_i, gtrim_q):
    # a common feedthrough term is added to check that it cancels in the differences
    leak = 0.03 * np.exp(0.7j)
    return {0: a_i(gtrim_i) + leak, 16: -a_i(gtrim_i) + leak,
            8: a_q(qtrim, gtrim_q) + leak, 24: -a_q(qtrim, gtrim_q) + leak}


def measured(**planted):
    a_i, a_q = arms(**planted)
    return {key: cardinal(a_i, a_q, *key[1:])[key[0]] for key in trim.plan()}


def test_plan_has_every_cardinal_state():
    # codes 0 and 16 against gtrim_i and qtrim, codes 8 and 24 against qtrim and gtrim_q
    assert len(trim.plan()) == 4 * (8 + 8 - 1)


@pytest.mark.parametrize("quadrature, qtrim", [(4.0, 6), (-4.0, 2)])
def test_turn_of_the_shared_input_node_cancels(quadrature, qtrim):
    # the Q bank turns the input node, and with it both arms, by 3 degrees a code
    a_i, a_q = arms(quadrature=quadrature)

    def turned(key):
        code, q = key[0], key[1]
        return cardinal(a_i, a_q, *key[1:])[code] * np.exp(1j * np.radians(3.0 * (q - 4)))

    result = trim.solve(FREQUENCY, {key: turned(key) for key in trim.plan()})
    assert result.qtrim_null == pytest.approx(qtrim)
    assert result.qtrim == qtrim


@pytest.mark.parametrize("rotation", [0.0, 90.0, -90.0, 170.0])
@pytest.mark.parametrize("quadrature, qtrim", [(4.0, 6), (-4.0, 2)])
def test_planted_quadrature_error(rotation, quadrature, qtrim):
    result = trim.solve(FREQUENCY, measured(quadrature=quadrature, rotation=rotation))
    assert result.quadrature_deg == pytest.approx(quadrature, abs=1e-6)
    assert result.imbalance_db == pytest.approx(0.0, abs=1e-6)
    assert result.qtrim_null == pytest.approx(qtrim)
    assert result.qtrim == qtrim
    assert result.phase_rms_deg < result.phase_rms_untrimmed_deg


def test_planted_imbalance_is_trimmed_out():
    result = trim.solve(FREQUENCY, measured(imbalance=0.8, rotation=30.0))
    assert result.imbalance_db == pytest.approx(0.8, abs=1e-6)
    a_i, a_q = arms(imbalance=0.8, rotation=30.0)
    codes = (result.qtrim, result.gtrim_i, result.gtrim_q)
    quadrature, imbalance = trim.confirm(cardinal(a_i, a_q, *codes))
    assert np.allclose(imbalance, 0.0, atol=1e-6)
    assert np.allclose(quadrature, [-0.5, 0.0, 0.5], atol=1e-6)


def test_predicted_figures_match_the_states():
    result = trim.solve(FREQUENCY, measured(quadrature=3.0))
    a_i, a_q = arms(quadrature=3.0)
    states = trim.predict(a_i(result.gtrim_i), a_q(result.qtrim, result.gtrim_q))
    assert result.phase_rms_deg == pytest.approx(measure.phase_rms_deg(states).max())
    assert result.gain_rms_db == pytest.approx(measure.gain_rms_db(states).max())


# Refusals

def test_missing_cardinal_state():
    data = measured()
    del data[(8, 4, 4, 7)]
    with pytest.raises(TrimError, match="not measured"):
        trim.solve(FREQUENCY, data)


def test_non_finite_cardinal_state():
    data = measured()
    data[(16, 4, 2, 4)] = np.array([1.0, np.nan, 1.0])
    with pytest.raises(TrimError, match="finite"):
        trim.solve(FREQUENCY, data)


def test_missing_centre_frequency():
    with pytest.raises(TrimError, match="2.4 GHz"):
        trim.solve(FREQUENCY + 1e6, measured())


@pytest.mark.parametrize("imbalance", [3.2, -3.2])
def test_imbalance_past_limit(imbalance):
    with pytest.raises(TrimError, match="imbalance"):
        trim.solve(FREQUENCY, measured(imbalance=imbalance))


@pytest.mark.parametrize("quadrature", [9.5, -11.5, 30.0])
def test_quadrature_past_end_code(quadrature):
    with pytest.raises(TrimError, match="qtrim"):
        trim.solve(FREQUENCY, measured(quadrature=quadrature))


@pytest.mark.parametrize("quadrature, null", [(7.0, 7.5), (-9.0, -0.5)])
def test_quadrature_within_one_step_of_end(quadrature, null):
    result = trim.solve(FREQUENCY, measured(quadrature=quadrature))
    assert result.qtrim_null == pytest.approx(null)
    assert result.qtrim == (7 if null > 4 else 0)


@pytest.mark.parametrize("imbalance", [2.5, -2.5])
def test_imbalance_past_combined_reach(imbalance):
    # 0.2 dB steps reach 1.4 dB in either direction with both DACs, 1.6 dB with one more step
    with pytest.raises(TrimError, match="gtrim_q"):
        trim.solve(FREQUENCY, measured(imbalance=imbalance, gstep=0.2))


def test_imbalance_within_combined_reach():
    result = trim.solve(FREQUENCY, measured(imbalance=1.5, gstep=0.2))
    assert (result.gtrim_i, result.gtrim_q) == (7, 0)


def test_confirm_needs_all_four_states():
    with pytest.raises(TrimError, match="24"):
        trim.confirm({0: 1.0, 8: 1j, 16: -1.0})


def mixed_states(lateness_deg, quadrature=0.0):
    """All 32 states from ideal arms, the mixing ones turned by a planted angle."""
    a_i, a_q = arms(quadrature=quadrature)
    predicted = trim.predict(a_i(4), a_q(4, 4))
    turn = np.exp(1j * np.radians(lateness_deg))
    return {code: value * (turn if code % 8 else 1) for code, value in predicted.items()}


@pytest.mark.parametrize("lateness", [-0.6, 0.45])
def test_mixing_offset_returns_planted_turn(lateness):
    offset = trim.mixing_offset_deg(mixed_states(lateness, quadrature=3.0))
    assert np.allclose(offset, lateness, atol=1e-9)


def test_mixing_offset_ignores_quadrature_of_the_arms():
    assert np.allclose(trim.mixing_offset_deg(mixed_states(0.0, quadrature=-4.0)), 0.0, atol=1e-9)


def test_mixing_offset_needs_every_state():
    states = mixed_states(0.2)
    del states[13]
    with pytest.raises(TrimError):
        trim.mixing_offset_deg(states)
    states = mixed_states(0.2)
    states[5] = np.array([np.nan, 1, 1])
    with pytest.raises(TrimError):
        trim.mixing_offset_deg(states)


def test_edge_quadrature_from_trimmed_states():
    # the planted skew of the arms is 0.5 deg per 100 MHz about the centre
    quadrature, _ = trim.confirm(mixed_states(0.0, quadrature=1.0))
    assert np.allclose(quadrature, [0.5, 1.0, 1.5], atol=1e-9)
