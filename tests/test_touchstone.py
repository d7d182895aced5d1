import numpy as np
import pytest
import skrf

from ammvec import measure, table, touchstone

FREQUENCY = np.round(np.linspace(1e9, 4e9, 31))
DELAY_S = 0.31e-9
CODES = (3, 5, 2)


def amplifier():
    """A differential amplifier with a known Sdd21 and its own reflection on each port.

    Each output carries 1.5 x delay from its own input and 0.5 x delay from the other one
    inverted, so Sdd21 = 2 x delay and Scc21 = 1 x delay. Nothing flows back to the inputs,
    and port k reflects 0.1 x k, so a swapped pair or a swap of input and output shows.
    """
    delay = np.exp(-2j * np.pi * FREQUENCY * DELAY_S)
    s = np.zeros((len(FREQUENCY), 4, 4), dtype=complex)
    for port in range(4):
        s[:, port, port] = 0.1 * (port + 1)
    s[:, 2, 0] = s[:, 3, 1] = 1.5 * delay
    s[:, 2, 1] = s[:, 3, 0] = -0.5 * delay
    return s, delay


def test_written_file_reads_back_in_port_order_with_50_ohm_and_known_sdd21(tmp_path):
    s, delay = amplifier()
    path = touchstone.write(tmp_path, "tt", table.Fine(7), CODES, FREQUENCY, s)
    assert path.name == "ammvec_tt_phase6_07.s4p"

    network = skrf.Network(str(path))
    assert network.nports == 4
    np.testing.assert_allclose(network.f, FREQUENCY, rtol=1e-12)
    np.testing.assert_allclose(network.z0, 50.0)
    for port in range(4):
        np.testing.assert_allclose(network.s[:, port, port], 0.1 * (port + 1), atol=1e-12)
    np.testing.assert_allclose(network.s[:, 0, 2], 0, atol=1e-12)

    network.se2gmm(p=2)
    np.testing.assert_allclose(network.s[:, 1, 0], 2 * delay, atol=1e-9)
    np.testing.assert_allclose(network.s[:, 3, 2], delay, atol=1e-9)


def test_project_helper_gives_the_same_sdd21(tmp_path):
    s, delay = amplifier()
    path = touchstone.write(tmp_path, "ss_hot", table.MUTE, CODES, FREQUENCY, s)
    network = touchstone.readback(path, FREQUENCY, s)
    np.testing.assert_allclose(touchstone.sdd21(network), 2 * delay, atol=1e-9)
    sdd21, _ = measure.mixed_mode(FREQUENCY, s)
    np.testing.assert_allclose(sdd21, 2 * delay, atol=1e-12)


def test_comment_lines_name_the_state_trim_and_corner(tmp_path):
    s, _ = amplifier()
    path = touchstone.write(tmp_path, "ff_cold", table.Fine(8), CODES, FREQUENCY, s,
                            conditions="process ff, 1.98 V, -40 C", made_by="made by a test")
    comments = [line for line in path.read_text().splitlines() if line.startswith("!")]
    text = "\n".join(comments)
    assert "ports 1 in_p, 2 in_n, 3 out_p, 4 out_n, 50 ohm" in text
    assert "state phase6_08: 6-bit index 8, target 45.000 deg, weights I +11, Q -11" in text
    assert "corner ff_cold: process ff, 1.98 V, -40 C" in text
    assert "trim qtrim 3, gtrim_i 5, gtrim_q 2" in text
    assert "made by a test" in text
    assert "# GHz S RI R 50" in path.read_text()


def test_every_state_has_its_own_name():
    names = [touchstone.state_name(state) for state in touchstone.STATES]
    assert len(set(names)) == 65
    assert names[0] == "phase6_00" and names[63] == "phase6_63" and names[64] == "mute"


