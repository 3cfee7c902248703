import math
import shutil
import struct
import subprocess
from pathlib import Path

import numpy as np
import pytest

from orrbq_meas import noise, rawfile, response

CASES = Path(__file__).parent / "cases" / "meas"


def binary_plot(plotname, names, rows, complex_data=False):
    header = [
        "Title: hand-made",
        "Date: Thu Jan  1 00:00:00  1970",
        f"Plotname: {plotname}",
        f"Flags: {'complex' if complex_data else 'real'}",
        f"No. Variables: {len(names)}",
        f"No. Points: {len(rows)}",
        "Variables:",
    ]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    header.append("Binary:")

    numbers = []
    for row in rows:
        for value in row:
            numbers += [value.real, value.imag] if complex_data else [value]
    return ("\n".join(header) + "\n").encode() + struct.pack(f"<{len(numbers)}d", *numbers)


def test_ascii_transient():
    (plot,) = rawfile.read(CASES / "tran_ascii.txt")
    assert plot.plotname == "Transient Analysis"
    assert plot.title == "rc step"
    assert plot.flags == "real"
    assert plot.names == ["time", "v(in)", "v(out)"]
    assert plot.scale.tolist() == [0.0, 1e-3, 2e-3, 4e-3]
    assert plot["V(OUT)"].tolist() == [0.0, 0.5, 0.75, 0.9375]
    with pytest.raises(KeyError):
        plot["v(nowhere)"]


def test_ascii_complex():
    (plot,) = rawfile.read(CASES / "ac_ascii.txt")
    assert plot.scale.dtype == float
    assert plot.scale.tolist() == [10.0, 100.0, 1000.0]
    out = plot["v(out)"]
    assert out[1] == pytest.approx(0.5 - 0.5j)
    assert abs(out[2]) == pytest.approx(1 / math.sqrt(101))
    assert np.angle(out[1], deg=True) == pytest.approx(-45.0)


def test_ascii_two_plots():
    plots = rawfile.read(CASES / "two_plots.txt")
    assert [plot.plotname for plot in plots] == ["AC Analysis", "Noise Spectral Density Curves"]
    assert rawfile.find(plots, "ac")["v(out)"][1] == pytest.approx(0.5 - 0.5j)
    assert rawfile.find(plots, "NOISE")["onoise_spectrum"][1] == pytest.approx(4e-8 / math.sqrt(2))
    with pytest.raises(rawfile.RawFileError, match="two_plots.txt"):
        rawfile.find(plots, "transient")
    with pytest.raises(rawfile.RawFileError, match="2 plots"):
        rawfile.find(plots, "")


def test_binary_real_and_complex(tmp_path):
    path = tmp_path / "hand.raw"
    real_rows = [(0.0, 1.5, -2.0), (1e-3, 2.5, -3.0)]
    complex_rows = [(10 + 0j, 1 - 1j), (100 + 0j, 0.25 + 2j), (1000 + 0j, -3j)]
    path.write_bytes(binary_plot("Transient Analysis", ["time", "v(a)", "i(v1)"], real_rows)
                     + binary_plot("AC Analysis", ["frequency", "v(b)"], complex_rows, True))

    tran, ac = rawfile.read(path)
    assert tran.scale.tolist() == [0.0, 1e-3]
    assert tran["i(V1)"].tolist() == [-2.0, -3.0]
    assert ac.scale.tolist() == [10.0, 100.0, 1000.0]
    assert ac["v(b)"].tolist() == [1 - 1j, 0.25 + 2j, -3j]


@pytest.mark.parametrize("cut", [5, 24])
def test_binary_truncated(tmp_path, cut):
    path = tmp_path / "cut.raw"
    rows = [(float(index), 2.0 * index, 3.0 * index) for index in range(4)]
    path.write_bytes(binary_plot("Transient Analysis", ["time", "v(a)", "v(b)"], rows)[:-cut])
    with pytest.raises(rawfile.RawFileError, match=r"truncated.* 3 whole points") as caught:
        rawfile.read(path)
    assert str(path) in str(caught.value)


