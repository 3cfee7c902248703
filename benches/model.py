import numpy as np

from . import common, filter, thd, track
from orrbq_meas import code as calibration
from orrbq_meas import noise, response
from orrbq_meas import thd as harmonics

CODES = (0, 16, 31)
SECTION_CODES = (0, 8, 16, 24, 31)
OSCILLATOR_CODES = (0, 16, 31)
CHECKS = (4, 12, 20, 28)
CUTOFF_HZ = (237.5, 262.5)

# oscillator run: code, step time and counting window
STEPS = ((16, 0.0, 0.2e-3, 0.7e-3), (0, 0.7e-3, 1.0e-3, 1.7e-3), (31, 1.7e-3, 2.0e-3, 2.5e-3))

# model run: every code in turn for the search
MODEL_STEP = 1e-3
MODEL_SETTLE = 0.1e-3
ANALOG_INSTANCE = "xip vdda 0 vin vout vcm iref en osc_en kick code0 code1 code2 code3 code4 osc orrbq_analog"
MODEL_INSTANCE = "nip vdda 0 vin vout vcm iref en osc_en kick code0 code1 code2 code3 code4 osc orrbq_model"


# the sections are measured in place: the FVF shunt's signal current reaches
# VT's 40 pF and the sink carries it on to the SSF's sources, so a section
# alone with ideal bias reads 2.3 to 2.7 % higher in cutoff
def sweep(setting, codes):
    """Levels, the whole response and each section's response in place, at each code."""
    control = []
    for code in codes:
        control += [common.code_alters(code, setting.vdd), "op",
                    f"write levels_{code}.raw v(vcm) v(vout)",
                    filter.SECTION_AC, f"write sweep_{code}.raw {filter.SECTION_NODES}"]
    common.run(setting, "sweep", common.deck(setting, "model sweep", filter.bench_body(codes[0]), "\n".join(control)))
    result = {}
    for code in codes:
        level = common.plots(setting, f"levels_{code}.raw")[0]
        ac = common.plots(setting, f"sweep_{code}.raw")[0]
        result[code] = {"vcm": float(np.real(level["v(vcm)"][0])),
                        "vout": float(np.real(level["v(vout)"][0])),
                        **filter.sections(ac)}
    return result


def input_noise(setting, code):
    """White and flicker levels of the input-referred noise density."""
    control = "op\nnoise v(vout) vsig dec 20 0.5 200\nsetplot noise1\nwrite noise.raw inoise_spectrum"
    common.run(setting, "noise", common.deck(setting, "model noise", filter.bench_body(code), control))
    plot = common.plots(setting, "noise.raw")[0]
    return noise.density_fit(np.real(plot.scale), np.abs(plot["inoise_spectrum"]), 0.5, 200.0)


def distortion(setting, code):
    """Second and third-order coefficients at the 175 mVpp tone."""
    time, wave = thd.tone(setting, code, "distortion")
    hd2 = 10 ** (harmonics.harmonic_db(time, wave, thd.FREQUENCY, 2, thd.PERIODS) / 20)
    hd3 = 10 ** (harmonics.harmonic_db(time, wave, thd.FREQUENCY, 3, thd.PERIODS) / 20)

    # x + a2 x^2 + a3 x^3 at amplitude A gives HD2 = a2 A / 2 and HD3 = a3 A^2 / 4;
    # the signs are not resolved, so both are taken positive
    amplitude = thd.AMPLITUDE
    return (2 * hd2 / amplitude, 4 * hd3 / amplitude ** 2,
            harmonics.thd_db(time, wave, thd.FREQUENCY, thd.PERIODS))


def stepped_codes(steps, prefix="vc", node="code", edge=1e-7, vdd=None):
    """PWL code sources that step through (code, start) pairs, each step taking edge.

    The high level is the deck's vdd parameter, or the value vdd when one is given.
    """
    def high(bit):
        return f"{{{bit}*vdd}}" if vdd is None else f"{bit * vdd:.9g}"

    sources = []
    for bit in range(5):
        wave = []
        for index, (code, start) in enumerate(steps):
            level = (code >> bit) & 1
            if index:
                before = (steps[index - 1][0] >> bit) & 1
                wave += [f"{start:.9g} {high(before)}", f"{start + edge:.9g} {high(level)}"]
            else:
                wave.append(f"0 {high(level)}")
        sources.append(f"{prefix}{bit} {node}{bit} 0 pwl({' '.join(wave)})")
    return "\n".join(sources)


def windows(time, wave, level, spans):
    """Frequency of the rising edges inside each (first, last) span."""
    result = []
    for first, last in spans:
        inside = (time >= first) & (time <= last)
        result.append(track.frequency(time[inside], wave[inside], level, first))
    return result


