import math
import re
from pathlib import Path

from . import common, filter

CODE = 16
STEP = 0.02

# the bench's 2 pF load sits beside the FVF's C2, so it is stepped with it
LOAD = 2e-12

# sizes the step only, since the step taken is read back from the section's omega0
MIM_DENSITY = 2e-15

# each capacitor enters its section only as C1/gm of the follower or C2/gm of the shunt,
# so a step of one capacitor stands for a step of that device's gm
STEPS = {
    "m1": ("ssf", "orrbq_ssf", ("X_S", "O_S"), ("X_S", "O_S")),
    "m2": ("ssf", "orrbq_ssf", ("O_S", "VSSA"), ("O_S", "VSSA")),
    "m3": ("fvf", "orrbq_fvf", ("X_F", "O_F"), ("X_F", "VOUT")),
    "m4": ("fvf", "orrbq_fvf", ("O_F", "VT"), ("VOUT", "VT")),
}

# drain, gate, source and body as the schematics name them
DEVICES = {
    "m1": ("orrbq_ssf", "nfet", ("X_S", "VIN", "O_S", "VSSA")),
    "m2": ("orrbq_ssf", "nfet", ("O_S", "X_S", "VSSA", "VSSA")),
    "m3": ("orrbq_fvf", "pfet", ("X_F", "O_S", "O_F", "O_F")),
    "m4": ("orrbq_fvf", "pfet", ("O_F", "X_F", "VT", "VT")),
}
INSTANCES = {"orrbq_ssf": "xip.xcore.xssf", "orrbq_fvf": "xip.xcore.xfvf"}

OPERATING_POINT = re.compile(r"(?im)^(m\d_\d+_(?:gm|gmbs|id))\s*=\s*(\S+)")


