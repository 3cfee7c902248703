import json
import math
import re

from . import MeasureError

ROUTE_ERRORS = "detailedroute__route__drc_errors"

WORST_SLACK = re.compile(r"^worst slack (max|min)\b(.*)$", re.M)
UNANNOTATED = re.compile(r"^Found (\d+) unannotated drivers\.[ \t]*$", re.M)
PARTIAL = re.compile(r"^Found (\d+) partially unannotated drivers\.[ \t]*$", re.M)
UNLOADED = re.compile(r"^unloaded (\S+)[ \t]*$", re.M)
MASTER = re.compile(r"^master\b(.*)$", re.M)

# OpenSTA's value for a check with no constrained path
NO_PATH = 1e29

PHYSICAL_TYPES = ("CORE_SPACER", "CORE_WELLTAP")


def route_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasureError(f"route metrics are not JSON: {error}") from None
    if not isinstance(metrics, dict) or ROUTE_ERRORS not in metrics:
        raise MeasureError(f"route metrics hold no {ROUTE_ERRORS}")
    count = metrics[ROUTE_ERRORS]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise MeasureError(f"{ROUTE_ERRORS} is {count!r}, not a count")
    return count


def worst_slacks(text):
    """Worst setup and hold slack in ns, the least of every report_worst_slack line."""
    found = {"max": [], "min": []}
    for kind, rest in WORST_SLACK.findall(text):
        try:
            value = float(rest)
        except ValueError:
            raise MeasureError(f"unreadable worst {kind} slack {rest.strip()!r}") from None
        if not math.isfinite(value) or abs(value) >= NO_PATH:
            raise MeasureError(f"worst {kind} slack {rest.strip()!r} times no path")
        found[kind].append(value)
    for kind, values in found.items():
        if not values:
            raise MeasureError(f"no worst {kind} slack in the timing log")
    return {"setup": min(found["max"]), "hold": min(found["min"])}


def _unescape(name):
    return name.replace("\\", "")


def unannotated_loads(text):
    """Driver pins that have loads and no parasitics.

    The log holds report_parasitic_annotation -report_unannotated and one
    'unloaded PIN' line for each output pin whose net has no load. Dummy clock
    loads and unused outputs have no wire, so they are not counted.
    """
    count = UNANNOTATED.search(text)
    partial = PARTIAL.search(text)
    if not count or not partial or partial.start() < count.end():
        raise MeasureError("no parasitic annotation report in the timing log")
    listed = [_unescape(line.strip()) for line in text[count.end():partial.start()].splitlines() if line.strip()]
    if len(listed) != int(count.group(1)):
        raise MeasureError(f"annotation report counts {count.group(1)} unannotated drivers and lists {len(listed)}")
    if int(partial.group(1)):
        raise MeasureError(f"{partial.group(1)} drivers are partially annotated")
    unloaded = {_unescape(name) for name in UNLOADED.findall(text)}
    return [pin for pin in listed if pin not in unloaded]


def physical_only(name, kind):
    return kind in PHYSICAL_TYPES or kind.startswith("ENDCAP") or "__decap_" in name or "__fill_" in name


def cell_usage(text):
    """Standard cells and their area in um2, without fill, tap, endcap or decap cells.

    Each line reads 'master NAME TYPE COUNT AREA', AREA being one instance's.
    """
    rows = MASTER.findall(text)
    if not rows:
        raise MeasureError("no cell usage in the timing log")
    cells = 0
    area = 0.0
    for row in rows:
        fields = row.split()
        try:
            name, kind, count, each = fields[0], fields[1], int(fields[2]), float(fields[3])
        except (IndexError, ValueError):
            raise MeasureError(f"unreadable cell usage line 'master{row}'") from None
        if len(fields) != 4 or count < 0 or not math.isfinite(each) or each <= 0:
            raise MeasureError(f"unreadable cell usage line 'master{row}'")
        if physical_only(name, kind):
            continue
        cells += count
        area += count * each
    if not cells:
        raise MeasureError("the cell usage lists no standard cell of the design")
    return cells, area
