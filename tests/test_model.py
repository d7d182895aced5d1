import numpy as np
import pytest

from ammvec import characterise, measure, model, table


def ideal(cells=(1, 2, 4, 8), q_cells=None, frequency=(2.3e9, 2.4e9, 2.5e9)):
    """A network in exact quadrature with Q lagging, binary cells and a flat output stage."""
    frequency = np.array(frequency)
    points = len(frequency)
    network = np.empty((2, 8, points), dtype=complex)
    network[0] = 1.0
    network[1] = -1j
    gains = np.empty((2, 2, 4, points), dtype=complex)
    gains[0] = np.array(cells, dtype=complex)[None, :, None]
    gains[1] = np.array(q_cells or cells, dtype=complex)[None, :, None]
    return model.Parameters(frequency=frequency, network=network, cells=gains,
                            output=np.full((2, points), 0.1, dtype=complex),
                            trim_gain=np.ones((2, 8, points), dtype=complex))


def test_steering_follows_the_table():
    assert model.signs(0).tolist() == [[1, 1, 1, 1], [0, 0, 0, 0]]
    assert model.signs(8).tolist() == [[0, 0, 0, 0], [-1, -1, -1, -1]]
    assert model.signs(4).tolist() == [[1, 1, 0, 1], [-1, -1, 0, -1]]
    assert model.routed_units(model.signs(4)).tolist() == [11, 11]


def test_cardinal_states_land_on_their_targets():
    parameters = ideal()
    for code, target in ((0, 0), (8, 90), (16, 180), (24, -90)):
        value = model.sdd21(parameters, code, 4, 4, 4)
        assert np.allclose(np.abs(value), 1.5)
        assert np.allclose(np.degrees(np.angle(value * np.exp(-1j * np.radians(target)))), 0, atol=1e-9)


def test_ideal_states_keep_only_quantisation_error():
    parameters = ideal()
    states = model.states(parameters, 4, 4, 4)
    errors = measure.phase_errors_deg(states)[:, 0]
    expected = [np.degrees(np.angle(table.vector(code) * np.exp(-1j * np.radians(table.target_deg(code)))))
                for code in range(table.STATES)]
    assert np.allclose(errors, expected, atol=1e-9)
    assert 0.2 < measure.phase_rms_deg(states)[0] < 0.5


def test_routed_units_interpolate_linearly():
    values = np.array([1.0, 8.0])
    assert model.at_routed(values, 15) == 1.0
    assert model.at_routed(values, 22) == 8.0
    assert model.at_routed(values, 18) == pytest.approx(4.0)


def test_trim_scale_is_the_channels_gain_against_mid_code():
    parameters = ideal()
    parameters.trim_gain[0, 7] = 2.0 * np.exp(0.1j)
    assert np.allclose(model.trim_scale(parameters, 0, 7), 2.0 * np.exp(0.1j))
    assert np.allclose(model.trim_scale(parameters, 1, 7), 1.0)
    assert np.allclose(model.channel_gains(parameters, model.signs(0), 7, 4)[0],
                       2.0 * np.exp(0.1j) * model.channel_gains(parameters, model.signs(0), 4, 4)[0])


def test_step_error_of_a_short_top_cell_in_either_channel():
    assert np.allclose(model.dac_step_error_lsb(ideal(), 1), 0, atol=1e-12)
    # a top cell of 7 units: the 7 to 8 step is zero against a mean step of 14/15
    low_i = model.dac_step_error_lsb(ideal(cells=(1, 2, 4, 7), q_cells=(1, 2, 4, 8)), 1)
    low_q = model.dac_step_error_lsb(ideal(cells=(1, 2, 4, 8), q_cells=(1, 2, 4, 7)), 1)
    assert low_i == pytest.approx([1.0, 0.0])
    assert low_q == pytest.approx([0.0, 1.0])


def test_step_error_counts_phase():
    parameters = ideal(cells=(1, 2, 4, 8 * np.exp(0.25j)))
    assert model.dac_step_error_lsb(parameters, 0)[0] > 1.5


def quiet_noise(network):
    return model.Noise(frequency=2.4e9, network=np.array(network, dtype=complex),
                       channel=np.zeros(2), output=0.0)


def test_network_noise_adds_on_one_diagonal_and_cancels_on_the_other():
    parameters = ideal()
    density = 1e-18
    parameters.noise = quiet_noise([[density, -density], [-density, density]])
    # code 4 routes I straight and Q cross, so anti-correlated gate noise adds in full
    gain = 0.1 * 11
    signal = abs(model.sdd21(parameters, 4, 4, 4, 4)[1])
    expected = 1 + (2 * gain) ** 2 * density / (model.BOLTZMANN * model.T0 * model.SOURCE_OHM * signal ** 2)
    assert model.noise_figure_db(parameters, 4) == pytest.approx(10 * np.log10(expected))
    assert model.noise_figure_db(parameters, 12) == pytest.approx(0.0, abs=1e-9)