def cell_lines(text, cell):
    """Instance lines of one subcircuit, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    match = re.search(rf"(?ims)^\s*\.subckt\s+{cell}\s.*?^\s*\.ends", text)
    if not match:
        raise common.BenchError(f"{cell} is not in the netlist")
    return [line.split() for line in match.group(0).splitlines()[1:-1] if line[:1] in "xX"]


def model_at(words):
    for index, word in enumerate(words[1:], 1):
        if word.startswith("sky130_fd_pr__"):
            return index, word
    return None, None


def parameters(words):
    found = {}
    for word in words:
        key, _, value = word.partition("=")
        if value:
            found[key.lower()] = value
    return found


def mim_area(text, cell, pair):
    """Drawn MIM area in um2 between two nets of a cell, either plate first."""
    area = 0.0
    for words in cell_lines(text, cell):
        index, model = model_at(words)
        if model != "sky130_fd_pr__cap_mim_m3_1" or {*words[1:index]} != {*pair}:
            continue
        values = parameters(words[index + 1:])
        area += float(values.get("m", 1)) * float(values["w"]) * float(values["l"])
    if area == 0:
        raise common.BenchError(f"no MIM capacitor between {pair[0]} and {pair[1]} in {cell}")
    return area


def device_names(text, role):
    """ngspice names of every transistor that makes up one of M1 to M4, either way round."""
    cell, kind, (drain, gate, source, body) = DEVICES[role]
    wanted = {(drain, gate, source, body), (source, gate, drain, body)}
    model = f"sky130_fd_pr__{kind}_01v8"
    names = []
    for words in cell_lines(text, cell):
        index, found = model_at(words)
        if found == model and tuple(words[1:index]) in wanted:
            names.append(f"@m.{INSTANCES[cell]}.{words[0].lower()}.m{model}")
    if not names:
        raise common.BenchError(f"no {model} between {drain}, {gate}, {source} and {body} in {cell}")
    return names


def core_copy(setting, name, role):
    """orrbq_core with one capacitor STEP larger, written into the run folder."""
    text = (common.ROOT / "spice" / "orrbq_core.spice").read_text()
    end = re.search(r"(?im)^\.ends\b", text)
    if not end:
        raise common.BenchError("spice/orrbq_core.spice has no .ends")
    _, cell, own, core = STEPS[role]
    farads = STEP * MIM_DENSITY * mim_area(Path(setting.netlist).read_text(), cell, own)
    path = setting.folder / f"{name}_core.spice"
    path.write_text(f"{text[:end.start()]}cstep {core[0]} {core[1]} {farads:.6e}\n{text[end.start():]}")
    return str(path)


def probe_lines(names):
    lines = []
    for role, devices in names.items():
        for index, device in enumerate(devices):
            for quantity in ("gm", "gmbs", "id"):
                lines += [f"let {role}_{index}_{quantity} = {device}[{quantity}]", f"print {role}_{index}_{quantity}"]
    return lines


def response_at(setting, name, role=None, names=None):
    includes = list(common.INCLUDES)
    body = filter.bench_body(CODE)
    if role:
        includes[0] = core_copy(setting, name, role)
    if role == "m4":
        body += f"cstep_load vout 0 {STEP * LOAD:.6e}\n"
    control = ["op", *probe_lines(names or {}), filter.SECTION_AC, f"write {name}.raw {filter.SECTION_NODES}"]
    log = common.run(setting, name, common.deck(setting, f"weights {name}", body, "\n".join(control), includes))
    measured = filter.sections(common.plots(setting, f"{name}.raw")[0])
    ssf, fvf = measured["ssf"], measured["fvf"]
    result = {"fc": measured["fc"], "f0_ssf": ssf[0], "q_ssf": ssf[1], "f0_fvf": fvf[0], "q_fvf": fvf[1]}
    return result, log


def operating_point(log, names):
    values = {key.lower(): float(value) for key, value in OPERATING_POINT.findall(log)}
    figures = {}
    for role, devices in names.items():
        try:
            gm = sum(values[f"{role}_{index}_gm"] for index in range(len(devices)))
            gmbs = sum(values[f"{role}_{index}_gmbs"] for index in range(len(devices)))
            current = sum(abs(values[f"{role}_{index}_id"]) for index in range(len(devices)))
        except KeyError as missing:
            raise common.BenchError(f"ngspice printed no {missing.args[0]}") from None
        if current <= 0:
            raise common.BenchError(f"{role} carries no current")
        figures[f"id_{role}_na"] = current * 1e9
        figures[f"gm_{role}_ns"] = gm * 1e9
        figures[f"gm_over_id_{role}"] = gm / current
        _, _, (_, _, source, well) = DEVICES[role]
        if well != source:
            figures[f"n_{role}"] = 1 + gmbs / gm
    return figures


def bench(setting):
    netlist = Path(setting.netlist).read_text()
    names = {role: device_names(netlist, role) for role in DEVICES}
    nominal, log = response_at(setting, "nominal", names=names)
    figures = {"fc_hz": nominal["fc"], "f0_ssf_hz": nominal["f0_ssf"], "q_ssf": nominal["q_ssf"],
               "f0_fvf_hz": nominal["f0_fvf"], "q_fvf": nominal["q_fvf"]}

    # one capacitor a run, its effective step read back from the section's omega0
    for role, (section, *_) in STEPS.items():
        stepped, _ = response_at(setting, f"step_{role}", role)
        moved = math.log(stepped[f"f0_{section}"] / nominal[f"f0_{section}"])
        if moved >= 0:
            raise common.BenchError(f"the {section} omega0 did not fall with the {role} capacitor")
        figures[f"w_{role}"] = math.log(stepped["fc"] / nominal["fc"]) / (2 * moved)
    figures["w_n"] = figures["w_m1"] + figures["w_m2"]
    figures["w_p"] = figures["w_m3"] + figures["w_m4"]
    figures["w_sum"] = figures["w_n"] + figures["w_p"]

    figures.update(operating_point(log, names))
    common.report(figures)


if __name__ == "__main__":
    common.main(bench)
