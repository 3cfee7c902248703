import argparse
import csv
import re
import sys
from pathlib import Path
from types import SimpleNamespace

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

from benches import common, model
from benches import thd as tone
from benches.yield_record import COLUMNS as RECORD_COLUMNS, RecordError, figures as printed_figures
from orrbq_meas import code as calibration
from orrbq_meas import noise, rawfile, response, thd

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
SIM = ROOT / "build/plots/sim/spec"
MODEL_LOG = ROOT / "build/plots/model/spec/model/tt/command.log"
MODEL_RUNS = ROOT / "build/plots/thd_model"
OSDI = ROOT / "build/model/orrbq.osdi"
VERILOG_A = ROOT / "model/orrbq.va"
YIELD_CSV = ROOT / "build/yield/yield.csv"

CORNERS = ("tt", "ss_cold", "ff_hot")
STYLES = ("-", "--", ":")
BAND_HZ = (0.5, 200.0)
CUTOFF_HZ = model.CUTOFF_HZ
TONE_HZ = tone.FREQUENCY
TONE_MVPP = 2e3 * tone.AMPLITUDE
PERIODS = tone.PERIODS
HARMONICS = 10
THD_LIMIT_DB = -40.0
AMPLITUDES_MVPP = np.arange(25.0, 351.0, 25.0)
TT_VDD = 1.8

# left at the .va defaults because the model bench prints no figure for them
MODEL_DEFAULTS = {"fixed_units", "rout", "fosc_scale", "sharpness"}
YIELD_COLUMNS = ("sample",) + RECORD_COLUMNS


class PlotError(RuntimeError):
    pass


def figures(path):
    """Figures that a bench printed as `name = value` lines in its command.log."""
    try:
        return printed_figures(path.read_text())
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None
    except RecordError as error:
        raise PlotError(f"{path}: {error}") from None


def figure(values, name, path):
    if name not in values:
        raise PlotError(f"{path}: no '{name} = ...' line")
    return values[name]


def bench_code(bench, corner):
    path = SIM / bench / corner / "command.log"
    return int(figure(figures(path), "code", path))


def new_axes():
    return plt.subplots(figsize=(6.4, 4.0), dpi=100)


def save(fig, ax, name, xlabel, ylabel, title, grid="major", legend="best"):
    ax.set_xlabel(xlabel)
    ax.set_ylabel(ylabel)
    ax.set_title(title)
    if grid:
        ax.grid(True, which=grid, alpha=0.3)
    ax.legend(loc=legend)
    fig.tight_layout()
    fig.savefig(DOC / name, metadata={"Software": "doc/plots.py (make plots)"})
    plt.close(fig)
    print(f"wrote doc/{name}")


def magnitude():
    fig, ax = new_axes()
    for corner, style in zip(CORNERS, STYLES):
        code = bench_code("noise", corner)
        plot = rawfile.read(SIM / "noise" / corner / f"search_{code}_{code}.raw")[0]
        h = plot["v(vout)"] / plot["v(sig)"]
        fc = response.cutoff_hz(plot.scale, h)
        ax.semilogx(plot.scale, 20 * np.log10(np.abs(h)), style, label=f"{corner}, code {code}, fc {fc:.1f} Hz")
    ax.set_xlim(1, 10e3)
    ax.set_ylim(-100, 5)
    save(fig, ax, "magnitude.png",
         "frequency (Hz)",
         "gain (dB)",
         "Magnitude response at the code of the filter's search",
         grid="both")


def noise_density():
    fig, ax = new_axes()
    for corner, style in zip(CORNERS, STYLES):
        code = bench_code("noise", corner)
        plot = rawfile.read(SIM / "noise" / corner / "noise.raw")[0]
        density = np.abs(plot["inoise_spectrum"])
        rms = noise.integrated_rms(plot.scale, density, *BAND_HZ)
        ax.loglog(plot.scale, density, style, label=f"{corner}, code {code}, {rms * 1e6:.1f} uV in band")
    ax.axvspan(*BAND_HZ, color="0.9", label="0.5 to 200 Hz")
    ax.set_xlim(0.1, 2e3)
    save(fig, ax, "noise.png",
         "frequency (Hz)",
         "input-referred noise (V/sqrt(Hz))",
         "Input-referred noise density",
         grid="both")