@pytest.mark.parametrize("change", [
    {"s": None},
    {"s": np.zeros((31, 2, 2))},
    {"s": np.zeros((30, 4, 4))},
    {"s": "garbled"},
    {"s": np.full((31, 4, 4), np.nan)},
    {"frequency": None},
    {"frequency": FREQUENCY[::-1]},
    {"frequency": np.append(FREQUENCY[:-1], np.inf)},
    {"frequency": -FREQUENCY},
    {"codes": (4, 4)},
    {"codes": (4, 4, 8)},
    {"codes": (4, "4", 4)},
    {"codes": None},
    {"state": 3},
    {"state": table.Fine(64)},
    {"state": None},
    {"corner": ""},
    {"corner": "nokit/tt"},
])
def test_missing_or_garbled_input_fails(tmp_path, change):
    s, _ = amplifier()
    arguments = {"folder": tmp_path, "corner": "tt", "state": table.Fine(0), "codes": CODES,
                 "frequency": FREQUENCY, "s": s} | change
    with pytest.raises(measure.DataError):
        touchstone.write(**arguments)
    assert not list(tmp_path.glob("*.s4p"))


def test_readback_catches_a_file_that_differs(tmp_path):
    s, _ = amplifier()
    path = touchstone.write(tmp_path, "tt", table.Fine(1), CODES, FREQUENCY, s)
    other = s.copy()
    other[:, 2, 0] *= 0.5
    with pytest.raises(measure.DataError):
        touchstone.readback(path, FREQUENCY, other)
    path.write_text(path.read_text().replace("# GHz S RI R 50.0", "# GHz S RI R 75.0"))
    with pytest.raises(measure.DataError):
        touchstone.readback(path, FREQUENCY, s)


def test_bench_writes_every_state_with_the_solved_codes(tmp_path, monkeypatch):
    s, delay = amplifier()
    solved = type("Solved", (), {"qtrim": 3, "gtrim_i": 5, "gtrim_q": 2})
    asked = {}

    def sweep(folder, name, header, netlist, states, vdd, frequencies):
        asked.update(states=states, vdd=vdd, header=header, points=len(frequencies))
        grid = np.interp(frequencies, FREQUENCY, np.arange(len(FREQUENCY)))
        rows = np.rint(grid).astype(int)
        return {state: s[rows] for state in states}

    monkeypatch.setattr(touchstone.procedure, "solve", lambda folder, header, netlist: solved)
    monkeypatch.setattr(touchstone, "run_sparameters", sweep)
    monkeypatch.setattr(touchstone, "made_by", lambda: "made by a test")
    monkeypatch.setenv("SIGNOFF_CORNER", "ss_hot")
    monkeypatch.setenv("SIGNOFF_PROCESS", "ss")
    header = ".lib models ss\n.temp 85\n.param vdd=1.62\n"
    figures = touchstone.run(tmp_path, header, tmp_path / "cells.spice", 1.62, 85.0)

    assert asked["vdd"] == 1.62 and ".temp 85" in asked["header"] and asked["points"] == 301
    assert [state[1:] for state in asked["states"]] == [(3, 5, 2)] * 65
    files = sorted((tmp_path / "s4p").glob("*.s4p"))
    assert len(files) == 65 and figures["files"] == 65
    assert (figures["qtrim"], figures["gtrim_i"], figures["gtrim_q"]) == (3, 5, 2)
    assert "trim qtrim 3, gtrim_i 5, gtrim_q 2" in files[0].read_text()
    assert "corner ss_hot: process ss, 1.62 V, 85 C" in files[0].read_text()
    assert abs(figures["gain_code0_2p4ghz_db"] - 20 * np.log10(2)) < 1e-9


def test_bench_stops_when_a_state_is_missing(tmp_path, monkeypatch):
    s, _ = amplifier()
    solved = type("Solved", (), {"qtrim": 4, "gtrim_i": 4, "gtrim_q": 4})
    monkeypatch.setattr(touchstone.procedure, "solve", lambda folder, header, netlist: solved)
    monkeypatch.setattr(touchstone, "run_sparameters",
                        lambda folder, name, header, netlist, states, vdd, frequencies: {})
    monkeypatch.setattr(touchstone, "made_by", lambda: "made by a test")
    header = ".temp 27\n.param vdd=1.8\n"
    with pytest.raises(measure.DataError):
        touchstone.run(tmp_path, header, tmp_path / "cells.spice", 1.8, 27.0)
