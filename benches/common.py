import os
import re
import subprocess
import sys
from pathlib import Path

from orrbq_meas import rawfile

ROOT = Path(__file__).resolve().parent.parent
FAILURE = re.compile(r"(?im)^.*(\berror\b|\bfatal\b|aborted|timestep too small|singular matrix|"
                     r"no such vector|could not find|cannot open|unknown subckt|measure .* failed).*$")


class BenchError(RuntimeError):
    pass


class Setting:
    def __init__(self):
        try:
            self.header = os.environ["SIGNOFF_HEADER"]
            self.netlist = os.environ["SIGNOFF_NETLIST"]
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ["SIGNOFF_TEMP"])
            # nominal runs carry no seed, and the header fixes theirs at 1
            self.seed = int(os.environ["SIGNOFF_SEED"] or 1)
            self.corner = os.environ["SIGNOFF_CORNER"]
        except KeyError as missing:
            raise BenchError(f"{missing.args[0]} is not set: run this bench through signoff") from None
        except ValueError as error:
            raise BenchError(f"unreadable SIGNOFF setting: {error}") from None


def code_bits(code):
    if not 0 <= code <= 31:
        raise BenchError(f"code {code} out of range")
    return [(code >> bit) & 1 for bit in range(5)]


def code_alters(code, vdd):
    return "\n".join(f"alter vc{bit} dc = {level * vdd}" for bit, level in enumerate(code_bits(code)))


def code_sources(code):
    return "\n".join(f"vc{bit} code{bit} 0 {{{level}*vdd}}" for bit, level in enumerate(code_bits(code)))


# a longer step moves the switching instants and with them f_osc by several percent
OSCILLATOR_OPTIONS = ".option method=gear trtol=1 reltol=3e-3"
OSCILLATOR_STEP = "50n"


INCLUDES = ("orrbq_core.spice", "orrbq_analog.spice")
UNDRAWN = ("orrbq_dac", "orrbq_osc")


def undrawn_includes(setting, cells=UNDRAWN):
    """Upper levels, and the schematic netlists of the blocks that the configuration does not list."""
    listed = Path(setting.netlist).read_text()
    names = list(INCLUDES)
    for cell in cells:
        if re.search(rf"(?im)^\s*\.subckt\s+{cell}\s", listed):
            continue
        path = ROOT / "build" / "xschem" / f"{cell}.spice"
        if not path.is_file():
            raise BenchError(f"{path} is missing: run make netlist")
        names.append(str(path))
    return names


def deck(setting, title, body, control, includes=INCLUDES):
    lines = [f"orrbq {title}",
             f".include {setting.header}",
             f".include {setting.netlist}"]
    lines += [f".include {ROOT / 'spice' / name}" for name in includes]
    lines += [f".temp {setting.temp}",
              f".param vdd={setting.vdd}",
              body,
              ".control",
              "set num_threads=1",
              f"set rndseed={setting.seed}",
              control,
              ".endc",
              ".end"]
    return "\n".join(lines) + "\n"


def run(setting, name, text, timeout=3000):
    """Run one ngspice deck in the bench's folder and return its log text."""
    path = setting.folder / f"{name}.sp"
    path.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=setting.folder, capture_output=True,
                              text=True, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise BenchError(f"ngspice on {name}.sp ran past {timeout} s") from None
    log = done.stdout + done.stderr
    (setting.folder / f"{name}.log").write_text(log)
    bad = FAILURE.search(log)
    if done.returncode != 0 or bad:
        reason = bad.group(0).strip() if bad else f"exit code {done.returncode}"
        raise BenchError(f"ngspice failed on {name}.sp: {reason}")
    return log


def plots(setting, name):
    return rawfile.read(setting.folder / name)


def report(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def main(bench):
    try:
        bench(Setting())
    except (BenchError, rawfile.RawFileError, ValueError, KeyError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
