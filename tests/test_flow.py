import pytest

from gwatsense.benches import flow

SESSION = """unannotated_nets 0
fine_clock_period 0.833300
worst slack max -0.5506
worst slack min 0.2509
"""

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 88.
[INFO DRT-0199]   Number of violations = 21.
[INFO DRT-0199]   Number of violations = 2.
"""

ROUTE_REPORT = """violation type: Metal Spacing
	srcs: net:VDD net:cco_clk
	bbox = (1.0600, 67.7200) - (1.3600, 67.9400) on Layer Metal3
violation type: Metal Spacing
	srcs: net:VDD net:drive
	bbox = (1.0600, 128.6200) - (1.3600, 128.8400) on Layer Metal3
"""


def test_read_session_takes_each_figure():
    figures = flow.read_session(SESSION)
    assert figures == {"unannotated": 0, "period": 0.8333, "setup": -0.5506, "hold": 0.2509}


@pytest.mark.parametrize("old, new", [("worst slack max -0.5506\n", ""), ("-0.5506", "INF"),
                                      ("unannotated_nets 0", "unannotated_nets 4"),
                                      ("fine_clock_period 0.833300", "fine_clock_period 0")])
def test_read_session_rejects_a_garbled_report(old, new):
    with pytest.raises(ValueError):
        flow.read_session(SESSION.replace(old, new))


def test_worst_takes_the_lower_slack_of_either_corner():
    slow = {"period": 0.8333, "setup": -0.55, "hold": 0.25}
    fast = {"period": 0.8333, "setup": 0.26, "hold": 0.10}
    for corners in ({"slow": slow, "fast": fast}, {"fast": fast, "slow": slow}):
        result = flow.worst(corners)
        assert result["setup"] == -0.55
        assert result["hold"] == 0.10
        assert result["fine_clock_mhz"] == pytest.approx(1200.05, abs=0.01)


def test_worst_rejects_corners_timed_at_different_clocks():
    with pytest.raises(ValueError):
        flow.worst({"slow": {"period": 0.8333, "setup": 0, "hold": 0},
                    "fast": {"period": 1.0, "setup": 0, "hold": 0}})


def test_route_violations_is_the_last_count():
    assert flow.route_violations(ROUTE_LOG, ROUTE_REPORT) == 2
    assert flow.route_violations(ROUTE_LOG.replace("= 2.", "= 0."), "") == 0


@pytest.mark.parametrize("log, report", [(ROUTE_LOG, ""), ("", ROUTE_REPORT),
                                         (ROUTE_LOG.replace("= 2.", "= two."), ROUTE_REPORT)])
def test_route_violations_rejects_a_report_that_does_not_agree(log, report):
    with pytest.raises(ValueError):
        flow.route_violations(log, report)


def test_missing_results_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(flow, "RESULTS", tmp_path)
    with pytest.raises(FileNotFoundError, match="6_final"):
        flow.routed_files()