def test_channel_noise_grows_as_fewer_units_are_routed():
    parameters = ideal()
    parameters.noise = quiet_noise(np.zeros((2, 2)))
    parameters.noise.channel[:] = 1e-18
    full = 10 ** (model.noise_figure_db(parameters, 0) / 10) - 1
    # every routed unit adds 15 times the full channel's input noise through one unit's gain (0.1),
    # and code 1 routes 15 I units and 3 Q units
    signal = abs(model.sdd21(parameters, 1, 4, 4, 4)[1])
    expected = 15 * (15 + 3) * 0.1 ** 2 * 1e-18 / (model.BOLTZMANN * model.T0 * model.SOURCE_OHM * signal ** 2)
    assert 10 ** (model.noise_figure_db(parameters, 1) / 10) - 1 == pytest.approx(expected)
    assert full == pytest.approx(15 * 15 * 0.1 ** 2 * 1e-18 / (model.BOLTZMANN * model.T0 * model.SOURCE_OHM * 1.5 ** 2))


def test_noise_needs_its_parameters_and_frequency():
    parameters = ideal()
    with pytest.raises(model.ModelError):
        model.noise_figure_db(parameters, 4)
    parameters.noise = quiet_noise(np.zeros((2, 2)))
    parameters.noise.frequency = 2.45e9
    with pytest.raises(model.ModelError):
        model.noise_figure_db(parameters, 4)


# Block-run readers

def test_echoes_are_read_and_garbled_ones_fail(tmp_path):
    log = tmp_path / "blocks.log"
    log.write_text("Circuit: blocks\nnoise_gain_output_i = 1.25e-04\nnoise_output_i = 5e-09\n")
    assert characterise.read_echoes(log) == {"noise_gain_output_i": 1.25e-4, "noise_output_i": 5e-9}
    log.write_text("noise_output_i = 1.2.5e-04\n")
    with pytest.raises(Exception):
        characterise.read_echoes(log)


def test_a_missing_echo_fails():
    with pytest.raises(Exception, match="noise_output_q"):
        characterise.echo({"noise_output_i": 1e-9}, "noise_output_q")
    with pytest.raises(Exception):
        characterise.echo({"noise_output_i": float("nan")}, "noise_output_i")


def test_cells_come_from_half_the_flip_change():
    frequency = np.array([2.4e9])
    gates = 0.5 + 0.5j
    cells = np.array([1, 2, 4, 8]) * (0.2 - 0.1j)
    waves = {}
    for qtrim in range(8):
        waves[f"network_q{qtrim}"] = {"vi": np.array([gates]), "vq": np.array([-1j * gates]),
                                      "vsum": np.array([0j]), "vout": np.array([0j])}
    for channel in range(2):
        for units in model.ROUTED:
            total = cells.sum()
            waves[f"cells_c{channel}_n{units}_base"] = {
                "vi": np.array([gates]), "vq": np.array([gates]),
                "vsum": np.array([total * gates]), "vout": np.array([0.3 * total * gates])}
            for cell in range(4):
                waves[f"cells_c{channel}_n{units}_flip{cell}"] = {
                    "vi": np.array([gates]), "vq": np.array([gates]),
                    "vsum": np.array([(total - 2 * cells[cell]) * gates]), "vout": np.array([0j])}
        for gtrim in range(8):
            scale = 1.1 ** (gtrim - 4) * np.exp(0.02j * (gtrim - 4))
            waves[f"trim_c{channel}_g{gtrim}_straight"] = {"vi": np.array([gates]), "vq": np.array([gates]),
                                                           "vout": np.array([scale * gates])}
            waves[f"trim_c{channel}_g{gtrim}_cross"] = {"vi": np.array([gates]), "vq": np.array([gates]),
                                                        "vout": np.array([-scale * gates])}
    parameters = characterise.fit(frequency, waves)
    assert np.allclose(parameters.cells[0, 0, :, 0], cells)
    assert np.allclose(parameters.cells[1, 1, :, 0], cells)
    assert np.allclose(parameters.output[0], 0.3)
    assert np.allclose(parameters.trim_gain[1, 7, 0], 1.1 ** 3 * np.exp(0.06j))
    assert np.allclose(parameters.trim_gain[:, 4], 1.0)
    del waves["trim_c1_g7_cross"]
    with pytest.raises(KeyError, match="trim_c1_g7_cross"):
        characterise.fit(frequency, waves)


def test_step_errors_from_cell_gains_and_their_refusals():
    cells = np.array([[1, 2, 4, 8], [1, 2, 4, 7]], dtype=complex)
    assert model.step_errors_lsb(cells) == pytest.approx([0.0, 1.0])
    assert model.step_errors_lsb(cells[::-1]) == pytest.approx([1.0, 0.0])
    with pytest.raises(model.ModelError):
        model.step_errors_lsb(cells[:, :3])
    cells[1, 2] = np.nan
    with pytest.raises(model.ModelError):
        model.step_errors_lsb(cells)


def test_cell_weight_errors_name_the_short_cell():
    errors = model.cell_weight_errors(np.array([[1, 2, 4, 8], [1, 2, 3, 8]], dtype=complex))
    assert np.allclose(errors[0], 0)
    assert np.argmax(errors[1]) == 2
