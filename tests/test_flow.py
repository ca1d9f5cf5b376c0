# ==============================================================================
# test_flow.py
# Flow report parsing on known report excerpts
# ==============================================================================
import json
import tomllib
from pathlib import Path

import pytest

from wics import delays, flowreport, make_controller

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return flowreport.sections((CASES / name).read_text())


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------
def test_worst_slack_over_corners_and_groups():
    setup, hold = flowreport.worst_slacks(case("flow_slack.rpt"))
    # setup is worst at the fast corner, hold in the asynchronous group at slow
    assert setup == pytest.approx(0.0125)
    assert hold == pytest.approx(0.0900)


def test_pair_skew_either_order():
    found = case("flow_pair.rpt")
    assert flowreport.pair_skew(found, 3, "slow") == pytest.approx(0.0228, abs=1e-6)
    swapped = (CASES / "flow_pair.rpt").read_text()
    swapped = swapped.replace("bit_flop", "other").replace("flag_flop", "bit_flop").replace("other", "flag_flop")
    assert flowreport.pair_skew(flowreport.sections(swapped), 3, "slow") == pytest.approx(0.0228, abs=1e-6)


def level_sections(text):
    """The pair excerpt renamed as the level sections of p_a[6]."""
    text = text.replace("#### pair 3 bit_flop slow", "#### level 3 bit_flop slow p_a[6]")
    return text.replace("#### pair 3 flag_flop slow", "#### level 3 flag_flop slow p_a[6]")


def test_flag_lead_sign():
    text = level_sections((CASES / "flow_pair.rpt").read_text())
    # decision Q at 0.9137 ns, flag Q at 0.9243 ns: the flag trails
    assert flowreport.flag_lead(flowreport.sections(text), 3, "slow", "p_a[6]") == pytest.approx(-0.0106, abs=1e-6)
    swapped = text.replace("bit_flop", "other").replace("flag_flop", "bit_flop").replace("other", "flag_flop")
    assert flowreport.flag_lead(flowreport.sections(swapped), 3, "slow", "p_a[6]") == pytest.approx(0.0106, abs=1e-6)


def test_flag_lead_reads_q_n():
    text = level_sections((CASES / "flow_pair.rpt").read_text())
    text = text.replace("switched.flag_flop/Q (", "switched.flag_flop/Q_N (")
    assert flowreport.flag_lead(flowreport.sections(text), 3, "slow", "p_a[6]") == pytest.approx(-0.0106, abs=1e-6)


def test_flag_lead_of_another_level_fails():
    text = level_sections((CASES / "flow_pair.rpt").read_text()).replace("slow p_a[6]", "slow n_a[6]")
    with pytest.raises(flowreport.FlowReportError):
        flowreport.flag_lead(flowreport.sections(text), 3, "slow", "n_a[6]")


def test_levels_of_a_step():
    assert flowreport.levels_of(0) == ["p_a[9]", "n_a[9]", "p_b[8]", "n_b[8]"]
    assert flowreport.levels_of(9) == ["p_a[0]", "n_a[0]"]


def test_launch_of_one_level():
    path = flowreport.only_path(case("flow_launch.rpt")["launch p_a[6]"], "launch p_a[6]")
    launch = flowreport.launch(path)
    assert launch["clock"] == pytest.approx(0.5395)
    assert launch["clock_to_q"] == pytest.approx(0.3742)
    assert launch["gate"] == pytest.approx(0.1386)
    assert launch["level"] == pytest.approx(1.0523)


def test_level_two_gates_after_its_flop_fails():
    path = flowreport.only_path(case("flow_launch.rpt")["launch n_b[5]"], "launch n_b[5]")
    with pytest.raises(flowreport.FlowReportError, match="2 gates"):
        flowreport.launch(path)


def test_plain_output():
    found = case("flow_outputs.rpt")
    clock, output = flowreport.plain_output(flowreport.only_path(found["output track"], "output track"))
    assert clock == pytest.approx(0.4974)
    assert output == pytest.approx(0.3564)


def test_cmp_first_deadline_either_order():
    timings = [flowreport.cmp_timing(path) for path in flowreport.paths(case("flow_outputs.rpt")["cmp"])]
    assert timings[0] == pytest.approx({"capture": 0.4712, "setup": 0.2616, "wire": 0.0020}, abs=1e-6)
    assert timings[1] == pytest.approx({"capture": 0.4878, "setup": 0.2550, "wire": 0.0013}, abs=1e-6)
    for order in (timings, timings[::-1]):
        assert flowreport.first_deadline(order)["capture"] == pytest.approx(0.4712, abs=1e-6)


