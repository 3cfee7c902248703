import re
from pathlib import Path

from . import common, filter
from orrbq_meas import noise

UNDRAWN = ("orrbq_dac", "orrbq_osc")


def includes(setting):
    """Upper levels, and the schematic netlists of the blocks that the configuration does not list."""
    listed = Path(setting.netlist).read_text()
    names = ["orrbq_core.spice", "orrbq_analog.spice"]
    for cell in UNDRAWN:
        if re.search(rf"(?im)^\s*\.subckt\s+{cell}\s", listed):
            continue
        path = common.ROOT / "build" / "xschem" / f"{cell}.spice"
        if not path.is_file():
            raise common.BenchError(f"{path} is missing: run make netlist")
        names.append(str(path))
    return names


def bench(setting):
    decks = includes(setting)
    code, fc = filter.calibrated_code(setting, decks)
    control = "op\nnoise v(vout) vsig dec 20 0.1 2k\nsetplot noise1\nwrite noise.raw inoise_spectrum onoise_spectrum"
    common.run(setting, "noise", common.deck(setting, "core noise", filter.bench_body(code), control, decks))
    plot = common.plots(setting, "noise.raw")[0]
    irn = noise.integrated_rms(plot.scale, abs(plot["inoise_spectrum"]), 0.5, 200.0)
    common.report({"code": code, "fc_hz": fc, "irn_uv": irn * 1e6})


if __name__ == "__main__":
    common.main(bench)
