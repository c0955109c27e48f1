import json
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from flow import FlowError, read_sta, route_drc, summary  # noqa: E402
from tisane.icarus import SimulationError, figure  # noqa: E402

STA_LOG = """\
report_checks output
setup_slack_ns 0.1274
hold_slack_ns -0.0500
max_slew_violations 0
max_capacitance_violations 2
max_fanout_violations 1
[INFO ANT-0002] Found 3 net violations.
antenna_violations 3
"""


def corner(setup, hold, slew=0, capacitance=0, fanout=0, antenna=0):
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "max_slew_violations": slew,
            "max_capacitance_violations": capacitance, "max_fanout_violations": fanout,
            "antenna_violations": antenna}


# icarus figures

def test_figure_reads_its_count():
    assert figure("a line\nfailures = 7\n", "failures") == 7


@pytest.mark.parametrize("output", ["", "failures = \n", "failures = x\n", "failures = -1\n",
                                    "failures = 1.5\n", "failures = 0\nfailures = 0\n"])
def test_figure_missing_or_garbled_fails(output):
    with pytest.raises(SimulationError):
        figure(output, "failures")


def test_figure_ignores_other_names():
    assert figure("unknown_outputs = 3\nchecked = 72\n", "checked") == 72


# flow timing log

def test_sta_log_read():
    figures = read_sta(STA_LOG)
    assert figures == corner(0.1274, -0.05, capacitance=2, fanout=1, antenna=3)


@pytest.mark.parametrize("drop", ["setup_slack_ns", "hold_slack_ns", "antenna_violations"])
def test_sta_log_missing_line_fails(drop):
    text = "\n".join(line for line in STA_LOG.splitlines() if not line.startswith(drop))
    with pytest.raises(FlowError):
        read_sta(text)


@pytest.mark.parametrize("old, new", [("setup_slack_ns 0.1274", "setup_slack_ns INF"),
                                      ("hold_slack_ns -0.0500", "hold_slack_ns nan?"),
                                      ("max_slew_violations 0", "max_slew_violations 1.5"),
                                      ("max_fanout_violations 1", "max_fanout_violations -1")])
def test_sta_log_garbled_fails(old, new):
    with pytest.raises(FlowError):
        read_sta(STA_LOG.replace(old, new))


def test_sta_log_truncated_fails():
    with pytest.raises(FlowError):
        read_sta(STA_LOG[:STA_LOG.index("max_slew")])


# routing metrics

def test_route_drc_read(tmp_path):
    path = tmp_path / "5_2_route.json"
    path.write_text(json.dumps({"detailedroute__route__drc_errors": 4}))
    assert route_drc(path) == 4


@pytest.mark.parametrize("content", ["", "{", json.dumps({}),
                                     json.dumps({"detailedroute__route__drc_errors": "0"}),
                                     json.dumps({"detailedroute__route__drc_errors": -1})])
def test_route_drc_missing_or_garbled_fails(tmp_path, content):
    path = tmp_path / "5_2_route.json"
    path.write_text(content)
    with pytest.raises(FlowError):
        route_drc(path)


def test_route_drc_no_file_fails(tmp_path):
    with pytest.raises(FlowError):
        route_drc(tmp_path / "absent.json")


# worst over both corners

@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_summary_takes_the_worst_corner(order):
    values = {"slow": corner(0.2, 0.5, slew=1, antenna=2),
              "fast": corner(0.7, -0.1, capacitance=3, antenna=2)}
    figures = summary(5, {name: values[name] for name in order})
    assert figures == {"violations": 5 + 2 + 1 + 3, "setup_slack_ns": 0.2, "hold_slack_ns": -0.1}
