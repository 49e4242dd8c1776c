from pathlib import Path

import numpy as np
import pytest

from breadthband.spice import SpiceOutputError, read_touchstone, read_wrdata
from helpers import run_ngspice

CASES = Path(__file__).parent / "cases"
PAD_S21 = 10 ** (-3 / 20)


# wrdata tables

def test_wrdata_noise_table(tmp_path):
    run_ngspice("pad_noise_290k.sp", tmp_path)
    table = read_wrdata(tmp_path / "noise.txt")

    header = (tmp_path / "noise.txt").read_text().splitlines()[0].split()
    assert header[:3] == ["frequency", "frequency", "inoise_spectrum"]
    assert list(table["frequency"]) == [4e9]
    for device in ("rsource", "rshunt1", "rseries", "rshunt2"):
        assert f"onoise_{device}" in table
        assert f"onoise_{device}_thermal" in table
    assert "onoise_rload" not in table
    assert table["onoise_spectrum"][0] ** 2 == pytest.approx(
        table["onoise_rsource"][0] ** 2 * 10 ** 0.3, rel=1e-6)


def test_wrdata_noise_names_with_spaces(tmp_path):
    # as the kit's OSDI resistor model names its noise sources, two rows at two frequencies
    header = ("frequency frequency onoise_spectrum onoise_nr1 onoise_nr1_body 1/f noise "
              "onoise_nr1_body thermal noise onoise_nr1_end 1 resistance thermal noise onoise_rsource")
    rows = ["1e9 1e9 5 3 0.5 2.5 1 4", "2e9 2e9 6 4 0.5 3.5 1 4.5"]
    path = tmp_path / "noise.txt"
    path.write_text("\n".join([header, *rows]) + "\n")

    table = read_wrdata(path, prefixes=("onoise", "inoise"))
    assert list(table["frequency"]) == [1e9, 2e9]
    assert list(table["onoise_nr1_body 1/f noise"]) == [0.5, 0.5]
    assert list(table["onoise_nr1_body thermal noise"]) == [2.5, 3.5]
    assert list(table["onoise_nr1_end 1 resistance thermal noise"]) == [1, 1]
    assert list(table["onoise_rsource"]) == [4, 4.5]

    # without the prefixes the same header cannot be read
    with pytest.raises(SpiceOutputError, match="fields where the header names"):
        read_wrdata(path)


