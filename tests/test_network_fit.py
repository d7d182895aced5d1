import numpy as np
import pytest

from ammvec import network_fit


def test_admittance_of_a_series_resistor():
    z = 25.0
    s = np.array([[[z / (z + 100), 100 / (z + 100)], [100 / (z + 100), z / (z + 100)]]])
    y = network_fit.s_to_y(s)
    assert np.allclose(y[0], np.array([[1, -1], [-1, 1]]) / z)


def test_return_loss_of_a_150_ohm_input():
    # 0.6 V on each input from a 1 V EMF through 50 ohm draws 8 mA, so the pair presents 150 ohm
    inputs = np.array([[0.6, -0.6]])
    assert network_fit.return_loss_db(inputs)[0] == pytest.approx(-20 * np.log10(0.2))


def test_gate_quadrature_reads_zero_for_q_lagging_by_90_degrees():
    gates = np.array([[0.5, -0.5, -0.5j, 0.5j], [0.5, -0.5, -0.5j * np.exp(0.1j), 0.5j * np.exp(0.1j)]])
    quadrature, imbalance = network_fit.gate_quadrature_deg(gates)
    assert quadrature == pytest.approx([0, np.degrees(0.1)])
    assert imbalance == pytest.approx([0, 0], abs=1e-12)


def test_trim_position_interpolates_and_stays_inside_the_codes():
    assert network_fit.trim_position([12, 8, 4, 2, -2, -5, -8, -11]) == pytest.approx(3.5)
    assert network_fit.trim_position([-1, -4, -7, -10, -13, -16, -19, -22]) == 0.0
    curves = np.array([[q, 2 * q] for q in range(8)], dtype=float)
    assert network_fit.at_position(curves, 7.0) == pytest.approx([7, 14])


def test_core_noise_sums_device_totals_only(tmp_path):
    log = tmp_path / "load.log"
    log.write_text("onoise.m.xcore.x1.msky130_fd_pr__nfet_01v8 = 3e-9\n"
                   "onoise.m.xcore.x1.msky130_fd_pr__nfet_01v8.id = 2.9e-9\n"
                   "onoise_r.xbias.xr_vsf.rbody = 4e-9\n"
                   "onoise_spectrum = 5e-9\n")
    assert network_fit.core_noise(log) == pytest.approx(25e-18)


@pytest.mark.parametrize("listing", ["onoise_spectrum = 5e-9\n", "onoise.m.xcore.x1.msky130_fd_pr__nfet_01v8 = n/a\n"])
def test_core_noise_refuses_a_garbled_listing(tmp_path, listing):
    log = tmp_path / "load.log"
    log.write_text(listing)
    with pytest.raises((network_fit.FitError, ValueError)):
        network_fit.core_noise(log)


