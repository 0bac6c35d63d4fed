import math
from pathlib import Path

import numpy as np
import pytest

from gwatsense.spiceio import read_measures, read_wrdata

CASES = Path(__file__).parent / "cases"


def test_wrdata_transient_columns():
    data = read_wrdata(CASES / "spiceio_rc_tran.txt")

    assert list(data) == ["time", "v(in)", "v(out)", "i(v1)"]
    assert data["time"].size == 46
    assert data["time"][0] == 0 and data["time"][-1] == pytest.approx(4e-9)
    assert np.interp(3e-9, data["time"], data["v(in)"]) == pytest.approx(1.0)

    # source current counts from the plus node through the source
    expected = -(data["v(in)"] - data["v(out)"]) / 1e3
    assert np.allclose(data["i(v1)"], expected, rtol=0, atol=1e-10)
    assert np.interp(4e-9, data["time"], data["v(out)"]) == pytest.approx(1 - math.exp(-3), rel=2e-3)


def test_wrdata_complex_vector():
    data = read_wrdata(CASES / "spiceio_rc_ac.txt")

    assert list(data) == ["frequency", "v(out)"]
    assert np.isrealobj(data["frequency"])
    expected = 1 / (1 + 2j * np.pi * data["frequency"] * 1e-9)
    assert np.allclose(data["v(out)"], expected, rtol=1e-6)


@pytest.mark.parametrize(
    "text",
    [
        "",
        " time v(out)\n",
        " 0.0 1.0\n 1e-9 2.0\n",
        " time v(out)\n 0.0 1.0\n 1e-9\n",
        " time v(out)\n 0.0 1.0\n 1e-9 2.0 3.0\n",
        " time v(out)\n 0.0 1.0\n 1e-9 abc\n",
        " time v(out)\n 0.0 nan\n",
        " time v(out) time v(in)\n 0 1 0 2\n",
    ],
    ids=["empty", "header-only", "no-names", "short-row", "long-row", "word", "nan", "repeated-scale"],
)
def test_wrdata_rejects_garbled_file(tmp_path, text):
    path = tmp_path / "data.txt"
    path.write_text(text)
    with pytest.raises(ValueError):
        read_wrdata(path)


def test_wrdata_rejects_missing_file(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        read_wrdata(tmp_path / "absent.txt")


def test_measures_from_ngspice_log():
    text = (CASES / "spiceio_rc.log").read_text()
    values = read_measures(text, ["trise", "vavg", "vpeak"])

    assert values["trise"] == pytest.approx(1e-9 * math.log(4), rel=5e-3)
    assert values["vavg"] == 8.539670e-01
    assert values["vpeak"] == pytest.approx(1 - math.exp(-3), rel=1e-3)


def test_measure_failed_after_earlier_success():
    text = (CASES / "spiceio_rc.log").read_text()
    assert "thalf               =  1.694938e-09" in text

    with pytest.raises(ValueError, match="thalf failed"):
        read_measures(text, ["thalf", "trise"])
    values = read_measures(text, ["thalf", "trise"], may_fail=["thalf"])
    assert values["thalf"] is None
    assert values["trise"] == pytest.approx(1.383438e-09)

    stale = "thalf = 1.694938e-09\n meas tran thalf when v(out)=0.5 failed!\nthalf = 1.694938e-09\n"
    with pytest.raises(ValueError, match="thalf failed"):
        read_measures(stale, ["thalf"])


def test_measure_forms():
    text = "\n".join(
        [
            "tdelay              =  1.230000e-09 at=  5.000000e-09",
            "IAVG = -1.0e-6 from= 1e-6 to= 2e-6",
            "gain = 42",
            "total analysis time (seconds) = 0.01",
        ]
    )
    values = read_measures(text, ["tdelay", "iavg", "gain"])
    assert values == {"tdelay": 1.23e-9, "iavg": -1.0e-6, "gain": 42.0}


@pytest.mark.parametrize(
    "text, names, may_fail",
    [
        ("gain = 42", ["phase"], ()),
        ("gain = failed", ["gain"], ()),
        ("gain = 4.2.1", ["gain"], ()),
        ("gain = 4.2.1", ["gain"], ["gain"]),
        ("gain = nan", ["gain"], ()),
        ("gain = 42\ngain = 43", ["gain"], ()),
        ("gain = 42", [], ()),
        ("gain = 42", ["gain"], ["phase"]),
        (None, ["gain"], ()),
    ],
    ids=["missing", "failed", "garbled", "garbled-may-fail", "nan", "two-values", "no-names",
         "may-fail-not-asked", "no-text"],
)
def test_measures_reject(text, names, may_fail):
    with pytest.raises(ValueError):
        read_measures(text, names, may_fail)


def test_measure_missing_may_fail():
    assert read_measures("gain = 42", ["gain", "phase"], may_fail=["phase"]) == {"gain": 42.0, "phase": None}