def test_wrdata_complex_vector(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(
        " frequency       v(out)          v(out)         \n"
        " 1.00000000e+09  9.10169838e-01 -2.85938288e-01 \n"
        " 2.00000000e+09  7.16956800e-01 -4.50477243e-01 \n")
    table = read_wrdata(path)
    assert table["v(out)"][1] == pytest.approx(0.7169568 - 0.450477243j)
    assert list(table["frequency"]) == [1e9, 2e9]


def test_wrdata_transient_columns(tmp_path):
    path = tmp_path / "tran.txt"
    path.write_text(
        " time            v(rfout)        v(src)         \n"
        " 0.00000000e+00  0.00000000e+00  0.00000000e+00 \n"
        " 1.00000000e-13  8.37757159e-05  2.51327148e-04 \n")
    table = read_wrdata(path)
    assert sorted(table) == ["time", "v(rfout)", "v(src)"]
    assert table["v(src)"][1] == 2.51327148e-04


BAD_TABLES = {
    "empty": "",
    "header only": " time            v(rfout)       \n",
    "numbers for a header": " 0.0  1.0\n 1.0  2.0\n",
    "short row": " time  v(rfout)\n 0.0  1.0\n 1.0\n",
    "long row": " time  v(rfout)\n 0.0  1.0  2.0\n",
    "unparsable": " time  v(rfout)\n 0.0  1.0e-\n",
    "nan": " time  v(rfout)\n 0.0  nan\n",
    "inf": " time  v(rfout)\n 0.0  -inf\n",
    "no line end": " time  v(rfout)\n 0.0  1.0\n 1.0  2.5",
    "without singlescale": " time  v(a)  time  v(b)\n 0.0  1.0  0.0  2.0\n",
}


@pytest.mark.parametrize("case", sorted(BAD_TABLES))
def test_wrdata_refuses(tmp_path, case):
    path = tmp_path / "table.txt"
    path.write_text(BAD_TABLES[case])
    with pytest.raises(SpiceOutputError):
        read_wrdata(path)


@pytest.mark.parametrize("name", ["noise_truncated.txt", "function_truncated.txt"])
def test_wrdata_truncated_cases(name):
    with pytest.raises(SpiceOutputError, match="truncated"):
        read_wrdata(CASES / name)


def test_wrdata_missing_file(tmp_path):
    with pytest.raises(SpiceOutputError, match="not found"):
        read_wrdata(tmp_path / "absent.txt")


# touchstone

def test_touchstone_from_ngspice(tmp_path):
    run_ngspice("pad_sparam.sp", tmp_path)
    text = (tmp_path / "pad.s2p").read_text()
    assert "# Hz S RI R 50" in text.splitlines()

    network = read_touchstone(tmp_path / "pad.s2p")
    assert network.s.shape == (16, 2, 2)
    assert network.f[0] == 0.1e9 and network.f[-1] == 15.1e9
    assert np.allclose(network.s[:, 1, 0], PAD_S21, atol=1e-6)
    assert np.allclose(network.s[:, 0, 1], PAD_S21, atol=1e-6)
    assert np.allclose(network.s[:, 0, 0], 0, atol=1e-6)
    assert np.allclose(network.z0, 50)


def test_touchstone_truncated_case():
    with pytest.raises(SpiceOutputError, match="truncated"):
        read_touchstone(CASES / "pad_truncated.s2p")


ROW = " {:e}   1.0e-01   0.0e+00   2.0e+00   0.0e+00   1.0e-02   0.0e+00   1.0e-01   0.0e+00\n"
HEAD = "!2-port S-parameter file\n# Hz S RI R 50\n"

BAD_TOUCHSTONE = {
    "empty": "",
    "no option line": ROW.format(1e9) + ROW.format(2e9),
    "no rows": HEAD,
    "one row": HEAD + ROW.format(1e9),
    "short middle row": HEAD + ROW.format(1e9) + " 2e9 0.1 0 2 0\n" + ROW.format(3e9),
    "partial last row": HEAD + ROW.format(1e9) + ROW.format(2e9)[:40] + "\n",
    "cut mid number": HEAD + ROW.format(1e9) + ROW.format(2e9)[:-6],
    "unparsable": HEAD + ROW.format(1e9) + ROW.format(2e9).replace("2.0e+00", "2.0e+x0"),
    "nan": HEAD + ROW.format(1e9) + ROW.format(2e9).replace("2.0e+00", "nan"),
    "frequency not rising": HEAD + ROW.format(2e9) + ROW.format(1e9),
    "y parameters": HEAD.replace(" S ", " Y ") + ROW.format(1e9) + ROW.format(2e9),
}


@pytest.mark.parametrize("case", sorted(BAD_TOUCHSTONE))
def test_touchstone_refuses(tmp_path, case):
    path = tmp_path / "bad.s2p"
    path.write_text(BAD_TOUCHSTONE[case])
    with pytest.raises(SpiceOutputError):
        read_touchstone(path)


def test_touchstone_minimum_rows(tmp_path):
    path = tmp_path / "short.s2p"
    path.write_text(HEAD + "".join(ROW.format(f) for f in (1e9, 2e9, 3e9)))
    assert read_touchstone(path).s.shape == (3, 2, 2)
    with pytest.raises(SpiceOutputError, match="at least 5"):
        read_touchstone(path, min_points=5)


def test_touchstone_missing_file(tmp_path):
    with pytest.raises(SpiceOutputError, match="not found"):
        read_touchstone(tmp_path / "absent.s2p")