def test_printed_values_must_each_appear_once(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("vg_dc = 0.91\nnoise0 = 1e-17\n")
    assert network_fit.printed(log, ["vg_dc", "noise0"]) == {"vg_dc": 0.91, "noise0": 1e-17}
    log.write_text("vg_dc = 0.91\nvg_dc = 0.92\n")
    with pytest.raises(network_fit.FitError):
        network_fit.printed(log, ["vg_dc"])
    log.write_text("vg_dc =\n")
    with pytest.raises(network_fit.FitError):
        network_fit.printed(log, ["vg_dc"])


def _top(tmp_path, values):
    """A top level that holds the inductors of these values."""
    path = tmp_path / "ammvec.spice"
    path.write_text("\n".join(network_fit.inductor_lines(values)) + "\n")
    return path


def test_network_file_round_trip(tmp_path):
    values = network_fit.Values(ci=30.5, li=5.5, ri_count=3, rq_count=2, re_count=2)
    path = tmp_path / "qaf.spice"
    path.write_text("\n".join(network_fit.network_lines(values)) + "\n")
    assert network_fit.values_from(path, _top(tmp_path, values)) == values
    assert not any("ind_q10" in line for line in network_fit.network_lines(values))
    path.write_text("\n".join(line for line in network_fit.network_lines(values) if not line.startswith("xri_nb")))
    with pytest.raises(network_fit.FitError):
        network_fit.values_from(path, _top(tmp_path, values))


@pytest.mark.parametrize("arm", ["i", "q"])
def test_line_resistor_and_joined_shunt_round_trip(tmp_path, arm):
    values = network_fit.Values(cq=0.0, re_count=24, re_length=0.62, line_arm=arm)
    lines = network_fit.network_lines(values)
    assert not any(line.startswith("xcq") for line in lines)
    assert sum(line.startswith("xre_p") for line in lines) == 24
    path = tmp_path / "qaf.spice"
    path.write_text("\n".join(lines) + "\n")
    assert network_fit.values_from(path, _top(tmp_path, values)) == values
    assert lines[0].split()[9:15] == (["n_p", "n_n", "ri_p", "ri_n", "lq_p", "lq_n"] if arm == "q"
                                      else ["n_p", "n_n", "ri_p", "ri_n", "qtrim0", "qtrim1"])
    assert "cq" not in values.free_names and "re_length" in values.free_names


def test_joined_shunt_with_a_mim_left_in_is_refused(tmp_path):
    lines = network_fit.network_lines(network_fit.Values(cq=0.0))
    lines.insert(-1, "xcq rq_p rq_n sky130_fd_pr__cap_mim_m3_1 w=20 l=20")
    path = tmp_path / "qaf.spice"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(network_fit.FitError):
        network_fit.values_from(path)


def test_line_resistor_in_no_arm_is_refused(tmp_path):
    lines = [line.replace("xre_pa ci_p", "xre_pa n_p") for line in
             network_fit.network_lines(network_fit.Values(re_count=2))]
    path = tmp_path / "qaf.spice"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(network_fit.FitError):
        network_fit.values_from(path)
    with pytest.raises(network_fit.FitError):
        network_fit.Values(line_arm="x")


def test_segment_resistance_at_tt():
    # the I shunt of four w = 5.73 um, l = 0.5 um segments reads 25.3 ohm in ngspice at tt
    assert network_fit.segment_ohms(5.73, 0.5) / 4 == pytest.approx(25.29, abs=0.01)
    # most of a short segment is its head, which a wider segment thins
    assert network_fit.segment_ohms(5.73, 0.5) < network_fit.segment_ohms(2.85, 0.5) / 1.9


def test_segment_length_inverts_segment_resistance():
    assert network_fit.segment_length(5.73, network_fit.segment_ohms(5.73, 3.3)) == pytest.approx(3.3)


def test_candidates_of_one_structure_share_a_subcircuit():
    candidates = [network_fit.Values(), network_fit.Values(ci=20.0), network_fit.Values(re_count=3, line_arm="q")]
    names, subcircuits = network_fit.structures(candidates)
    assert names == ["qaf_fit0", "qaf_fit0", "qaf_fit1"]
    assert [lines[0].split()[1] for lines in subcircuits] == ["qaf_fit0", "qaf_fit1"]
    assert any(line.startswith("xre_pc lq_p q_p") for line in subcircuits[1])


def test_segment_names_run_out_loudly():
    assert network_fit.segment_name(25) == "z" and network_fit.segment_name(26) == "aa"
    with pytest.raises(network_fit.FitError):
        network_fit.network_lines(network_fit.Values(re_count=1000))


def _turns(i_db, i_deg, q_db, q_deg):
    """Gain trim law of both arms: dB and degrees per code away from mid."""
    return {(arm, code): 10 ** (db * (code - 4) / 20) * np.exp(1j * np.radians(deg * (code - 4)))
            for arm, db, deg in (("i", i_db, i_deg), ("q", q_db, q_deg)) for code in network_fit.GAIN_CODES}


def test_trim_codes_take_the_gain_trims_turn():
    # Q is 0.7 dB strong and 1.15 degrees late at qtrim 4, which gtrim_i 5 corrects exactly
    # and gtrim_q 3 corrects in gain only, since the Q arm's steps are 0.8 dB and 1.4 degrees.
    load = network_fit.Load({}, {}, gain_trim=_turns(0.7, 1.15, 0.8, 1.4))
    a_i = np.ones(3, dtype=complex)
    by_qtrim = [(a_i, 1j * 10 ** (0.7 / 20) * np.exp(1j * np.radians(1.15 - 3.0 * (qtrim - 4))) * a_i)
                for qtrim in range(8)]
    assert network_fit.trim.quadrature_deg(*network_fit.gain_trimmed(load, *by_qtrim[4], 5, 4)) == pytest.approx([0, 0, 0], abs=1e-9)
    assert network_fit.trim_codes(by_qtrim, load) == (4, 5, 4)


def test_trim_codes_refuse_a_load_without_gain_trim_runs():
    by_qtrim = [(np.ones(3, dtype=complex), 1j * np.ones(3))] * 8
    with pytest.raises(network_fit.FitError):
        network_fit.trim_codes(by_qtrim, network_fit.Load({}, {}))
