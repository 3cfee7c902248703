import resource
import shutil

import numpy as np

from . import common, filter, settle
from orrbq_meas import code as calibration

RUN_AFTER_DONE = 20e-3
POWER_WINDOW = 4e-3

# the nodes that the settling test of benches/settle.py reads
CORE = "xip.xanalog.xcore"
SETTLE = {"vin": "v(vin)", "vm": f"v({CORE}.vm)", "o_s": f"v({CORE}.o_s)", "vout": "v(vout)"}
SAVED = list(SETTLE.values())


BENCH = """
vdda vdda 0 pwl(0 0 10u {vdd})
vddd vddd 0 pwl(0 0 10u {vdd})
ren vddd en 1k
vrstn rstn_src 0 pwl(0 0 %(release)s 0 %(edge)s {vdd})
rrstn rstn_src rstn 1k
iref iref 0 pwl(0 0 10u 2n)
rref iref 0 10g
cref iref 0 1p
vclk clock 0 pulse(0 {vdd} 1u 10n 10n %(half)s %(period)s)
rclk clock clk 1k
epre vin_src 0 vcm 0 1
rsrc vin_src vin 100k
xip vdda 0 vddd 0 vin vout vcm iref clk rstn en done code0 code1 code2 code3 code4 orrbq
cload vout 0 2p
"""


def transient(setting, stop, release):
    period = 1.0 / calibration.CLK_HZ
    body = BENCH % {"half": f"{period / 2 - 10e-9:.9g}", "period": f"{period:.9g}",
                    "release": f"{release:.9g}", "edge": f"{release + 10e-9:.9g}"} + common.OSCILLATOR_OPTIONS + "\n"
    control = "\n".join([
        "save v(done) v(rstn) v(code0) v(code1) v(code2) v(code3) v(code4) i(vdda) " + " ".join(SAVED),
        f"tran 1u {stop} 0 {common.OSCILLATOR_STEP} uic",
        "write cal.raw v(done) v(rstn) v(code0) v(code1) v(code2) v(code3) v(code4) i(vdda) " + " ".join(SAVED)])
    includes = ("orrbq_core.spice", "orrbq_analog.spice", "orrbq_logic.spice", "orrbq.spice")
    common.run(setting, "cal", common.deck(setting, "cal", body, control, includes))
    return common.plots(setting, "cal.raw")[0]


def rising(time, wave, level):
    above = np.flatnonzero(wave > level)
    if above.size == 0:
        return None
    index = above[0]
    if index == 0:
        return time[0]
    fraction = (level - wave[index - 1]) / (wave[index] - wave[index - 1])
    return time[index - 1] + fraction * (time[index] - time[index - 1])


def bench(setting, reset_at=10e-6):
    """Reset is released at the end of the 10 us supply ramp, or later to model EN raised early."""
    vvp = common.ROOT / "build" / "rtl" / "orrbq_cal.vvp"
    if not vvp.is_file():
        raise common.BenchError(f"{vvp} is missing: run make first")
    shutil.copy(vvp, setting.folder / "orrbq_cal.vvp")

    stop = reset_at + calibration.SEARCH_CYCLES / calibration.CLK_HZ + 0.5e-3 + RUN_AFTER_DONE
    plot = transient(setting, stop, reset_at)
    time = plot.scale
    half = setting.vdd / 2
    release = rising(time, np.real(plot["v(rstn)"]), half)
    done = rising(time, np.real(plot["v(done)"]), half)
    if release is None or done is None:
        raise common.BenchError("DONE never rose" if release is not None else "RSTN never rose")
    if time[-1] - done < POWER_WINDOW + 1e-3:
        raise common.BenchError(f"DONE at {done * 1e3:.2f} ms leaves no settled window for the power")
    code = sum(int(np.real(plot[f"v(code{bit})"])[-1] > half) << bit for bit in range(5))

    window = time >= time[-1] - POWER_WINDOW
    current = -np.real(plot["i(vdda)"])
    average = np.trapezoid(current[window], time[window]) / (time[window][-1] - time[window][0])

    handover = settle.settled_in(plot, SETTLE, done, setting.temp)
    if time[-1] - done - handover < POWER_WINDOW:
        raise common.BenchError(f"the branch had not settled {(time[-1] - done) * 1e3:.1f} ms after DONE")

    fc, attenuation = filter.sweep_cutoff(setting, [code], "ac")[code]
    common.report({"code": code, "t_done_ms": (done - release) * 1e3, "t_handover_ms": handover * 1e3,
                   "power_nw": average * setting.vdd * 1e9, "fc_hz": fc, "atten_1k_db": attenuation,
                   "cpu_minutes": resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime / 60})


if __name__ == "__main__":
    common.main(bench)
