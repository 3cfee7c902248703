import numpy as np

from . import cal, common
from orrbq_meas import response

DESIGN_RATIO = 1.0 / 256
CODE = 16

# OSC_EN edge and the windows after it
ENABLE = 10e-6
SETTLE_WINDOW = (0.3e-3, 0.6e-3)
FINAL_WINDOW = (1.0e-3, 2.0e-3)

# the 50 ns step of the other oscillator runs reads f_OSC up to 1 % high and moves it by
# 0.3 % from one 0.3 ms window to the next, more than the settling allows, so 20 ns is used here
STEP = "20n"

# the operating point is the filter's own, with the leg on the branch and the DAC's gate
# line settled, so KICK stays low
BENCH = """
vdda vdda 0 {vdd}
iref iref 0 2n
rref iref 0 10g
cref iref 0 1p
ven en 0 {vdd}
voe oe 0 pwl(0 0 %(enable)s 0 %(edge)s {vdd})
roe oe osc_en 1k
vki ki 0 0
rki ki kick 1k
epre pre 0 vcm 0 1
vsig sig pre dc 0 ac 1
rsrc sig vin 100k
xip vdda 0 vin vout vcm iref en osc_en kick code0 code1 code2 code3 code4 osc orrbq_analog
cload vout 0 2p
cosc osc 0 20f
""" % {"enable": f"{ENABLE:.9g}", "edge": f"{ENABLE + 10e-9:.9g}"}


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


def window_frequency(rises, window, least=10):
    first, last = ENABLE + window[0], ENABLE + window[1]
    inside = rises[(rises >= first) & (rises <= last)]
    if inside.size < least:
        raise common.BenchError(f"only {inside.size} oscillator edges from {first * 1e3:.2f} to {last * 1e3:.2f} ms")
    return (inside.size - 1) / (inside[-1] - inside[0])


def oscillator_edges(setting, name):
    osc = common.plots(setting, f"{name}_osc.raw")[0]
    return edges(np.real(osc.scale), np.real(osc["v(osc)"]), setting.vdd / 2)


def measure(setting, code, name="track", includes=common.INCLUDES):
    """Settling of f_OSC after OSC_EN rises, the settled f_OSC and the filter's cutoff at one code."""
    control = "\n".join([
        "save v(osc) v(vout) v(sig)",
        "op",
        "ac dec 40 1 10k",
        f"write {name}_ac.raw v(vout) v(sig)",
        f"tran 0.2u {ENABLE + FINAL_WINDOW[1]:.9g} 0 {STEP}",
        f"write {name}_osc.raw v(osc)"])
    body = BENCH + common.code_sources(code) + "\n" + common.OSCILLATOR_OPTIONS + "\n"
    common.run(setting, name, common.deck(setting, name, body, control, includes))

    rises = oscillator_edges(setting, name)
    early = window_frequency(rises, SETTLE_WINDOW)
    f_osc = window_frequency(rises, FINAL_WINDOW)
    ac = common.plots(setting, f"{name}_ac.raw")[0]
    fc = response.cutoff_hz(ac.scale, ac["v(vout)"] / ac["v(sig)"])
    return {"f_osc_hz": f_osc, "osc_settle_pct": (early / f_osc - 1) * 100, "fc_hz": fc,
            "ratio_err_pct": (fc / f_osc / DESIGN_RATIO - 1) * 100}


def ratio_error(setting, code, name="track"):
    figures = measure(setting, code, name)
    return figures["f_osc_hz"], figures["fc_hz"], figures["ratio_err_pct"]


def bench(setting):
    common.report(measure(setting, CODE))


if __name__ == "__main__":
    common.main(bench)
