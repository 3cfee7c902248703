#!/usr/bin/env python3
"""Characterise orrbq_osc: osc_char.sp at tt, ss and ff, the chopper check with
a 1 mV offset in series with one transconductor input, and the cost of a 2 ms
transient. Needs build/xschem/orrbq_osc.spice. Exits non-zero on any failure."""
import math
import os
import re
import subprocess
import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent.parent
NETLIST = ROOT / "build" / "xschem" / "orrbq_osc.spice"
CORNERS = {"tt": (1.8, 27), "ss": (1.62, 0), "ff": (1.98, 70)}
TIMEOUT = 3600
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)\s*$")

EXPECTED = [
    "f_osc_3n_hz", "f_osc_3n_fall_hz", "tail_3n_v", "idd_on_a", "idd_off_a",
    "startup_first_trip_us", "startup_first_osc_edge_us", "startup_first_osc_edge_periods",
    "first_pulse_width_ratio", "f_osc_2n_hz", "tail_2n_v", "f_osc_4p5n_hz", "tail_4p5n_v",
    "f_ratio_4p5n_2n", "f_ratio_error_pct", "comparator_delay_ns",
    "comparator_delay_rise_ns", "comparator_delay_fall_ns", "delta_vth_mv",
]
EXPECTED_QUICK = ["f_osc_3n_hz", "f_osc_3n_fall_hz", "tail_3n_v"]


def deck_copy(folder, name, source, corner="tt", netlist=NETLIST, quick=False):
    vdd, temp = CORNERS[corner]
    text = source.read_text()
    text = re.sub(r"^(\.lib \S+) tt$", rf"\1 {corner}", text, count=1, flags=re.M)
    text = re.sub(r"^\.include \S*orrbq_osc\.spice$", f".include {netlist}", text, count=1, flags=re.M)
    text = re.sub(r"^\.param vdd=\S+$", f".param vdd={vdd}", text, count=1, flags=re.M)
    text = re.sub(r"^\.temp \S+$", f".temp {temp}", text, count=1, flags=re.M)
    if quick:
        text = re.sub(r"^\.csparam quick=0$", ".csparam quick=1", text, count=1, flags=re.M)
    path = folder / name
    path.write_text(text)
    return path


def offset_netlist(folder, volts):
    text = NETLIST.read_text()
    lines = text.splitlines()
    for index, line in enumerate(lines):
        words = line.split()
        if words and words[0] == "XMGB":
            if words[2] != "GB":
                sys.exit("XMGB gate is not GB, the offset insertion needs updating")
            words[2] = "GBOS"
            lines[index] = " ".join(words)
            lines.insert(index, f"VOS GBOS GB {volts}")
            break
    else:
        sys.exit("XMGB not found in the netlist")
    path = folder / f"orrbq_osc_vos{volts}.spice"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(deck):
    log = deck.with_suffix(".log")
    try:
        with open(log, "w") as output:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=deck.parent,
                                       stdout=output, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        return deck, None, "ngspice not found", 0.0
    for _ in range(TIMEOUT):
        pid, status, usage = os.wait4(process.pid, os.WNOHANG)
        if pid:
            break
        time.sleep(1)
    else:
        process.kill()
        process.wait()
        return deck, None, "time-out", 0.0
    text = log.read_text()
    if os.waitstatus_to_exitcode(status) != 0:
        return deck, None, f"ngspice exit {os.waitstatus_to_exitcode(status)}", 0.0
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = match.group(2)
    analysis = re.search(r"Total analysis time \(seconds\) = (\S+)", text)
    if analysis:
        figures["analysis_time_s"] = analysis.group(1)
    return deck, figures, None, usage.ru_utime + usage.ru_stime


def number(figures, name):
    try:
        value = float(figures[name])
    except (KeyError, ValueError):
        return None
    return value if math.isfinite(value) else None