def spectrum(time, wave):
    """Amplitude per bin over the last whole periods, resampled as orrbq_meas.thd does."""
    span = PERIODS / TONE_HZ
    start = time[-1] - span
    size = max(thd.MIN_RESAMPLED, 1 << int(np.ceil(np.log2(np.count_nonzero(time >= start)))))
    samples = np.interp(start + span * np.arange(size) / size, time, wave)
    level = np.abs(np.fft.rfft(samples - samples.mean())) * 2 / size
    return np.arange(level.size) / span, level


def thd_spectrum():
    path = SIM / "thd" / "tt" / "thd.raw"
    plot = rawfile.read(path)[0]
    time, wave = plot.scale, np.real(plot["v(vout)"])
    total = thd.thd_db(time, wave, TONE_HZ, periods=PERIODS)
    frequency, level = spectrum(time, wave)
    db = 20 * np.log10(np.maximum(level / level[PERIODS], 1e-12))
    shown = frequency <= 1e3
    orders = np.arange(1, HARMONICS + 1)

    fig, ax = new_axes()
    ax.plot(frequency[shown], db[shown], color="C0", lw=1, label=f"output, code {bench_code('thd', 'tt')}")
    ax.plot(orders * TONE_HZ, db[orders * PERIODS], "o", color="C3", ms=4,
            label=f"harmonics 1 to 10, HD2 {db[2 * PERIODS]:.1f} dB, HD3 {db[3 * PERIODS]:.1f} dB")
    ax.set_xlim(0, 1e3)
    ax.set_ylim(-140, 10)
    save(fig, ax, "thd_spectrum.png",
         "frequency (Hz)",
         "level (dB re fundamental)",
         f"Output spectrum at tt, 175 mVpp at 50 Hz, THD {total:.1f} dB",
         legend="upper right")


def model_parameters():
    printed = figures(MODEL_LOG)
    try:
        names = set(re.findall(r"parameter\s+real\s+(\w+)", VERILOG_A.read_text()))
    except OSError as error:
        raise PlotError(f"{VERILOG_A}: cannot read ({error.strerror})") from None
    missing = sorted(names - MODEL_DEFAULTS - set(printed))
    if missing:
        raise PlotError(f"{MODEL_LOG}: no figure for the model parameters {', '.join(missing)}")
    return {name: printed[name] for name in sorted(names & set(printed))}, int(figure(printed, "code_found", MODEL_LOG))


def model_thd(parameters, code, mvpp):
    name = f"thd_{mvpp:g}mvpp"
    signal = f"vsig sig pre dc 0 sin(0 {mvpp / 2e3:g} {TONE_HZ:g})"
    body = model.model_body(code, signal)
    stop = (tone.SETTLE_PERIODS + PERIODS) / TONE_HZ
    deck = "\n".join([f"orrbq model distortion at {mvpp:g} mVpp", f".param vdd={TT_VDD}", body,
                      model.model_card(parameters), ".control", f"pre_osdi {OSDI}", "set num_threads=1",
                      f"tran 20u {stop:g} 0 20u", f"write {name}.raw v(vout)", ".endc", ".end", ""])
    try:
        common.run(SimpleNamespace(folder=MODEL_RUNS), name, deck, timeout=300)
    except common.BenchError as error:
        raise PlotError(str(error)) from None

    plot = rawfile.read(MODEL_RUNS / f"{name}.raw")[0]
    return thd.thd_db(plot.scale, np.real(plot["v(vout)"]), TONE_HZ, periods=PERIODS)


