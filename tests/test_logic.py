import re
import shutil

import numpy as np
import pytest

from benches import common, logic, track
from orrbq_meas import code as calibration

CASES = common.ROOT / "tests" / "cases" / "logic"
VDD = 1.8


class Plot:
    def __init__(self, time, waves):
        self.scale = time
        self._waves = waves

    def __getitem__(self, name):
        return self._waves[name[2:-1]]


def square(time, hz, start=0.0):
    return np.where((time >= start) & (((time - start) * hz) % 1.0 < 0.5), VDD, 0.0)


# frequency per code
def test_frequency_of_a_square_wave():
    time = np.arange(0, 2e-3, 0.1e-6)
    edges = track.edges(time, square(time, 64e3, start=0.3e-6), VDD / 2)
    assert logic.frequency(edges, 0.1e-3, 1.9e-3) == pytest.approx(64e3, rel=1e-4)


def test_flat_wave_reads_as_stalled():
    time = np.arange(0, 1e-3, 0.1e-6)
    edges = track.edges(time, np.full(time.size, VDD / 2), VDD / 2)
    assert logic.frequency(edges, 0.0, 1e-3) == 0.0


def test_two_edges_cannot_be_measured():
    with pytest.raises(common.BenchError, match="too few"):
        logic.frequency(np.array([1e-4, 2e-4]), 0.0, 1e-3)


def test_frequency_by_code_segment():
    time = np.arange(0, logic.FIRST_CODE_AT + logic.rule.CODES * logic.SEGMENT, 0.2e-6)
    wave = np.zeros(time.size)
    for code in range(logic.rule.CODES):
        start = logic.FIRST_CODE_AT + code * logic.SEGMENT
        inside = (time >= start) & (time < start + logic.SEGMENT)
        wave[inside] = square(time[inside], 40e3 + 1e3 * code, start)
    measured = logic.code_frequencies(time, wave, VDD / 2)
    assert measured == pytest.approx([40e3 + 1e3 * code for code in range(32)], rel=1e-3)


def test_deck_steps_the_code_once_a_segment():
    deck = logic.frequency_deck(VDD)
    for code in range(logic.rule.CODES):
        middle = logic.FIRST_CODE_AT + (code + 0.5) * logic.SEGMENT
        read = 0
        for bit in range(5):
            numbers = re.search(rf"^vc{bit} code{bit} 0 pwl\((.*)\)$", deck, re.MULTILINE).group(1).split()
            times, levels = (np.array(numbers[index::2], dtype=float) for index in (0, 1))
            read += int(np.interp(middle, times, levels) > VDD / 2) << bit
        assert read == code


# codes the search can reach
def test_uniform_counts():
    assert logic.reachable_codes([20e3] * 32) == {31}
    assert logic.reachable_codes([0.0] * 32) == {31}
    assert logic.reachable_codes([134 * 512.0] * 32) == {0}


def test_decision_near_the_boundary_goes_both_ways():
    # 125 counts up to code 16 and 130 from code 18, with code 17 between
    table = [125 * 512.0] * 17 + [127.2 * 512.0] + [130 * 512.0] * 14
    assert logic.reachable_codes(table) == {16, 17}
    table[17] = 128 * 512.0
    assert logic.reachable_codes(table) == {16}


def test_short_table_fails():
    with pytest.raises(common.BenchError):
        logic.reachable_codes([64e3] * 31)


# one search in the waves
def search_waves(done_edge=calibration.SEARCH_CYCLES, code=16, osc_en_after_done=False):
    time = np.arange(0, 15e-3, 0.5e-6)
    start = logic.event_time(logic.RELEASE)
    clock = logic.CLOCK_DELAY + np.arange(600) * logic.PERIOD
    after = clock[clock > start]
    running, done = after[logic.START_EDGES - 1] + 0.1e-6, after[done_edge - 1] + 0.1e-6
    waves = {"clk": square(time, calibration.CLK_HZ, logic.CLOCK_DELAY),
             "rstn": np.where(time >= start, VDD, 0.0),
             "en": np.full(time.size, VDD),
             "done": np.where(time >= done, VDD, 0.0),
             "osc_en": np.where((time >= running) & ((time < done) | osc_en_after_done), VDD, 0.0),
             "kick": np.zeros(time.size)}
    value = np.where(time >= done, code, calibration.IDLE_CODE)
    for bit in range(5):
        waves[f"code{bit}"] = np.where((value >> bit) & 1, VDD, 0.0)
    return logic.Waves(Plot(time, waves), VDD), start, float(time[-1])


def run_search(**change):
    waves, start, stop = search_waves(**change)
    failures, notes = [], []
    code = logic.search_checks(waves, "case", start, stop, {16, 17}, failures.append, notes)
    return code, failures


def test_search_on_time():
    assert run_search() == (16, [])


@pytest.mark.parametrize("change, message", [
    ({"done_edge": calibration.SEARCH_CYCLES + 3}, "clock edge 431"),
    ({"code": 20}, "code 20"),
    ({"osc_en_after_done": True}, "OSC_EN high after DONE"),
])
def test_search_faults(change, message):
    code, failures = run_search(**change)
    assert len(failures) == 1 and message in failures[0], failures


# reset test log
def test_reset_log_clean():
    assert logic.parse_reset((CASES / "reset_clean.log").read_text()) == 0


def test_reset_log_unknown():
    assert logic.parse_reset((CASES / "reset_unknown.log").read_text()) == 9


@pytest.mark.parametrize("text", [
    (CASES / "reset_garbled.log").read_text(),
    "checks = 108\n",
    "checks = 107\nunknown_bits = 0\n",
    "checks = 108\nunknown_bits = 8\n",
    "",
])
def test_reset_log_garbled(text):
    with pytest.raises(common.BenchError):
        logic.parse_reset(text)


# reset test in Icarus
@pytest.fixture
def icarus():
    for name in ("iverilog", "vvp"):
        assert shutil.which(name), f"{name} is not on PATH"


def test_reset_test_on_the_rtl(icarus, tmp_path):
    assert logic.reset_test(tmp_path) == 0


def test_reset_test_without_asynchronous_clear(icarus, tmp_path):
    # every output of all 27 instances is unknown until the first clock edge
    design = tmp_path / "orrbq_cal.sv"
    text = (common.ROOT / "rtl" / "orrbq_cal.sv").read_text()
    design.write_text(text.replace("@(posedge clk or negedge enabled)", "@(posedge clk)"))
    assert design.read_text() != text
    assert logic.reset_test(tmp_path, design) == 27 * 8
