import numpy as np
import pytest

from benches import yield_record


def write_sample(folder, index, untrimmed, code, trimmed, extra=""):
    run = folder / "spec" / "model" / f"ss_cold_sample_{index}"
    run.mkdir(parents=True)
    (run / "command.log").write_text(f"fc_untrimmed_hz = {untrimmed}\ncode_found = {code}\n"
                                     f"fc_trimmed_hz = {trimmed}\n{extra}")


def test_figures_reads_printed_lines():
    found = yield_record.figures("bench says hello\nfc_trimmed_hz = 251.5\n  code_found = 19\n")
    assert found == {"fc_trimmed_hz": 251.5, "code_found": 19.0}


def test_figures_rejects_garbled_value():
    with pytest.raises(yield_record.RecordError):
        yield_record.figures("fc_trimmed_hz = 25x.1\n")


def test_summary_counts_samples_outside_in_either_order(tmp_path):
    write_sample(tmp_path, 1, 220.0, 20, 263.0)
    write_sample(tmp_path, 2, 230.0, 17, 250.0)
    write_sample(tmp_path, 10, 210.0, 25, 237.0)
    rows = yield_record.samples(tmp_path, "ss_cold", 3)
    assert list(rows[:, 0]) == [1, 2, 10]
    lines = yield_record.summary(rows)
    assert "yield_pct = 33.33" in lines
    assert "trimmed_min_hz = 237" in lines
    assert "trimmed_max_hz = 263" in lines
    assert "untrimmed_mean_hz = 220" in lines
    assert sum(line.startswith("outside:") for line in lines) == 2
    assert yield_record.summary(rows[::-1])[:2] == lines[:2]


def test_sigma_is_relative_to_mean(tmp_path):
    write_sample(tmp_path, 1, 200.0, 16, 240.0)
    write_sample(tmp_path, 2, 220.0, 16, 260.0)
    lines = yield_record.summary(yield_record.samples(tmp_path, "ss_cold", 2))
    sigma = 100 * np.std([200.0, 220.0], ddof=1) / 210.0
    assert f"untrimmed_sigma_pct = {sigma:.4g}" in lines


def test_missing_sample_fails(tmp_path):
    write_sample(tmp_path, 1, 220.0, 20, 250.0)
    with pytest.raises(yield_record.RecordError):
        yield_record.samples(tmp_path, "ss_cold", 2)


def test_missing_figure_fails(tmp_path):
    run = tmp_path / "spec" / "model" / "ss_cold_sample_1"
    run.mkdir(parents=True)
    (run / "command.log").write_text("fc_untrimmed_hz = 220\ncode_found = 20\n")
    with pytest.raises(yield_record.RecordError):
        yield_record.samples(tmp_path, "ss_cold", 1)


def test_figures_rejects_repeated_or_infinite():
    with pytest.raises(yield_record.RecordError):
        yield_record.figures("code_found = 19\ncode_found = 20\n")
    with pytest.raises(yield_record.RecordError):
        yield_record.figures("fc_trimmed_hz = inf\n")
