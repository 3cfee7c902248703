import pytest

from orrbq_meas import MeasureError, code


def counts(scale):
    return [code.count(scale * 64e3 * (28 + c) / 41) for c in range(32)]


def brute_force(table):
    return max((c for c in range(32) if table[c] <= code.TARGET), default=0)


def test_count():
    assert code.count(64000) == 125
    assert code.count(0) == 0
    assert code.count(1e9) == 255
    assert code.count(512 * 126 - 1e-6) == 125
    assert code.count(512 * 126) == 126
    with pytest.raises(MeasureError):
        code.count(-1.0)


def test_nominal_and_corners():
    assert code.search(counts(1.0)) == 13
    assert code.search(counts(0.72)) == 29
    assert code.search(counts(1.33)) == 3
    assert code.predict_code([1.33 * 64e3 * (28 + c) / 41 for c in range(32)]) == 3


def test_stuck_counters():
    assert code.search(lambda c: 0) == 31
    assert code.search(lambda c: 255) == 0


@pytest.mark.parametrize("scale", [0.6, 0.72, 0.85, 0.97, 1.0, 1.03, 1.15, 1.33, 1.45])
def test_matches_brute_force(scale):
    table = counts(scale)
    assert code.search(table) == brute_force(table)


def test_trials_follow_the_bits():
    trials = []
    code.search(lambda c: trials.append(c) or counts(1.0)[c])
    assert trials == [16, 8, 12, 14, 13]


def test_bad_tables():
    with pytest.raises(MeasureError):
        code.search([0] * 31)
    with pytest.raises(MeasureError):
        code.search(lambda c: 256)
    with pytest.raises(MeasureError):
        code.search(lambda c: 12.5)


def test_code_for_cutoff():
    cutoffs = [200.0 + 5.0 * c for c in range(32)]
    assert code.code_for_cutoff(cutoffs) == 10
    assert code.code_for_cutoff(cutoffs, target_hz=252.5) == 10
    assert code.code_for_cutoff(cutoffs, target_hz=1e3) == 31


def test_fc_bisect():
    calls = []

    def measure(c):
        calls.append(c)
        return 200.0 + 5.0 * c

    assert code.fc_bisect(measure) == (10, 250.0)
    assert len(calls) <= 6
    assert code.fc_bisect(lambda c: 300.0) == (0, 300.0)
    assert code.fc_bisect(lambda c: 100.0) == (31, 100.0)
