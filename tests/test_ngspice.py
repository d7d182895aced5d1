import pytest

from ammvec import ngspice, table

HEADER = """.include /kit/models.spice
.param mc_mm_switch=1
.option seed=7
.temp 85
.param vdd=1.62
.param corner_note=3
"""


def test_conditions_replace_supply_and_temperature_only():
    text = ngspice.at_conditions(HEADER, 1.8, 27)
    assert ".temp 27\n" in text
    assert ".param vdd=1.8\n" in text
    assert ".temp 85" not in text and "vdd=1.62" not in text
    for kept in (".include /kit/models.spice", ".param mc_mm_switch=1", ".option seed=7", ".param corner_note=3"):
        assert kept in text


@pytest.mark.parametrize("broken", [
    HEADER.replace(".temp 85\n", ""),
    HEADER.replace(".param vdd=1.62\n", ""),
    HEADER + ".temp 27\n",
])
def test_conditions_refuse_a_header_without_exactly_one_of_each(broken):
    with pytest.raises(ngspice.SimulationError):
        ngspice.at_conditions(broken, 1.8, 27)


def test_state_lines_follow_the_table_and_trim_bits():
    lines = ngspice.state_lines(4, 3, 5, 2, 1.62)
    levels = {line.split()[1]: float(line.split()[-1]) for line in lines}
    # code 4 is I = +11 (cells 0, 1, 3 straight) and Q = -11 (cells 0, 1, 3 cross)
    assert levels["ven_st_i0"] == 1.62 and levels["ven_st_i2"] == 0 and levels["ven_bl_i2"] == 1.62
    assert levels["ven_cr_q3"] == 1.62 and levels["ven_st_q3"] == 0 and levels["ven_bl_q2"] == 1.62
    assert [levels[f"vqtrim{bit}"] for bit in range(3)] == [1.62, 1.62, 0]
    assert [levels[f"vgtrim_i{bit}"] for bit in range(3)] == [1.62, 0, 1.62]
    assert [levels[f"vgtrim_q{bit}"] for bit in range(3)] == [0, 1.62, 0]
    assert len(levels) == len(table.ENABLE_NAMES) + 9


def test_log_check_catches_errors_and_exit_codes(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Circuit: ammvec\nNote: fine\n")
    ngspice.check_log(log, 0, "clean")
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log(log, 1, "exit")
    log.write_text("Circuit: ammvec\nError: no such vector S_3_1\n")
    with pytest.raises(ngspice.SimulationError):
        ngspice.check_log(log, 0, "error line")


def test_mismatch_is_read_from_the_sample_switch():
    assert ngspice.has_mismatch("* tt sample 1\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n")
    assert not ngspice.has_mismatch("* tt\n.param MC_MM_SWITCH=0\n")
    assert not ngspice.has_mismatch(".lib sky130.lib.spice tt\n.temp 27\n")