def thd_amplitude():
    if not OSDI.is_file():
        raise PlotError(f"{OSDI} is missing: run make model")
    parameters, code = model_parameters()
    MODEL_RUNS.mkdir(parents=True, exist_ok=True)
    levels = np.array([model_thd(parameters, code, mvpp) for mvpp in AMPLITUDES_MVPP])
    at_tone = levels[np.flatnonzero(AMPLITUDES_MVPP == TONE_MVPP)[0]]

    fig, ax = new_axes()
    ax.plot(AMPLITUDES_MVPP, levels, "o-", ms=3, label="model, a2 and a3 fitted at 175 mVpp")
    ax.plot(TONE_MVPP, at_tone, "s", color="C3", ms=7, label=f"175 mVpp, {at_tone:.1f} dB")
    ax.axhline(THD_LIMIT_DB, color="k", ls="--", lw=1, label="limit -40 dB")
    save(fig, ax, "thd_amplitude.png",
         "input amplitude (mVpp)",
         "THD at 50 Hz (dB)",
         f"THD against amplitude, behavioural model at tt, code {code}",
         legend="lower right")


def yield_record(path):
    try:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            rows = list(reader)
            header = reader.fieldnames or []
    except FileNotFoundError:
        raise PlotError(f"{path} is missing: run make yield first") from None
    except OSError as error:
        raise PlotError(f"{path}: cannot read ({error.strerror})") from None
    if not rows:
        raise PlotError(f"{path}: no samples")
    absent = [column for column in YIELD_COLUMNS if column not in header]
    if absent:
        raise PlotError(f"{path}: no column {', '.join(absent)}")
    try:
        table = {column: np.array([float(row[column]) for row in rows]) for column in YIELD_COLUMNS}
    except (TypeError, ValueError):
        raise PlotError(f"{path}: a sample has an empty or unreadable value") from None
    if not all(np.all(np.isfinite(values)) for values in table.values()):
        raise PlotError(f"{path}: a sample holds nan or inf")
    return table


def cutoff_histogram(path):
    table = yield_record(path)
    before, after = table["fc_untrimmed_hz"], table["fc_trimmed_hz"]
    count = before.size
    passed = np.count_nonzero((after >= CUTOFF_HZ[0]) & (after <= CUTOFF_HZ[1]))
    edges = np.linspace(min(before.min(), after.min(), CUTOFF_HZ[0]) - 2,
                        max(before.max(), after.max(), CUTOFF_HZ[1]) + 2, 41)

    fig, ax = new_axes()
    ax.hist(before, edges, alpha=0.6, label=f"before trim, code {calibration.IDLE_CODE}")
    ax.hist(after, edges, alpha=0.6, label=f"after the model's search, {passed} of {count} within limits")
    for limit, label in zip(CUTOFF_HZ, ("limits 237.5 and 262.5 Hz", None)):
        ax.axvline(limit, color="k", ls="--", lw=1, label=label)
    ax.margins(y=0.45)
    save(fig, ax, "cutoff_histogram.png",
         "cutoff (Hz)",
         "samples",
         f"Cutoff of the model over {count} mismatch samples at ss_cold (make yield)",
         grid=None)


def main():
    parser = argparse.ArgumentParser(prog="python3 -m doc.plots")
    parser.add_argument("names", nargs="*", metavar="plot", help="plots to draw, every plot when none is given")
    parser.add_argument("--yield-csv", type=Path, default=YIELD_CSV)
    arguments = parser.parse_args()
    plots = {"magnitude": magnitude, "noise": noise_density, "thd_spectrum": thd_spectrum,
             "thd_amplitude": thd_amplitude, "cutoff_histogram": lambda: cutoff_histogram(arguments.yield_csv)}
    unknown = [name for name in arguments.names if name not in plots]
    if unknown:
        parser.error(f"unknown plot {', '.join(unknown)}, the plots are {', '.join(plots)}")

    try:
        for name in arguments.names or plots:
            plots[name]()
    except (PlotError, common.BenchError, ValueError, KeyError) as error:
        print(f"plots: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
