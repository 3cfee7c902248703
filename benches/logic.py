import copy
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from orrbq_meas import code as rule

from . import common, model, track

PERIOD = 1.0 / rule.CLK_HZ
START_EDGES = 3
MAX_STEP = "0.2u"
EDGE = 10e-9
SETTLE = 1e-6
WORKERS = 2

# frequency sets of the model, the bench's own test inputs
SETS = {
    "mid": {"fosc_0": 48e3, "fosc_16": 64e3, "fosc_31": 82e3},
    "low": {"fosc_0": 62e3, "fosc_16": 81e3, "fosc_31": 100e3},
    "high": {"fosc_0": 40e3, "fosc_16": 54e3, "fosc_31": 70e3},
    "stalled": {"fosc_scale": 0},
    # below the 33 kHz at which the counter's stop wait matters
    "slow": {"fosc_0": 20e3, "fosc_16": 20e3, "fosc_31": 20e3},
}

# frequency deck
SEGMENT = 0.5e-3
SEGMENT_SETTLE = 20e-6
FIRST_CODE_AT = 20e-6

# stimulus of the logic deck, in clock cycles from the first clock edge,
# each event placed 0.4 of a cycle after an edge
# d_cosim drives no output before the logic's first event, so RSTN starts
# high and falls ahead of the first clock edge
CLOCK_DELAY = 3e-6
RESET_AT = 1e-6
RELEASE = 3
ABORT = RELEASE + 200
RELEASE_AGAIN = ABORT + 20
EN_LOW = RELEASE_AGAIN + rule.SEARCH_CYCLES + 20
EN_HIGH = EN_LOW + 30
STOP = EN_HIGH + rule.SEARCH_CYCLES + 20

LOGIC_VECTORS = ["clk", "rstn", "en", "done", "osc_en", "kick"] + [f"code{bit}" for bit in range(5)]

RESET_CASES = 27
RESET_STAGES = 4
RESET_LINE = re.compile(r"^unknown (after_fall|held|after_release|first_edge) clk=[01x] en=[01x] osc=[01x] "
                        r"code=[01xz]{5} done=[01xz] osc_en=[01xz] kick=[01xz]$")
RESET_FIGURE = re.compile(r"^(checks|unknown_bits) = (\d+)$")


def event_time(cycle):
    return CLOCK_DELAY + (cycle + 0.4) * PERIOD


