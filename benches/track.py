import numpy as np

from . import cal, common
from orrbq_meas import response

DESIGN_RATIO = 1.0 / 256
CODE = 16
SETTLE = 2.5e-3
WINDOW = 0.5e-3

BENCH = """
vdda vdda 0 {vdd}
iref iref 0 2n
rref iref 0 10g
cref iref 0 1p
ven en 0 {vdd}
voe oe 0 {vdd}
roe oe osc_en 1k
vki ki 0 dc 0 pwl(0 {vdd} 244u {vdd} 244.01u 0)
rki ki kick 1k
epre pre 0 vcm 0 1
vsig sig pre dc 0 ac 1
rsrc sig vin 100k
xip vdda 0 vin vout vcm iref en osc_en kick code0 code1 code2 code3 code4 osc orrbq_analog
cload vout 0 2p
cosc osc 0 20f
"""


def edges(time, wave, level):
    crossings = np.flatnonzero((wave[1:] > level) & (wave[:-1] <= level)) + 1
    return np.array([cal.rising(time[index - 1:index + 1], wave[index - 1:index + 1], level)
                     for index in crossings])


def frequency(time, wave, level, start):
    rises = edges(time, wave, level)
    rises = rises[rises >= start]
    if len(rises) < 20:
        raise common.BenchError(f"only {len(rises)} oscillator edges after {start * 1e3:.2f} ms")
    return (len(rises) - 1) / (rises[-1] - rises[0])


def ratio_error(setting, code, name="track"):
    stop = SETTLE + WINDOW
    control = "\n".join([
        "save v(osc) v(vout) v(sig)",
        f"tran 0.2u {stop} 0 {common.OSCILLATOR_STEP}",
        f"write {name}_osc.raw v(osc)",
        "alter voe dc = 0",
        "op",
        "ac dec 40 1 10k",
        f"write {name}_ac.raw v(vout) v(sig)"])
    body = BENCH + common.code_sources(code) + "\n" + common.OSCILLATOR_OPTIONS + "\n"
    common.run(setting, name, common.deck(setting, name, body, control))
    osc = common.plots(setting, f"{name}_osc.raw")[0]
    f_osc = frequency(osc.scale, np.real(osc["v(osc)"]), setting.vdd / 2, SETTLE)
    ac = common.plots(setting, f"{name}_ac.raw")[0]
    fc = response.cutoff_hz(ac.scale, ac["v(vout)"] / ac["v(sig)"])
    return f_osc, fc, (fc / f_osc / DESIGN_RATIO - 1) * 100


def bench(setting):
    f_osc, fc, error = ratio_error(setting, CODE)
    common.report({"f_osc_hz": f_osc, "fc_hz": fc, "ratio_err_pct": error})


if __name__ == "__main__":
    common.main(bench)
