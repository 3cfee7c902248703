import numpy as np

from . import common, track
from orrbq_meas import code as calibration

DWELL = 0.6e-3
SKIP = 0.25e-3
START = 2.5e-3


def code_steps(vdd):
    """Each code bit as a PWL source that walks the code from 0 to 31, one step per dwell."""
    lines = []
    for bit in range(5):
        points = []
        for code in range(32):
            level = ((code >> bit) & 1) * vdd
            begin = START + code * DWELL if code else 0.0
            points += [f"{begin + (10e-9 if code else 0):.9g} {level}", f"{START + (code + 1) * DWELL:.9g} {level}"]
        lines.append(f"vc{bit} code{bit} 0 pwl({' '.join(points)})")
    return "\n".join(lines)


def bench(setting):
    stop = START + 32 * DWELL
    body = track.BENCH + code_steps(setting.vdd) + "\n" + common.OSCILLATOR_OPTIONS + "\n"
    control = f"save v(osc)\ntran 0.2u {stop} 0 {common.OSCILLATOR_STEP}\nwrite sweep.raw v(osc)"
    common.run(setting, "sweep", common.deck(setting, "osc_sweep", body, control))
    plot = common.plots(setting, "sweep.raw")[0]
    time, wave = plot.scale, np.real(plot["v(osc)"])
    edges = track.edges(time, wave, setting.vdd / 2)
    frequency = []
    for code in range(32):
        begin = START + code * DWELL + SKIP
        inside = edges[(edges >= begin) & (edges < START + (code + 1) * DWELL)]
        if inside.size < 10:
            raise common.BenchError(f"only {inside.size} oscillator edges at code {code}")
        frequency.append((inside.size - 1) / (inside[-1] - inside[0]))
    predicted = calibration.predict_code(frequency)
    figures = {"predicted_code": predicted}
    figures.update({f"f_osc_{code}_hz": frequency[code] for code in (0, 12, 13, 16, 31)})
    common.report(figures)


if __name__ == "__main__":
    common.main(bench)
