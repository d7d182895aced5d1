from pathlib import Path

import pytest

from ammvec import plots
from ammvec.plots import PlotError

CASES = Path(__file__).parent / "cases"
RUN = "target = make datasheet-plots\ncommand = python -m ammvec.sweeps s11\ncommit = 0123abc\n" \
      "changes = none\ncorner = tt, 1.8 V, 27 C\ncircuit = extracted core\n"


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# Model record

def test_record_sorted_by_corner_and_frequency():
    record = plots.read_model_record(CASES / "model_record.csv")
    assert sorted(record) == ["ss_hot", "tt"]
    assert record["tt"] == ((2.2e9, 2.4e9, 2.6e9), (3.0, 1.0, 2.0))
    assert record["ss_hot"] == ((2.2e9, 2.4e9, 2.6e9), (5.0, 0.5, 4.0))


@pytest.mark.parametrize("text, message", [
    ("corner,frequency_hz\ntt,2.4e9\n", "phase_rms_deg"),
    ("corner,frequency_hz,phase_rms_deg\n", "no rows"),
    ("", "phase_rms_deg"),
    ("corner,frequency_hz,phase_rms_deg\ntt,2.4e9,x\n", "not a number"),
    ("corner,frequency_hz,phase_rms_deg\ntt,2.4e9,nan\n", "not finite"),
    ("corner,frequency_hz,phase_rms_deg\ntt,2.4e9,1\ntt,2.4e9,2\n", "two rows"),
    ("corner,frequency_hz,phase_rms_deg\n,2.4e9,1\n", "no corner"),
    ("corner,frequency_hz,phase_rms_deg\ntt,2.4e9,-1\n", "below zero"),
    ("corner,frequency_hz,phase_rms_deg\ntt,2.4e9\n", "not a number"),
], ids=["column", "no_rows", "empty", "text", "nan", "repeated", "no_corner", "negative", "short_row"])
def test_garbled_record_fails(tmp_path, text, message):
    with pytest.raises(PlotError, match=message):
        plots.read_model_record(write(tmp_path, "record.csv", text))


def test_record_plot_is_small(tmp_path):
    path = tmp_path / "phase_rms_model.png"
    plots.phase_rms_against_frequency(CASES / "model_record.csv", "model, test case", path)
    assert 0 < path.stat().st_size < 100_000


# Main job states

def states_text(codes=range(32)):
    lines = ["code,target_deg,phase_error_2.3ghz_deg,gain_2.3ghz_db,phase_error_2.4ghz_deg,gain_2.4ghz_db,"
             "phase_error_2.5ghz_deg,gain_2.5ghz_db"]
    lines += [f"{code},{code * 11.25:.2f},{code / 10},{-code / 10},0,1.5,0,1.0" for code in codes]
    return "\n".join(lines) + "\n"


def test_states_known_answer(tmp_path):
    states = plots.read_states(write(tmp_path, "states.csv", states_text()))
    assert states[7]["2.3"] == (pytest.approx(0.7), pytest.approx(-0.7))
    assert states[31]["2.5"] == (0.0, 1.0)


def test_states_must_hold_every_code(tmp_path):
    with pytest.raises(PlotError, match="codes"):
        plots.read_states(write(tmp_path, "states.csv", states_text(range(31))))
    with pytest.raises(PlotError, match="gain_2.5ghz_db"):
        plots.read_states(write(tmp_path, "states.csv", states_text().replace("gain_2.5ghz_db", "gain")))


# Run records and limits

def test_run_label(tmp_path):
    write(tmp_path, "run.txt", RUN)
    label = plots.run_label(plots.read_run(tmp_path))
    assert label == "extracted core, tt, 1.8 V, 27 C, python -m ammvec.sweeps s11 in make datasheet-plots, commit 0123abc"
    write(tmp_path, "run.txt", RUN.replace("changes = none", "changes = spice/qaf.spice"))
    assert plots.run_label(plots.read_run(tmp_path)).endswith("commit 0123abc with local changes")


def test_run_without_commit_fails(tmp_path):
    write(tmp_path, "run.txt", RUN.replace("commit = 0123abc", "commit ="))
    with pytest.raises(PlotError, match="commit"):
        plots.read_run(tmp_path)
    with pytest.raises(PlotError, match="missing"):
        plots.read_run(tmp_path / "absent")


def test_limits_from_locked_file():
    assert plots.limit("return_loss") == ("min", 10.0)
    assert plots.limit("noise_figure") == ("max", 15.0)
    with pytest.raises(PlotError):
        plots.limit("no_such_row")


def test_six_bit_plot_needs_the_transistor_points(tmp_path):
    record = write(tmp_path, "record.csv", "corner,frequency_hz,phase_rms_deg,phase_rms_6bit_deg\n"
                   "tt,2.3e9,1.0,1.2\ntt,2.4e9,0.8,1.0\n")
    transistors = write(tmp_path, "transistors.csv", "corner,frequency_hz,phase_rms_deg,phase_rms_6bit_deg\n"
                        "tt,2.3e9,1.1,1.3\ntt,2.4e9,0.9,1.1\n")
    path = tmp_path / "six_bit.png"
    plots.phase_rms_6bit_against_frequency(record, transistors, "model, test case", path)
    assert path.exists()
    other = write(tmp_path, "other.csv", "corner,frequency_hz,phase_rms_deg,phase_rms_6bit_deg\nss_hot,2.3e9,1.1,1.3\n")
    with pytest.raises(plots.PlotError, match="tt"):
        plots.phase_rms_6bit_against_frequency(record, other, "model, test case", tmp_path / "missing.png")
