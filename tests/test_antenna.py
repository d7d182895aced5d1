import pytest

from ammvec import antenna

FINISHED = """Running antenna checks.
Cell: bad
Antenna violation detected at plane metal1
Effective antenna ratio 3851.43 > limit 400
Cell: bad
Antenna violation detected at plane metal2
Effective antenna ratio 5775.99 > limit 400
antennacheck finished.
"""


def test_violations_are_counted():
    assert antenna.violations(FINISHED) == 2
    assert antenna.violations("Running antenna checks.\nantennacheck finished.\n") == 0


def test_an_unfinished_check_is_no_pass():
    with pytest.raises(antenna.AntennaError):
        antenna.violations(FINISHED.replace("antennacheck finished.\n", ""))


def test_a_missing_layout_stops_the_bench(tmp_path, capsys):
    assert antenna.main(["nocell", "--gds", str(tmp_path / "none.gds"), "--out", str(tmp_path / "run")]) == 1
    assert "antenna_violations" not in capsys.readouterr().out


def test_transistors_are_read_from_the_cells_own_netlist(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt dac a b vss\nX0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=1\n"
                       "X1 a vss sky130_fd_pr__res_high_po_5p73 l=2\nC0 a vss 1f\n.ends\n")
    assert antenna.gates(netlist, "dac") == 1
    with pytest.raises(antenna.AntennaError):
        antenna.gates(netlist, "bias")