def test_table_reads_back_and_sets_the_cosimulation():
    table = {key: 0.1 * (index + 1) for index, (key, _) in enumerate(flowreport.TABLE_ROWS)}
    assert tomllib.loads(flowreport.table_text(table))["slow"] == pytest.approx(table)
    # the committed table: the DAC levels leave at the launch it states
    launch = delays.CLOCK_TREE + delays.FLOP_TO_PIN + delays.DAC_GATE
    assert launch == pytest.approx(delays.TABLE["dac_launch_ns"] * 1e-9)
    text = make_controller.netlist()
    assert f"rise_delay={delays.DAC_GATE * 1e9:.3f}n" in text
    assert f"delay={delays.FLOP_TO_PIN * 1e9:.3f}n" in text


# ------------------------------------------------------------------------------
# Missing and garbled reports
# ------------------------------------------------------------------------------
def test_missing_report_fails(tmp_path):
    with pytest.raises(flowreport.FlowReportError, match="no such report"):
        flowreport.read(tmp_path)


def test_missing_section_fails():
    with pytest.raises(flowreport.FlowReportError, match="missing"):
        flowreport.worst_slacks(case("flow_pair.rpt"))


def test_truncated_path_fails():
    text = (CASES / "flow_launch.rpt").read_text()
    cut = text[:text.index("             0.0477   slack (MET)")]
    path_lines = flowreport.sections(cut)["launch p_a[6]"]
    with pytest.raises(flowreport.FlowReportError, match="incomplete"):
        flowreport.paths(path_lines)


def test_unknown_row_fails():
    text = (CASES / "flow_launch.rpt").read_text()
    garbled = text.replace("clock source latency", "clock source latency estimate", 1)
    with pytest.raises(flowreport.FlowReportError, match="unparsed"):
        flowreport.paths(flowreport.sections(garbled)["launch p_a[6]"])


def test_garbled_slack_table_fails():
    text = (CASES / "flow_slack.rpt").read_text().replace("0.0407", "n/a")
    with pytest.raises(flowreport.FlowReportError, match="unparsed"):
        flowreport.worst_slacks(flowreport.sections(text))


def test_text_ahead_of_sections_fails():
    with pytest.raises(flowreport.FlowReportError):
        flowreport.sections("No paths found.\n" + (CASES / "flow_slack.rpt").read_text())


def test_metric_missing_fails(tmp_path):
    metrics = tmp_path / "5_2_route.json"
    metrics.write_text(json.dumps({"detailedroute__route__wirelength": 1200}))
    with pytest.raises(flowreport.FlowReportError):
        flowreport.metric(metrics, "detailedroute__route__drc_errors")
    with pytest.raises(flowreport.FlowReportError):
        flowreport.metric(tmp_path / "absent.json", "detailedroute__route__drc_errors")


# ------------------------------------------------------------------------------
# Routed cmp net and comparator arrival
# ------------------------------------------------------------------------------
def test_cmp_net_capacitance_and_pins():
    pins, wire, cells = flowreport.cmp_net(case("flow_cmp_net.rpt")["cmp net"])
    # the larger of each min-max pair, in pF
    assert pins == pytest.approx(0.0172)
    assert wire == pytest.approx(0.0227)
    assert len(cells) == 11 and cells.count("sg13g2_dfrbpq_1") == 1


def test_cmp_net_without_wire_fails():
    lines = [line for line in case("flow_cmp_net.rpt")["cmp net"] if "Wire" not in line]
    with pytest.raises(flowreport.FlowReportError):
        flowreport.cmp_net(lines)


def test_cmp_net_missing_load_fails():
    lines = [line for line in case("flow_cmp_net.rpt")["cmp net"] if "decision_bit[4]" not in line]
    with pytest.raises(flowreport.FlowReportError):
        flowreport.cmp_net(lines)


def test_arrival_is_latest_either_order(tmp_path):
    early, late = tmp_path / "early.log", tmp_path / "late.log"
    early.write_text("delay_ns = 0.9\ncmp_arrival_ns = 1.412\n")
    late.write_text("cmp_arrival_ns = 1.603\n")
    assert flowreport.arrival_from_logs([early, late]) == pytest.approx(1.603)
    assert flowreport.arrival_from_logs([late, early]) == pytest.approx(1.603)


def test_arrival_missing_or_garbled_fails(tmp_path):
    garbled = tmp_path / "garbled.log"
    garbled.write_text("cmp_arrival_ns = nan\n")
    for paths in ([tmp_path / "absent.log"], [garbled], []):
        with pytest.raises((OSError, flowreport.FlowReportError, ValueError)):
            flowreport.arrival_from_logs(paths)


def test_table_keeps_comparator_arrival():
    text = flowreport.arrival_text(1.5, "a test run")
    table = tomllib.loads("[slow]\n" + text)
    assert table["comparator"]["cmp_arrival_ns"] == pytest.approx(1.5)
    assert delays.TABLE_PATH.read_text().count("[comparator]") == 1
