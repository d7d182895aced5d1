import shutil
from pathlib import Path

import pytest

from ammvec import flow
from ammvec.flow import FlowError

CASES = Path(__file__).parent / "cases"


@pytest.fixture
def work(tmp_path):
    copy = tmp_path / "flow"
    shutil.copytree(CASES / "flow", copy)
    return copy


def logs(work):
    return flow.folder(work, "logs")


def reports(work):
    return flow.folder(work, "reports")


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


# Known answer

def test_figures_from_the_final_reports(work):
    figures = flow.figures(work)
    assert figures["setup_slack_ns"] == 0.0864364
    assert figures["hold_slack_ns"] == 0.16527
    assert (figures["drc_violations"], figures["antenna_violations"], figures["route_violations"]) == (2, 1, 3)
    assert (figures["cell_count"], figures["cell_area_um2"], figures["core_area_um2"]) == (239, 2369.77, 4086.42)


def test_printed_figures(work, capsys):
    assert flow.main(["--work", str(work), "--reports-only"]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 0.0864" in lines
    assert "route_violations = 3" in lines


# Reports that must fail

@pytest.mark.parametrize("path", [
    "logs/sky130hd/ammvec_ctrl/base/6_report.json",
    "logs/sky130hd/ammvec_ctrl/base/6_report.log",
    "logs/sky130hd/ammvec_ctrl/base/5_2_route.json",
    "reports/sky130hd/ammvec_ctrl/base/6_finish.rpt",
    "reports/sky130hd/ammvec_ctrl/base/5_route_drc.rpt",
])
def test_missing_report(work, path):
    (work / path).unlink()
    with pytest.raises(FlowError, match="missing"):
        flow.figures(work)


def test_truncated_metrics(work):
    shutil.copy(CASES / "flow_truncated_report.json", logs(work) / "6_report.json")
    with pytest.raises(FlowError, match="not JSON"):
        flow.figures(work)


@pytest.mark.parametrize("folder, name, old, new, message", [
    ("logs", "6_report.json", '"finish__timing__hold__ws": 0.16527', '"finish__timing__hold__ws": "N/A"',
     "finish__timing__hold__ws"),
    ("logs", "6_report.log", "read_liberty -corner fast", "read_liberty -corner typical", "corners"),
    ("reports", "6_finish.rpt", "worst slack max 0.09", "worst slack max -0.09", "6_finish.rpt"),
    ("reports", "6_finish.rpt", "worst slack max 0.09", "worst slack max INF0", "worst setup slack"),
    ("logs", "5_2_route.json", '"detailedroute__route__drc_errors": 2', '"detailedroute__route__drc_errors": 0',
     "markers"),
], ids=["missing hold slack", "one corner only", "slack differs from the report", "unparsed slack",
        "markers differ from the metrics"])
def test_garbled_report(work, folder, name, old, new, message):
    edit(flow.folder(work, folder) / name, old, new)
    with pytest.raises(FlowError, match=message):
        flow.figures(work)


def test_failed_check_prints_no_figures(work, capsys):
    (logs(work) / "6_report.json").unlink()
    assert flow.main(["--work", str(work), "--reports-only"]) == 1
    assert capsys.readouterr().out == ""


def test_failed_flow_exits_non_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "no_flow"))
    assert flow.main(["--work", str(tmp_path / "work")]) == 1
    captured = capsys.readouterr()
    assert "=" not in captured.out
    assert "the flow stopped" in captured.err
