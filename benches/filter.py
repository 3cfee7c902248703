from . import common
from orrbq_meas import code as calibration
from orrbq_meas import response

SOURCES = """
vdda vdda 0 {vdd}
iref iref 0 2n
rref iref 0 10g
cref iref 0 1p
ven en 0 {vdd}
vosc_en osc_en 0 0
vkick kick 0 0
epre pre 0 vcm 0 1
rsrc sig vin 100k
xip vdda 0 vin vout vcm iref en osc_en kick code0 code1 code2 code3 code4 osc orrbq_analog
cload vout 0 2p
"""


def bench_body(code, signal="vsig sig pre dc 0 ac 1"):
    """orrbq_analog at one code with the oscillator off, driven like a preamplifier that follows VCM."""
    return SOURCES + signal + "\n" + common.code_sources(code) + "\n"


# the SSF's output is read inside the core, so each section's response comes from one .ac
SECTION_NODES = "v(vin) v(xip.xcore.o_s) v(vout) v(sig)"
SECTION_AC = "ac dec 200 1 10k"


def sections(plot):
    """Cutoff of the whole filter, and (f0, Q) of the SSF and of the FVF, from an .ac of SECTION_NODES."""
    inner = plot["v(xip.xcore.o_s)"]
    return {"fc": response.cutoff_hz(plot.scale, plot["v(vout)"] / plot["v(sig)"]),
            "ssf": response.section(plot.scale, inner / plot["v(vin)"]),
            "fvf": response.section(plot.scale, plot["v(vout)"] / inner)}


def sweep_cutoff(setting, codes, name="sweep", includes=common.INCLUDES):
    """Cutoff and 1 kHz attenuation from .ac at each code, in one ngspice run."""
    control = []
    for code in codes:
        control += [common.code_alters(code, setting.vdd), "op", "ac dec 40 1 10k",
                    f"write {name}_{code}.raw v(vout) v(sig)"]
    common.run(setting, name, common.deck(setting, "filter sweep", bench_body(codes[0]), "\n".join(control), includes))
    result = {}
    for code in codes:
        plot = common.plots(setting, f"{name}_{code}.raw")[0]
        h = plot["v(vout)"] / plot["v(sig)"]
        result[code] = (response.cutoff_hz(plot.scale, h), response.attenuation_db(plot.scale, h))
    return result


def calibrated_code(setting, includes=common.INCLUDES):
    """Code from a five-step search on the filter's own .ac, as the oscillator would find it."""
    found = {}

    def measure(code):
        if code not in found:
            found[code] = sweep_cutoff(setting, [code], f"search_{code}", includes)[code][0]
        return found[code]

    return calibration.fc_bisect(measure)
