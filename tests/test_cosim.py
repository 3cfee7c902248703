import re
import resource
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "orrbq_cal.sv"
DECK = ROOT / "tests" / "cases" / "cosim" / "cal_cosim.cir"

# 64 kHz x 44/41 gives 134 counts in every window
EXPECTED_CODE = 0


def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not on PATH"
    return path


def figure(log, name):
    values = re.findall(rf"^{name} = (\S+)\s*$", log, re.MULTILINE)
    assert len(values) == 1, f"{name}: expected one line, found {values}\n{log[-3000:]}"
    return float(values[0])


def test_cosim_calibration(tmp_path):
    # the wrapper opens orrbq_cal.vvp in the folder ngspice runs in
    build = subprocess.run(
        [tool("iverilog"), "-g2012", "-o", str(tmp_path / "orrbq_cal.vvp"), str(RTL)],
        capture_output=True, text=True, timeout=120,
    )
    assert build.returncode == 0, build.stdout + build.stderr

    # ngspice hangs when the vvp cannot be opened, so the time-out matters
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run = subprocess.run(
        [tool("ngspice"), "-b", str(DECK)],
        capture_output=True, text=True, timeout=600, cwd=tmp_path,
    )
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    log = run.stdout + run.stderr
    assert run.returncode == 0, log[-3000:]

    t_done_ms = figure(log, "t_done_ms")
    code = figure(log, "code")
    print(f"t_done_ms = {t_done_ms:.4f}, code = {code:g}, ngspice cpu = {cpu:.2f} s")

    assert 13.0 <= t_done_ms <= 13.3
    assert code == EXPECTED_CODE
