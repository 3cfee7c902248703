import math

from . import MeasureError

CLK_HZ = 32768
WINDOW_CYCLES = 64
COUNT_MAX = 255
TARGET = 126
CODES = 32
BITS = (16, 8, 4, 2, 1)
IDLE_CODE = 13

# clock edges from the start of a search to DONE
SEARCH_CYCLES = 428


def count(f_osc_hz):
    f_osc_hz = float(f_osc_hz)
    if not f_osc_hz >= 0:
        raise MeasureError(f"oscillator frequency must not be negative, got {f_osc_hz}")
    cycles = f_osc_hz * WINDOW_CYCLES / CLK_HZ
    if cycles >= COUNT_MAX:
        return COUNT_MAX
    return math.floor(cycles)


def _table(values, name):
    values = list(values)
    if len(values) != CODES:
        raise MeasureError(f"{name} needs {CODES} entries, got {len(values)}")
    return values


def _counter(count_of_code):
    if callable(count_of_code):
        lookup = count_of_code
    else:
        lookup = _table(count_of_code, "count table").__getitem__

    def checked(code):
        value = lookup(code)
        try:
            valid = float(value).is_integer() and 0 <= value <= COUNT_MAX
        except (TypeError, ValueError):
            valid = False
        if not valid:
            raise MeasureError(f"count {value} at code {code} is not an integer in 0..{COUNT_MAX}")
        return int(value)
    return checked


def search(count_of_code):
    counter = _counter(count_of_code)
    code = 0
    for bit in BITS:
        trial = code | bit
        if counter(trial) <= TARGET:
            code = trial
    return code


def predict_code(f_osc_by_code):
    return search([count(f) for f in _table(f_osc_by_code, "frequency table")])


def code_for_cutoff(fc_by_code, target_hz=250.0):
    cutoffs = [float(fc) for fc in _table(fc_by_code, "cutoff table")]
    if not all(math.isfinite(fc) for fc in cutoffs):
        raise MeasureError("cutoff table contains nan or inf")

    # min keeps the first of equal distances, which is the lower code
    return min(range(CODES), key=lambda code: abs(cutoffs[code] - target_hz))


def fc_bisect(measure, target_hz=250.0):
    measured = {}

    def cutoff(code):
        if code not in measured:
            value = float(measure(code))
            if not math.isfinite(value):
                raise MeasureError(f"cutoff at code {code} is {value}")
            measured[code] = value
        return measured[code]

    code = 0
    for bit in BITS:
        trial = code | bit
        if cutoff(trial) <= target_hz:
            code = trial
    return code, cutoff(code)