def oscillator(setting):
    """f_OSC at codes 16, 0 and 31 in one transient of orrbq_analog."""
    sources = stepped_codes([(code, start) for code, start, _, _ in STEPS])
    body = track.BENCH + sources + "\n" + common.OSCILLATOR_OPTIONS + "\n"
    control = f"save v(osc)\ntran 0.2u {STEPS[-1][3]} 0 {common.OSCILLATOR_STEP}\nwrite oscillator.raw v(osc)"
    common.run(setting, "oscillator", common.deck(setting, "model oscillator", body, control))
    plot = common.plots(setting, "oscillator.raw")[0]
    found = windows(np.real(plot.scale), np.real(plot["v(osc)"]), setting.vdd / 2,
                    [(first, last) for _, _, first, last in STEPS])
    return {step[0]: value for step, value in zip(STEPS, found)}


def model_card(parameters, name="orrbq_model"):
    return f".model {name} orrbq_va\n" + "\n".join(f"+ {key}={value:.8g}" for key, value in parameters.items())


def model_body(code, signal="vsig sig pre dc 0 ac 1"):
    """The filter's testbench with the model in place of orrbq_analog."""
    body = filter.bench_body(code, signal)
    if ANALOG_INSTANCE not in body:
        raise common.BenchError(f"the filter's testbench has no line '{ANALOG_INSTANCE}'")
    return body.replace(ANALOG_INSTANCE, MODEL_INSTANCE)


def run_model(setting, parameters):
    """The model's cutoff and f_OSC at every code."""
    codes = range(calibration.CODES)
    control = []
    for code in codes:
        control += [common.code_alters(code, setting.vdd), "op", "ac dec 100 1 10k",
                    f"write model_ac_{code}.raw v(vout) v(sig)"]

    # a second instance steps through the codes with its phase running
    stop = calibration.CODES * MODEL_STEP
    body = "\n".join([
        model_body(0),
        "vstep_en step_en 0 pwl(0 0 1u 0 1.1u {vdd})",
        "nstep vdda 0 step_in step_out step_cm iref en step_en kick "
        "step0 step1 step2 step3 step4 step_osc orrbq_model",
        "rstep step_in step_cm 1meg",
        stepped_codes([(code, code * MODEL_STEP) for code in codes], "vstep", "step"),
        model_card(parameters)])
    control += [f"tran 0.2u {stop} 0 0.2u", "write model_osc.raw v(step_osc)"]
    common.run(setting, "model", common.deck(setting, "model", body, "\n".join(control), ()))

    fc = []
    for code in codes:
        plot = common.plots(setting, f"model_ac_{code}.raw")[0]
        fc.append(response.cutoff_hz(plot.scale, plot["v(vout)"] / plot["v(sig)"]))
    plot = common.plots(setting, "model_osc.raw")[0]
    fosc = windows(np.real(plot.scale), np.real(plot["v(step_osc)"]), setting.vdd / 2,
                   [(code * MODEL_STEP + MODEL_SETTLE, (code + 1) * MODEL_STEP) for code in codes])
    return fc, fosc


def extract(setting):
    """Model parameters from the blocks, and the transistors' cutoff at the codes compared."""
    measured = sweep(setting, sorted(SECTION_CODES + CHECKS))
    white, flicker = input_noise(setting, 16)
    a2, a3, thd_db = distortion(setting, 16)
    fosc = oscillator(setting)

    parameters = {}
    for code in SECTION_CODES:
        parameters[f"f0_ssf_{code}"], parameters[f"q_ssf_{code}"] = measured[code]["ssf"][:2]
        parameters[f"f0_fvf_{code}"], parameters[f"q_fvf_{code}"] = measured[code]["fvf"][:2]
    for code in OSCILLATOR_CODES:
        parameters[f"fosc_{code}"] = fosc[code]
    parameters["gain"] = measured[16]["ssf"][2] * measured[16]["fvf"][2]
    parameters["vcm_level"] = measured[16]["vcm"]
    parameters["vout_level"] = measured[16]["vout"]
    parameters["noise_white"] = white
    parameters["noise_flicker"] = flicker
    parameters["a2"] = a2
    parameters["a3"] = a3
    return parameters, {code: value["fc"] for code, value in measured.items()}, thd_db


def bench(setting):
    parameters, reference, thd_db = extract(setting)
    fc_model, fosc_model = run_model(setting, parameters)
    errors = {code: (fc_model[code] / reference[code] - 1) * 100 for code in reference}
    found = calibration.predict_code(fosc_model)

    figures = dict(parameters)
    figures["thd_db"] = thd_db
    for code in sorted(reference):
        figures[f"fc_transistor_{code}_hz"] = reference[code]
        figures[f"fc_model_{code}_hz"] = fc_model[code]
        figures[f"fc_err_{code}_pct"] = errors[code]
    figures["fc_untrimmed_hz"] = fc_model[calibration.IDLE_CODE]
    figures["code_found"] = found
    figures["fc_trimmed_hz"] = fc_model[found]
    figures["trim_in_limits"] = float(CUTOFF_HZ[0] <= fc_model[found] <= CUTOFF_HZ[1])
    figures["fc_err_pct"] = max((errors[code] for code in CODES), key=abs)
    figures["fc_err_between_pct"] = max((errors[code] for code in CHECKS), key=abs)
    common.report(figures)


if __name__ == "__main__":
    common.main(bench)
