import json
from pathlib import Path

import pytest

from kuslo import flow

CASES = Path(__file__).resolve().parent / "cases" / "flow"

FILES = {
    "5_2_route.json": "logs",
    "6_report.json": "logs",
    "6_finish_corners.rpt": "reports",
    "6_power_typical.rpt": "reports",
}


def reset_table(check, corner, rows):
    body = "\n".join(f"{group:<40}{value:.4f}" for group, value in rows)
    return ("\n" + "=" * 74 + f"\nfinish ref_rst_n {check} at {corner}\n" + "-" * 74
            + "\nGroup                                    Slack\n" + "-" * 46 + f"\n{body}\n\n")


RESET_SECTIONS = (reset_table("recovery", "slow", [("asynchronous", 7.1234)])
                  + reset_table("removal", "slow", [("asynchronous", 0.4321)])
                  + reset_table("recovery", "fast", [("asynchronous", 7.6543)])
                  + reset_table("removal", "fast", [("asynchronous", 0.2109)]))


def case(name):
    text = (CASES / name).read_text()
    return text + RESET_SECTIONS if name == "6_finish_corners.rpt" else text


def lay_out(work, replace=None):
    """The case files where the flow leaves them under WORK_HOME, with any of them replaced or removed."""
    replace = replace or {}
    places = flow.folders(work)
    for name, kind in FILES.items():
        places[kind].mkdir(parents=True, exist_ok=True)
        text = replace.get(name, case(name))
        if text is not None:
            (places[kind] / name).write_text(text)
    return work


def slack_table(title_side, corner, rows):
    body = "\n".join(f"{group:<40}{value:.4f}" for group, value in rows)
    return ("\n" + "=" * 74 + f"\nfinish report_checks -path_delay {title_side} -scenes {corner} -format slack_only "
            "-digits 4\n" + "-" * 74 + "\nGroup                                    Slack\n" + "-" * 46 + f"\n{body}\n\n")


# the figures
def test_figures_from_the_flow_folders(tmp_path):
    figures = flow.figures(lay_out(tmp_path))
    assert figures["route_violations"] == 4
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.2238)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.3527)
    assert figures["setup_slack_fast_ns"] == pytest.approx(1.9875)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.1717)
    assert figures["reset_recovery_slack_slow_ns"] == pytest.approx(7.1234)
    assert figures["reset_removal_slack_slow_ns"] == pytest.approx(0.4321)
    assert figures["reset_recovery_slack_fast_ns"] == pytest.approx(7.6543)
    assert figures["reset_removal_slack_fast_ns"] == pytest.approx(0.2109)
    assert figures["power_mw"] == pytest.approx(2.5209)
    assert figures["core_area_um2"] == pytest.approx(24604.8)
    assert figures["cells"] == 1397
    assert list(figures)[:5] == ["route_violations", "setup_slack_slow_ns", "hold_slack_slow_ns",
                                 "setup_slack_fast_ns", "hold_slack_fast_ns"]


# routing
def test_route_violations_keep_the_last_antenna_check():
    metrics = flow.read_metrics(CASES / "5_2_route.json")
    assert flow.route_violations(metrics, "case") == 3 + 1


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"])
def test_route_violations_need_both_counts(key):
    metrics = flow.read_metrics(CASES / "5_2_route.json")
    del metrics[key]
    with pytest.raises(flow.FlowError, match=key):
        flow.route_violations(metrics, "case")


@pytest.mark.parametrize("value", ["0", None, 1.5, -1, True])
def test_route_violations_reject_a_value_that_is_no_count(value):
    metrics = flow.read_metrics(CASES / "5_2_route.json")
    metrics["detailedroute__route__drc_errors"] = value
    with pytest.raises(flow.FlowError, match="not a"):
        flow.route_violations(metrics, "case")


# slack tables
@pytest.mark.parametrize("rows, worst", [
    ([("asynchronous", 5.3), ("path delay", 0.36), ("div_clk", 3.72), ("ref_clk", -0.12)], -0.12),
    ([("asynchronous", -0.40), ("path delay", 0.36), ("div_clk", 3.72), ("ref_clk", 0.22)], -0.40),
])
def test_worst_group_is_picked_in_either_order(rows, worst):
    text = (slack_table("max", "slow", rows) + slack_table("min", "slow", [("ref_clk", 0.5)])
            + slack_table("max", "fast", [("ref_clk", 2.0)]) + slack_table("min", "fast", [("ref_clk", 0.1)]))
    slacks = flow.corner_slacks(text, "case")
    assert slacks[("slow", "max")] == pytest.approx(worst)
    assert slacks[("fast", "max")] == pytest.approx(2.0)


