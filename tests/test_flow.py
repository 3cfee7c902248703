from pathlib import Path

import pytest

from benches import flow as flow_bench
from orrbq_meas import MeasureError, flow

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def test_route_violations_are_the_last_count():
    assert flow.route_violations(case("route.json")) == 3


@pytest.mark.parametrize("name", ["route_no_total.json", "route_cut.json"])
def test_route_metrics_without_the_count_fail(name):
    with pytest.raises(MeasureError):
        flow.route_violations(case(name))


@pytest.mark.parametrize("text", ['{"detailedroute__route__drc_errors": -1}',
                                  '{"detailedroute__route__drc_errors": 2.5}',
                                  '{"detailedroute__route__drc_errors": null}',
                                  '[0]'])
def test_route_count_must_be_a_count(text):
    with pytest.raises(MeasureError):
        flow.route_violations(text)


def test_slack_of_a_timing_log():
    assert flow.worst_slacks(case("timing.log")) == {"setup": pytest.approx(4996.9795), "hold": pytest.approx(0.2323)}


def test_worst_slack_in_either_order():
    text = case("worst_twice.log")
    backwards = "\n".join(reversed(text.splitlines())) + "\n"
    for log in (text, backwards):
        assert flow.worst_slacks(log) == {"setup": pytest.approx(-0.25), "hold": pytest.approx(0.08)}


@pytest.mark.parametrize("name", ["worst_garbled.log", "worst_no_path.log", "worst_no_hold.log", "route.json"])
def test_unreadable_slack_fails(name):
    with pytest.raises(MeasureError):
        flow.worst_slacks(case(name))


def test_unloaded_drivers_need_no_parasitics():
    assert flow.unannotated_loads(case("timing.log")) == []


def test_a_loaded_driver_without_parasitics_is_listed():
    assert flow.unannotated_loads(case("unannotated.log")) == ["state[1]_reg/Q"]


@pytest.mark.parametrize("name", ["annotation_cut.log", "worst_twice.log"])
def test_unreadable_annotation_fails(name):
    with pytest.raises(MeasureError):
        flow.unannotated_loads(case(name))


def test_partial_annotation_fails():
    text = case("timing.log").replace("Found 0 partially", "Found 2 partially")
    with pytest.raises(MeasureError, match="partially"):
        flow.unannotated_loads(text)


def test_cell_usage_leaves_out_fill_tap_and_decap():
    cells, area = flow.cell_usage(case("timing.log"))
    assert cells == 37
    assert area == pytest.approx(4 * 25.024 + 3.7536 + 10 * 25.024 + 2 * 3.7536 + 20 * 3.7536)


@pytest.mark.parametrize("name", ["cells_garbled.log", "worst_twice.log"])
def test_unreadable_cell_usage_fails(name):
    with pytest.raises(MeasureError):
        flow.cell_usage(case(name))


def test_timing_script_reads_one_corner_with_derate():
    script = flow_bench.TIMING.format(liberty="/lib/slow.lib", results="/work/results", sdc="/repo/top.sdc",
                                      folder="/work", corner="slow")
    assert script.count("read_liberty") == 1
    assert "read_liberty {/lib/slow.lib}" in script
    assert "read_spef {/work/results/6_final.spef}" in script
    assert "set_timing_derate -early 0.95" in script
    assert "set_timing_derate -late 1.05" in script