@pytest.mark.parametrize("old, new, message", [
    ("5.000000000000000e-01", "5.00000000000x0e-01", "is not a number"),
    ("Variables:\n", "", "Variables"),
    ("Plotname: Transient Analysis\n", "", "Plotname"),
    ("No. Points: 4", "No. Points: x", "not an integer"),
    ("No. Points: 4", "No. Points: 5", "truncated.* 4 whole points"),
    ("No. Points: 4", "No. Points: 0", "0 points"),
    ("No. Points: 4", "No. Points: 3", "beyond"),
    ("Flags: real", "Flags: real sideways", "unknown flags 'sideways'"),
    ("Flags: real", "Flags: padded", "exactly one of real, complex"),
    ("\t2\tv(out)\tvoltage\n", "\t2\tv(out)\n", "index, name and type"),
    ("Values:", "Valuables:", "unknown header line"),
    (" 3\t4.000", " 4\t4.000", "point 3 is labelled '4'"),
])
def test_ascii_garbled(tmp_path, old, new, message):
    text = (CASES / "tran_ascii.txt").read_text()
    assert old in text
    path = tmp_path / "garbled.raw"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(rawfile.RawFileError, match=message) as caught:
        rawfile.read(path)
    assert str(path) in str(caught.value)


def test_ascii_cut_mid_point(tmp_path):
    text = (CASES / "tran_ascii.txt").read_text()
    path = tmp_path / "cut.raw"
    path.write_text(text[:text.index(" 3\t")] + " 3\t4.0e-03\n\t1.0\n")
    with pytest.raises(rawfile.RawFileError, match=r"cut.raw.*truncated.* 3 whole points"):
        rawfile.read(path)


def test_missing_and_empty(tmp_path):
    with pytest.raises(rawfile.RawFileError, match="absent.raw"):
        rawfile.read(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_text("\n")
    with pytest.raises(rawfile.RawFileError, match="empty.raw.*no plot"):
        rawfile.read(tmp_path / "empty.raw")
    (tmp_path / "tail.raw").write_bytes((CASES / "tran_ascii.txt").read_bytes() + b"\x00\x01junk")
    with pytest.raises(rawfile.RawFileError, match="tail.raw.*unexpected line"):
        rawfile.read(tmp_path / "tail.raw")


def test_ngspice_binary_and_ascii(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    run = subprocess.run([ngspice, "-b", str(CASES / "rc.cir")], cwd=tmp_path,
                         capture_output=True, text=True, timeout=120)
    assert run.returncode == 0, run.stdout + run.stderr

    binary = rawfile.read(tmp_path / "rc_binary.raw")
    ascii_ = rawfile.read(tmp_path / "rc_ascii.raw")
    assert (tmp_path / "rc_binary.raw").read_bytes().count(b"\nBinary:\n") == 4
    expected = ["AC Analysis", "Transient Analysis", "Noise Spectral Density Curves", "Integrated Noise"]
    assert [plot.plotname for plot in binary] == expected
    assert [plot.plotname for plot in ascii_] == expected
    for left, right in zip(binary, ascii_):
        assert left.names == right.names
        for name in left.names:
            np.testing.assert_allclose(left[name], right[name], rtol=1e-12, atol=1e-300)

    # rc corner and kT/C
    ac = rawfile.find(binary, "ac")
    assert ac.scale[0] == pytest.approx(1.0) and ac.scale[-1] == pytest.approx(1e5)
    corner = 1 / (2 * math.pi * 10e3 * 100e-9)
    below_ref = corner * math.sqrt(1 + 2 * (10.0 / corner) ** 2)
    assert response.cutoff_hz(ac.scale, ac["v(out)"]) == pytest.approx(below_ref, rel=1e-3)

    tran = rawfile.find(binary, "transient")
    assert tran.scale[0] == 0.0 and tran.scale[-1] == pytest.approx(40e-3)
    assert np.all(np.diff(tran.scale) > 0)

    density = rawfile.find(binary, "noise spectral")
    total = rawfile.find(binary, "integrated")["v(onoise_total)"][0]
    rms = noise.integrated_rms(density.scale, density["onoise_spectrum"], 1.0, 1e5)
    assert rms == pytest.approx(total, rel=0.01)
    assert rms == pytest.approx(math.sqrt(1.380649e-23 * 300.15 / 100e-9), rel=0.02)
