import os
import re
import resource
import subprocess
import time
from pathlib import Path

from orrbq_meas import MeasureError, flow

from . import common

FLOW = common.ROOT / "flow"
CONFIG = FLOW / "config.mk"
SDC = FLOW / "orrbq_cal.sdc"
CORNERS = ("slow", "fast")

FLOW_TIMEOUT = 3600
TIMING_TIMEOUT = 600

TOOL_FAILURE = re.compile(r"(?m)^(\[ERROR [A-Z]+-\d+\].*|Error:.*)$")

TIMING = """\
read_liberty {{{liberty}}}
read_db {{{results}/6_final.odb}}
read_sdc {{{sdc}}}
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05
read_spef {{{results}/6_final.spef}}

# parasitics
report_parasitic_annotation -report_unannotated
foreach pin [get_pins -hierarchical *] {{
  if {{[get_property $pin direction] ne "output"}} {{ continue }}
  set net [get_nets -quiet -of_objects $pin]
  # a pin without a net comes back as NULL, not as an empty list
  if {{$net eq "" || $net eq "NULL"
      || [llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] <= 1}} {{
    puts "unloaded [get_full_name $pin]"
  }}
}}

# slack
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -group_path_count 5 -digits 4 > {{{folder}/timing_{corner}_setup.rpt}}
report_checks -path_delay min -group_path_count 5 -digits 4 > {{{folder}/timing_{corner}_hold.rpt}}

# cell usage
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
foreach inst [$block getInsts] {{
  set master [$inst getMaster]
  set key "[$master getName] [$master getType]"
  if {{![info exists count($key)]}} {{
    set count($key) 0
    set area($key) [expr {{[$master getWidth] * [$master getHeight] / double($dbu * $dbu)}}]
  }}
  incr count($key)
}}
foreach key [lsort [array names count]] {{
  puts "master $key $count($key) $area($key)"
}}
"""


def execute(command, log_path, timeout, what, cwd=None):
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True, timeout=timeout)
    except FileNotFoundError:
        raise common.BenchError(f"{command[0]} is not installed") from None
    except subprocess.TimeoutExpired:
        raise common.BenchError(f"{what} ran past {timeout} s") from None
    log = done.stdout + done.stderr
    log_path.write_text(log)
    bad = TOOL_FAILURE.search(log)
    if done.returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit code {done.returncode}"
        raise common.BenchError(f"{what} failed: {reason} (see {log_path})")
    return log


def flow_variables(work, names):
    """Values that the flow's own make gives, so that the bench and the flow share one config."""
    command = ["make", "-s", "-f", f"{os.environ['FLOW_HOME']}/Makefile",
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}"] + [f"print-{name}" for name in names]
    done = subprocess.run(command, cwd=work, capture_output=True, text=True, timeout=120)
    if done.returncode != 0:
        raise common.BenchError(f"make could not print the flow's settings: {done.stderr.strip()[-300:]}")
    values = {}
    for line in done.stdout.splitlines():
        name, colon, value = line.partition(": ")
        if colon and name in names:
            values[name] = value.strip()
    for name in names:
        if not values.get(name):
            raise common.BenchError(f"the flow's config gives no {name}")
    return values


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise common.BenchError(f"cannot read {path}: {error.strerror}") from None


def timing(setting, corner, liberty, results):
    libraries = liberty.split()
    if len(libraries) != 1:
        raise common.BenchError(f"the {corner} corner names {len(libraries)} Liberty files, the timing run loads one")
    script = setting.folder / f"timing_{corner}.tcl"
    script.write_text(TIMING.format(liberty=libraries[0], results=results, sdc=SDC,
                                    folder=setting.folder, corner=corner))
    command = ["openroad", "-no_init", "-threads", "1", "-exit", str(script)]
    return execute(command, setting.folder / f"timing_{corner}.log", TIMING_TIMEOUT, f"timing at the {corner} corner")


def bench(setting):
    if not os.environ.get("FLOW_HOME"):
        raise common.BenchError("FLOW_HOME is not set")
    work = setting.folder / "flow"
    work.mkdir(parents=True, exist_ok=True)

    started = time.monotonic()
    execute(["bash", str(FLOW / "run.sh"), str(work)], setting.folder / "flow.log", FLOW_TIMEOUT, "flow/run.sh")
    wall = time.monotonic() - started

    names = ["RESULTS_DIR", "LOG_DIR"] + [f"{corner.upper()}_LIB_FILES" for corner in CORNERS]
    settings = flow_variables(work, names)

    try:
        figures = {"route_violations": flow.route_violations(read(Path(settings["LOG_DIR"]) / "5_2_route.json"))}
        for corner in CORNERS:
            log = timing(setting, corner, settings[f"{corner.upper()}_LIB_FILES"], settings["RESULTS_DIR"])
            missing = flow.unannotated_loads(log)
            if missing:
                raise common.BenchError(f"no parasitics at the {corner} corner on {', '.join(missing[:5])}")
            slacks = flow.worst_slacks(log)
            figures[f"setup_slack_{corner}_ns"] = slacks["setup"]
            figures[f"hold_slack_{corner}_ns"] = slacks["hold"]
            if corner == CORNERS[0]:
                cells, area = flow.cell_usage(log)
    except MeasureError as error:
        raise common.BenchError(str(error)) from None

    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures.update({"cells": cells, "area_um2": area, "flow_minutes": wall / 60,
                    "cpu_minutes": (children.ru_utime + children.ru_stime) / 60})
    common.report(figures)


if __name__ == "__main__":
    common.main(bench)