def main():
    if not NETLIST.is_file():
        print(f"missing netlist {NETLIST}")
        print("0 passed, 1 failed")
        return 1
    folder = Path(tempfile.mkdtemp(prefix="osc_char_"))
    decks = {corner: deck_copy(folder, f"osc_char_{corner}.sp", HERE / "osc_char.sp", corner)
             for corner in CORNERS}
    for volts in ("1m", "-1m"):
        decks[f"vos{volts}"] = deck_copy(folder, f"osc_vos{volts}.sp", HERE / "osc_char.sp",
                                         netlist=offset_netlist(folder, volts), quick=True)
    decks["cpu"] = deck_copy(folder, "osc_cpu.sp", HERE / "osc_cpu.sp")

    with ThreadPoolExecutor(max_workers=2) as pool:
        outcomes = dict(zip(decks, pool.map(run, decks.values())))

    passed, failed = 0, 0

    def check(label, good, detail=""):
        nonlocal passed, failed
        print(f"{'PASS' if good else 'FAIL'} {label} {detail}".rstrip())
        if good:
            passed += 1
        else:
            failed += 1

    results = {}
    for key, (deck, figures, error, cpu) in outcomes.items():
        if error:
            check(f"{key} run", False, error)
            continue
        expected = EXPECTED_QUICK if key.startswith("vos") else (
            ["f_osc_3n_2ms_hz"] if key == "cpu" else EXPECTED)
        missing = [name for name in expected + ["measure_failures"] if number(figures, name) is None]
        check(f"{key} figures", not missing and number(figures, "measure_failures") == 0,
              f"missing {missing}" if missing else "")
        figures["cpu_s"] = f"{cpu:.1f}"
        results[key] = figures
        for name in expected:
            if number(figures, name) is not None:
                print(f"{key}_{name} = {figures[name]}")

    print()
    print("| corner | f 2 nA (kHz) | f 3 nA (kHz) | f 4.5 nA (kHz) | f(4.5)/f(2) | delay (ns) | tail 3 nA (V) |")
    print("|---|---|---|---|---|---|---|")
    for corner in CORNERS:
        figures = results.get(corner, {})
        cells = [number(figures, name) for name in
                 ("f_osc_2n_hz", "f_osc_3n_hz", "f_osc_4p5n_hz", "f_ratio_4p5n_2n",
                  "comparator_delay_ns", "tail_3n_v")]
        text = [f"{cells[0] / 1e3:.2f}" if cells[0] else "-", f"{cells[1] / 1e3:.2f}" if cells[1] else "-",
                f"{cells[2] / 1e3:.2f}" if cells[2] else "-", f"{cells[3]:.3f}" if cells[3] else "-",
                f"{cells[4]:.1f}" if cells[4] else "-", f"{cells[5]:.3f}" if cells[5] else "-"]
        print(f"| {corner} | " + " | ".join(text) + " |")
    print()

    for corner in CORNERS:
        figures = results.get(corner)
        if figures is None:
            continue
        rise, fall = number(figures, "f_osc_3n_hz"), number(figures, "f_osc_3n_fall_hz")
        check(f"{corner} no missing or extra OSC edges", rise is not None and fall is not None
              and abs(rise / fall - 1) < 1e-3)
        periods = number(figures, "startup_first_osc_edge_periods")
        check(f"{corner} first OSC edge within 2 periods", periods is not None and periods <= 2,
              f"{periods}")
        ratio = number(figures, "first_pulse_width_ratio")
        check(f"{corner} first OSC pulse full width", ratio is not None and 0.9 <= ratio <= 1.1, f"{ratio}")

    tt = results.get("tt", {})
    f3 = number(tt, "f_osc_3n_hz")
    check("tt f at 3 nA within 3 % of 64 kHz", f3 is not None and abs(f3 / 64e3 - 1) <= 0.03, f"{f3}")
    error = number(tt, "f_ratio_error_pct")
    check("tt f(4.5 nA)/f(2 nA) within 3 % of 2.25", error is not None and abs(error) <= 3, f"{error} %")
    delay = number(tt, "comparator_delay_ns")
    check("tt comparator delay at most 40 ns", delay is not None and delay <= 40, f"{delay} ns")
    tail = number(tt, "tail_3n_v")
    check("tt tail node 1.35 to 1.45 V", tail is not None and 1.35 <= tail <= 1.45, f"{tail} V")
    for volts in ("1m", "-1m"):
        shifted = number(results.get(f"vos{volts}", {}), "f_osc_3n_hz")
        if f3 is None or shifted is None:
            check(f"offset {volts} run", False)
            continue
        change = (shifted / f3 - 1) * 100
        print(f"f_change_vos{volts}_pct = {change:.4f}")
        check(f"offset {volts} changes f by less than 1 %", abs(change) < 1, f"{change:.3f} %")
    cpu = results.get("cpu")
    if cpu is not None:
        print(f"cpu_tran_2ms_analysis_s = {cpu.get('analysis_time_s', 'missing')}")
        print(f"cpu_tran_2ms_process_s = {cpu['cpu_s']}")
        check("2 ms transient analysis time reported", number(cpu, "analysis_time_s") is not None)
    print(f"run folder {folder}")
    print(f"{passed} passed, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