@pytest.mark.parametrize("slow_hold, fast_hold", [(0.10, 0.30), (0.30, 0.10)])
def test_worst_corner_is_checked_against_the_flow_metric_in_either_order(slow_hold, fast_hold):
    text = (slack_table("max", "slow", [("ref_clk", 0.22)]) + slack_table("min", "slow", [("ref_clk", slow_hold)])
            + slack_table("max", "fast", [("ref_clk", 2.71)]) + slack_table("min", "fast", [("ref_clk", fast_hold)]))
    slacks = flow.corner_slacks(text, "case")
    assert slacks[("slow", "min")] == pytest.approx(slow_hold)
    assert slacks[("fast", "min")] == pytest.approx(fast_hold)
    metrics = {"finish__timing__setup__ws": 0.2201, "finish__timing__hold__ws": 0.1003}
    flow.check_worst(slacks, metrics, "case")
    metrics["finish__timing__hold__ws"] = 0.30
    with pytest.raises(flow.FlowError, match="disagrees"):
        flow.check_worst(slacks, metrics, "case")


def test_path_reports_beside_the_tables_are_skipped():
    slacks = flow.corner_slacks(case("6_finish_corners.rpt"), "case")
    assert sorted(slacks) == [("fast", "max"), ("fast", "min"), ("slow", "max"), ("slow", "min")]


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("-path_delay min -scenes fast -format slack_only", "-path_delay min -scenes typ"
                                                                                 " -format slack_only"),
     "no slack table for min paths at the fast corner"),
    (lambda text: text.replace("div_clk                                 0.6478", "div_clk    n/a"), "cannot read"),
    (lambda text: text.replace("Group                                    Slack", "Group", 1), "no slack table"),
    (lambda text: text.replace("ref_clk                                 0.2238\n", ""), "disagrees"),
    (lambda text: text + slack_table("max", "slow", [("ref_clk", 0.22)]), "appears twice"),
    (lambda text: text.replace("-" * 74 + "\nGroup", "Group", 1), "incomplete"),
    (lambda text: "", "no slack table"),
])
def test_garbled_or_missing_slack_tables_fail(tmp_path, edit, message):
    work = lay_out(tmp_path, {"6_finish_corners.rpt": edit(case("6_finish_corners.rpt"))})
    with pytest.raises(flow.FlowError, match=message):
        flow.figures(work)


# power
@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("Corner: typical", "Corner: slow"), "typical"),
    (lambda text: text.replace("Total                1.8851e-03", "Total                garbled"), "0 power totals"),
    (lambda text: text + text.split("\n", 1)[1], "2 power totals"),
    (lambda text: text.replace("2.5209e-03 100.0%", "0.0000e+00 100.0%"), "total power"),
])
def test_garbled_power_reports_fail(edit, message):
    with pytest.raises(flow.FlowError, match=message):
        flow.typical_power_mw(edit(case("6_power_typical.rpt")), "case")


# missing and broken files
@pytest.mark.parametrize("name", list(FILES))
def test_a_missing_file_fails(tmp_path, name):
    work = lay_out(tmp_path, {name: None})
    with pytest.raises(flow.FlowError, match=f"no .*{name}"):
        flow.figures(work)


def test_a_broken_metrics_file_fails(tmp_path):
    work = lay_out(tmp_path, {"6_report.json": case("6_report.json")[:-40]})
    with pytest.raises(flow.FlowError, match="cannot read"):
        flow.figures(work)


@pytest.mark.parametrize("key", ["finish__design__core__area", "finish__timing__hold__ws"])
def test_a_missing_finish_metric_fails(tmp_path, key):
    metrics = json.loads(case("6_report.json"))
    del metrics[key]
    work = lay_out(tmp_path, {"6_report.json": json.dumps(metrics)})
    with pytest.raises(flow.FlowError, match=key):
        flow.figures(work)


def test_a_failing_run_script_stops_the_bench(tmp_path, monkeypatch):
    script = tmp_path / "run.sh"
    script.write_text("echo synthesis\necho 'make: *** [finish] Error 2'\nexit 2\n")
    monkeypatch.setattr(flow, "RUN_SCRIPT", script)
    with pytest.raises(flow.FlowError, match=r"exited with 2(.|\n)*Error 2"):
        flow.run_flow(tmp_path / "work", tmp_path / "run.log")


# recovery and removal on the synchronised reference reset
def test_reset_slacks_take_the_asynchronous_group():
    text = RESET_SECTIONS.replace("asynchronous                            0.4321",
                                  "ref_clk                                 3.0000\nasynchronous                            -0.0500")
    resets = flow.reset_slacks(text, "case")
    assert resets[("slow", "removal")] == pytest.approx(-0.05)
    assert resets[("fast", "recovery")] == pytest.approx(7.6543)


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("ref_rst_n removal at fast", "ref_rst_n removal at typ"),
     "no removal slack on ref_rst_n at the fast corner"),
    (lambda text: text.replace("asynchronous                            7.1234", "ref_clk    7.1234"),
     "no recovery or removal path"),
    (lambda text: text.replace("asynchronous                            0.2109", "asynchronous    n/a"), "cannot read"),
    (lambda text: text.replace("Group                                    Slack\n" + "-" * 46 + "\nasynchronous"
                               "                            7.6543", ""), "no slack table"),
])
def test_garbled_or_missing_reset_slacks_fail(tmp_path, edit, message):
    text = (CASES / "6_finish_corners.rpt").read_text() + edit(RESET_SECTIONS)
    work = lay_out(tmp_path, {"6_finish_corners.rpt": text})
    with pytest.raises(flow.FlowError, match=message):
        flow.figures(work)