# model frequency at every code
def frequency_deck(vdd):
    steps = [(code, FIRST_CODE_AT + code * SEGMENT) for code in range(rule.CODES)]
    lines = ["orrbq logic bench: model oscillator frequency at every code",
             f"vdda vdda 0 {vdd}",
             f"vosc_en osc_en 0 pwl(0 0 10u 0 {10e-6 + EDGE:.9g} {vdd})",
             model.stepped_codes(steps, edge=EDGE, vdd=vdd)]

    # vin sits on vcm, and IREF and KICK are read by no equation
    for name, parameters in SETS.items():
        lines.append(f"n{name} vdda 0 vcm_{name} vout_{name} vcm_{name} 0 osc_en osc_en 0 "
                     f"code0 code1 code2 code3 code4 osc_{name} model_{name}")
        lines.append(model.model_card(parameters, f"model_{name}"))
    vectors = " ".join(f"v(osc_{name})" for name in SETS)
    stop = FIRST_CODE_AT + rule.CODES * SEGMENT
    lines += [".control",
              "set num_threads=1",
              f"save {vectors}",
              f"tran 1u {stop:.9g} 0 {MAX_STEP}",
              f"write model_fosc.raw {vectors}",
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def frequency(edges, start, stop):
    """Mean frequency of the edges in [start, stop); none at all reads as a stalled oscillator."""
    inside = edges[(edges >= start) & (edges < stop)]
    if inside.size == 0:
        return 0.0
    if inside.size < 3:
        raise common.BenchError(f"{inside.size} edges between {start * 1e3:.3f} and {stop * 1e3:.3f} ms "
                                "are too few to measure a frequency")
    return (inside.size - 1) / (inside[-1] - inside[0])


def code_frequencies(time, wave, level):
    edges = track.edges(time, wave, level)
    result = []
    for code in range(rule.CODES):
        start = FIRST_CODE_AT + code * SEGMENT
        result.append(frequency(edges, start + SEGMENT_SETTLE, start + SEGMENT))
    return result


def reachable_codes(frequencies):
    """Codes at which the search of the RTL can end, from the frequency at every code.

    A window reads the floor or the ceiling of the ideal count, depending on
    the phase of the oscillator, so a decision whose ideal count lies within
    one count of the boundary between keeping (126) and clearing (127) is
    followed both ways.
    """
    if len(frequencies) != rule.CODES:
        raise common.BenchError(f"{len(frequencies)} frequencies, expected {rule.CODES}")
    boundary = rule.TARGET + 0.5
    paths = {0}
    for bit in rule.BITS:
        following = set()
        for kept in paths:
            trial = kept | bit
            ideal = frequencies[trial] * rule.WINDOW_CYCLES / rule.CLK_HZ
            if ideal < boundary + 1:
                following.add(trial)
            if ideal > boundary - 1:
                following.add(kept)
        paths = following
    return paths


# logic around the model
def logic_deck(vdd, parameters):
    half = PERIOD / 2
    release, abort, again = event_time(RELEASE), event_time(ABORT), event_time(RELEASE_AGAIN)
    en_low, en_high = event_time(EN_LOW), event_time(EN_HIGH)
    vectors = " ".join(f"v({name})" for name in LOGIC_VECTORS)
    lines = ["orrbq logic bench: calibration logic around the model oscillator",
             f".include {common.ROOT / 'spice' / 'orrbq_logic.spice'}",
             f"vdd vdda 0 {vdd}",
             f"vclk clk_source 0 pulse(0 {vdd} {CLOCK_DELAY:.9g} {EDGE:.9g} {EDGE:.9g} "
             f"{half - EDGE:.9g} {PERIOD:.9g})",
             "rclk clk_source clk 1k",
             f"vrstn rstn 0 pwl(0 {vdd} {RESET_AT:.9g} {vdd} {RESET_AT + EDGE:.9g} 0 {release:.9g} 0 "
             f"{release + EDGE:.9g} {vdd} {abort:.9g} {vdd} {abort + EDGE:.9g} 0 {again:.9g} 0 "
             f"{again + EDGE:.9g} {vdd})",
             f"ven en 0 pwl(0 {vdd} {en_low:.9g} {vdd} {en_low + EDGE:.9g} 0 {en_high:.9g} 0 "
             f"{en_high + EDGE:.9g} {vdd})",
             "xlogic vdda 0 clk rstn en osc code0 code1 code2 code3 code4 done osc_en kick orrbq_logic",
             "nmodel vdda 0 vcm vout vcm 0 en osc_en kick code0 code1 code2 code3 code4 osc orrbq_model",
             model.model_card(parameters),
             ".control",
             "set num_threads=1",
             f"save {vectors}",
             f"tran 1u {event_time(STOP):.9g} 0 {MAX_STEP}",
             f"write logic.raw {vectors}",
             ".endc",
             ".end"]
    return "\n".join(lines) + "\n"


class Waves:
    def __init__(self, plot, vdd):
        self.time = plot.scale
        self.half = vdd / 2
        self.levels = {name: np.real(plot[f"v({name})"]) > self.half for name in LOGIC_VECTORS}
        self.waves = {name: np.real(plot[f"v({name})"]) for name in LOGIC_VECTORS}
        self.code = sum(self.levels[f"code{bit}"].astype(int) << bit for bit in range(5))

    def rises(self, name):
        return track.edges(self.time, self.waves[name], self.half)

    def falls(self, name):
        return track.edges(self.time, -self.waves[name], -self.half)

    def span(self, start, stop):
        inside = (self.time >= start) & (self.time <= stop)
        if not inside.any():
            raise common.BenchError(f"no sample between {start * 1e3:.4f} and {stop * 1e3:.4f} ms")
        return inside

    def at(self, name, time):
        index = np.searchsorted(self.time, time)
        if index >= self.time.size:
            raise common.BenchError(f"{time * 1e3:.4f} ms lies past the end of the run")
        return self.code[index] if name == "code" else bool(self.levels[name][index])

    def steady(self, name, start, stop, value):
        inside = self.span(start, stop)
        wave = self.code[inside] if name == "code" else self.levels[name][inside]
        return bool(np.all(wave == value))

    def idle(self, start, stop):
        return (self.steady("code", start, stop, rule.IDLE_CODE) and self.steady("done", start, stop, False)
                and self.steady("osc_en", start, stop, False) and self.steady("kick", start, stop, False))


def single(edges, name):
    if edges.size != 1:
        raise common.BenchError(f"{name}: {edges.size} transitions in the stimulus, expected one")
    return float(edges[0])


def start_edge(clock, start, label):
    """The clock edge at which a search leaves its idle state."""
    following = clock[clock > start]
    if following.size < START_EDGES:
        raise common.BenchError(f"{label}: the run ends within {START_EDGES} clock edges of the start")
    return float(following[START_EDGES - 1])


def search_checks(waves, label, start, stop, accepted, failed, notes):
    """One search from start: DONE on time, OSC_EN, and the code it holds up to stop; returns the code."""
    clock = waves.rises("clk")
    done = waves.rises("done")
    done = done[(done > start) & (done < stop)]
    if done.size != 1:
        failed(f"{label}: DONE rose {done.size} times, expected once")
        return None
    done = float(done[0])

    edges = int(np.count_nonzero((clock > start) & (clock <= done + SETTLE)))
    notes.append(f"{label}: DONE at clock edge {edges}, {(done - start) * 1e3:.4f} ms")
    if abs(edges - rule.SEARCH_CYCLES) > 1:
        failed(f"{label}: DONE at clock edge {edges} after the start, expected {rule.SEARCH_CYCLES} +/- 1")

    running = start_edge(clock, start, label) + SETTLE
    if not waves.steady("osc_en", running, done - SETTLE, True):
        failed(f"{label}: OSC_EN low during the search")
    if not waves.steady("osc_en", done + SETTLE, stop, False):
        failed(f"{label}: OSC_EN high after DONE")
    if not waves.steady("done", start, done - SETTLE, False):
        failed(f"{label}: DONE high during the search")

    code = int(waves.at("code", done + SETTLE))
    if not (waves.steady("code", done + SETTLE, stop, code) and waves.steady("done", done + SETTLE, stop, True)):
        failed(f"{label}: code or DONE changed after DONE")
    if code not in accepted:
        failed(f"{label}: code {code}, expected one of {sorted(accepted)}")
    notes.append(f"{label}: code {code}, accepted {sorted(accepted)}")
    return code


def logic_checks(waves, name, accepted, notes):
    failures = []
    failed = failures.append
    rises, falls = waves.rises("rstn"), waves.falls("rstn")
    if rises.size != 2 or falls.size != 2:
        raise common.BenchError(f"{name}: RSTN rose {rises.size} and fell {falls.size} times, expected twice each")
    reset, abort = (float(edge) for edge in falls)
    release, again = (float(edge) for edge in rises)
    en_low = single(waves.falls("en"), f"{name} EN")
    en_high = single(waves.rises("en"), f"{name} EN")
    stop = float(waves.time[-1])

    # reset with no clock yet, then a search stopped halfway by RSTN
    if not waves.idle(reset + SETTLE, release):
        failed(f"{name}: outputs not idle from 1 us after RSTN first fell to its release")
    if not waves.steady("done", release, abort, False):
        failed(f"{name}: DONE rose before RSTN fell")
    running = start_edge(waves.rises("clk"), release, name) + SETTLE
    if not waves.steady("osc_en", running, abort, True):
        failed(f"{name}: OSC_EN low during the search stopped by RSTN")
    if not waves.idle(abort + SETTLE, again):
        failed(f"{name}: outputs not idle from 1 us after RSTN fell to its release")

    # a whole search, then EN low and high again
    code = search_checks(waves, f"{name} after reset", again, en_low, accepted, failed, notes)
    if not waves.steady("osc_en", en_low, en_high + SETTLE, False):
        failed(f"{name}: OSC_EN high while EN was low")
    if not waves.idle(en_low + START_EDGES * PERIOD, en_high):
        failed(f"{name}: outputs not idle while EN was low")
    rerun = search_checks(waves, f"{name} after EN", en_high, stop, accepted, failed, notes)
    if code is not None and rerun is not None and rerun != code:
        failed(f"{name}: code {rerun} after EN, {code} after reset")
    return failures


# reset test
def parse_reset(text):
    """Unknown output bits from the log of tb_orrbq_reset."""
    figures = {}
    unknown_lines = 0
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        match = RESET_FIGURE.match(line)
        if match:
            if match.group(1) in figures:
                raise common.BenchError(f"reset test: '{match.group(1)}' printed twice")
            figures[match.group(1)] = int(match.group(2))
        elif RESET_LINE.match(line):
            unknown_lines += 1
        else:
            raise common.BenchError(f"reset test: unparsed line '{line}'")
    for key in ("checks", "unknown_bits"):
        if key not in figures:
            raise common.BenchError(f"reset test: no '{key}' line")
    if figures["checks"] != RESET_CASES * RESET_STAGES:
        raise common.BenchError(f"reset test: {figures['checks']} checks, expected {RESET_CASES * RESET_STAGES}")
    if (figures["unknown_bits"] > 0) != (unknown_lines > 0):
        raise common.BenchError(f"reset test: {figures['unknown_bits']} unknown bits on {unknown_lines} lines")
    return figures["unknown_bits"]


def reset_test(folder, design=common.ROOT / "rtl" / "orrbq_cal.sv"):
    image = folder / "tb_orrbq_reset.vvp"
    sources = [common.ROOT / "tests" / "rtl" / "tb_orrbq_reset.sv", design]
    try:
        build = subprocess.run(["iverilog", "-g2012", "-o", str(image)] + [str(path) for path in sources],
                               capture_output=True, text=True, timeout=120)
        if build.returncode != 0:
            raise common.BenchError(f"iverilog failed on the reset test: {(build.stdout + build.stderr).strip()}")
        run = subprocess.run(["vvp", "-n", str(image)], cwd=folder, capture_output=True, text=True, timeout=120)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise common.BenchError(f"reset test: {error}") from None
    (folder / "reset.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0 or run.stderr.strip():
        raise common.BenchError(f"vvp failed on the reset test: {(run.stdout + run.stderr).strip()[-2000:]}")
    return parse_reset(run.stdout)


def fresh(built, source, target):
    if not built.is_file():
        raise common.BenchError(f"{built} is missing: run make {target}")
    if built.stat().st_mtime < source.stat().st_mtime:
        raise common.BenchError(f"{built} is older than {source}: run make {target}")


def bench(setting):
    vvp = common.ROOT / "build" / "rtl" / "orrbq_cal.vvp"
    fresh(vvp, common.ROOT / "rtl" / "orrbq_cal.sv", "rtl")
    fresh(common.ROOT / "build" / "model" / "orrbq.osdi", common.ROOT / "model" / "orrbq.va", "model")
    setting.folder.mkdir(parents=True, exist_ok=True)

    # signoff's .spiceinit loads the model, so the decks do not
    common.run(setting, "model_fosc", frequency_deck(setting.vdd), timeout=600)
    plot = common.plots(setting, "model_fosc.raw")[0]
    half = setting.vdd / 2
    frequencies = {name: code_frequencies(plot.scale, np.real(plot[f"v(osc_{name})"]), half) for name in SETS}
    accepted = {name: reachable_codes(values) for name, values in frequencies.items()}

    # the wrapper opens orrbq_cal.vvp in the folder ngspice runs in
    for name in SETS:
        folder = setting.folder / name
        folder.mkdir(exist_ok=True)
        shutil.copy(vvp, folder / "orrbq_cal.vvp")

    def simulate(name):
        local = copy.copy(setting)
        local.folder = setting.folder / name
        common.run(local, "logic", logic_deck(setting.vdd, SETS[name]), timeout=600)
        return Waves(common.plots(local, "logic.raw")[0], setting.vdd)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        waves = dict(zip(SETS, pool.map(simulate, SETS)))
    reset_unknown = reset_test(setting.folder)

    failures = []
    notes = []
    for name in SETS:
        counts = " ".join(f"{value * rule.WINDOW_CYCLES / rule.CLK_HZ:.2f}" for value in frequencies[name])
        notes.append(f"{name}: ideal counts by code {counts}")
        failures += logic_checks(waves[name], name, accepted[name], notes)
    (setting.folder / "logic.txt").write_text("\n".join(notes + failures) + "\n")

    for message in failures:
        print(f"check failed: {message}", file=sys.stderr)
    common.report({"failures": len(failures), "reset_unknown": reset_unknown})


if __name__ == "__main__":
    common.main(bench)
