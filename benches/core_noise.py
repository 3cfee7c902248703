from . import common, filter
from orrbq_meas import noise


def bench(setting):
    decks = common.undrawn_includes(setting)
    code, fc = filter.calibrated_code(setting, decks)
    control = "op\nnoise v(vout) vsig dec 20 0.1 2k\nsetplot noise1\nwrite noise.raw inoise_spectrum onoise_spectrum"
    common.run(setting, "noise", common.deck(setting, "core noise", filter.bench_body(code), control, decks))
    plot = common.plots(setting, "noise.raw")[0]
    irn = noise.integrated_rms(plot.scale, abs(plot["inoise_spectrum"]), 0.5, 200.0)
    common.report({"code": code, "fc_hz": fc, "irn_uv": irn * 1e6})


if __name__ == "__main__":
    common.main(bench)
