import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "orrbq_cal.sv"
BENCH = ROOT / "tests" / "rtl" / "tb_orrbq_cal.sv"

CASES = [
    "scale_100",
    "scale_075",
    "scale_130",
    "timing",
    "count_126",
    "count_127",
    "slow_osc",
    "stuck_low",
    "stuck_high",
    "stall_between",
    "stall_window",
    "en_abort",
    "en_rerun",
    "rstn_abort",
    "unknown_inputs",
]

LATCH_CELLS = re.compile(r"\$_?dlatch|\$adlatch", re.IGNORECASE)
FLOP_LINE = re.compile(
    r"^\s*(\d+)\s+\$_?(?:a|s|al)?dff\w*\s*$", re.IGNORECASE)


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("rtl")
    image = folder / "tb_orrbq_cal.vvp"
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(image), str(BENCH), str(RTL)],
        capture_output=True, text=True, timeout=120,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    return image


@pytest.mark.parametrize("case", CASES)
def test_bench_case(bench, case):
    result = subprocess.run(
        [tool("vvp"), "-n", str(bench), f"+case={case}"],
        capture_output=True, text=True, timeout=300, cwd=bench.parent,
    )
    log = result.stdout + result.stderr
    assert result.returncode == 0, log
    lines = [line for line in result.stdout.splitlines() if line.strip()]
    assert lines, f"no output\n{log}"
    assert not any(line.startswith("FAIL") for line in lines), log
    assert lines[-1].strip() == f"PASS {case}", log


def test_unknown_case_fails(bench):
    result = subprocess.run(
        [tool("vvp"), "-n", str(bench), "+case=nocase"],
        capture_output=True, text=True, timeout=60, cwd=bench.parent,
    )
    lines = [line for line in result.stdout.splitlines() if line.strip()]
    assert lines and lines[-1].startswith("FAIL nocase"), result.stdout


def test_synthesis(tmp_path):
    script = f"read_slang {RTL}; synth -top orrbq_cal; check -assert; stat"
    result = subprocess.run(
        [tool("yosys"), "-p", script],
        capture_output=True, text=True, timeout=300, cwd=tmp_path,
    )
    log = result.stdout + result.stderr
    assert result.returncode == 0, log[-4000:]

    stat = log[log.rfind("Printing statistics"):]
    assert "=== orrbq_cal ===" in stat, "no statistics for orrbq_cal"
    assert not LATCH_CELLS.search(stat), "latch in the netlist"

    flops = 0
    for line in stat.splitlines():
        match = FLOP_LINE.match(line)
        if match:
            flops += int(match.group(1))
    assert flops > 0, "no flip-flop found in the statistics"
    print(f"orrbq_cal flip-flops: {flops}")
