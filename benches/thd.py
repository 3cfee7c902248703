import numpy as np

from . import common, filter
from orrbq_meas import thd

FREQUENCY = 50.0
AMPLITUDE = 0.0875
SETTLE_PERIODS = 4
PERIODS = 8


def tone(setting, code, name):
    """Output of orrbq_analog at one code with the 175 mVpp, 50 Hz tone."""
    stop = (SETTLE_PERIODS + PERIODS) / FREQUENCY
    signal = f"vsig sig pre dc 0 sin(0 {AMPLITUDE} {FREQUENCY})"
    control = f"tran 20u {stop} 0 20u\nwrite {name}.raw v(vout)"
    common.run(setting, name, common.deck(setting, name, filter.bench_body(code, signal), control))
    plot = common.plots(setting, f"{name}.raw")[0]
    return np.real(plot.scale), np.real(plot["v(vout)"])


def bench(setting):
    code, fc = filter.calibrated_code(setting)
    t, v = tone(setting, code, "thd")
    common.report({"code": code, "fc_hz": fc,
                   "thd_db": thd.thd_db(t, v, FREQUENCY, periods=PERIODS),
                   "hd2_db": thd.harmonic_db(t, v, FREQUENCY, 2, periods=PERIODS),
                   "hd3_db": thd.harmonic_db(t, v, FREQUENCY, 3, periods=PERIODS)})


if __name__ == "__main__":
    common.main(bench)
