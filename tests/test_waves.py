import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import waves  # noqa: E402
from waves import WaveError  # noqa: E402

NS = 1e-9


def write(folder, text):
    path = folder / "bench.txt"
    path.write_text(text)
    return path


# Reading

def test_read_wrdata_layout(tmp_path):
    path = write(tmp_path, " time            v(vdd)          v(FIRE)         \n"
                           " 0.00000000e+00  1.20000000e+00  0.00000000e+00 \n"
                           " 1.00000000e-09  1.20000000e+00  6.00000000e-01 \n")
    data = waves.read(path)
    assert data.names == ["time", "vdd", "fire"]
    assert data["fire"][1] == 0.6
    assert data.at("fire", 0.25 * NS) == pytest.approx(0.15)


@pytest.mark.parametrize("text, message", [
    ("", "no header"),
    (" v(vdd) time \n 1.2 0 \n 1.2 1e-9 \n", "not time"),
    (" time v(vdd) v(vdd) \n 0 1.2 1.2 \n 1e-9 1.2 1.2 \n", "twice"),
    (" time v(vdd) \n 0 1.2 \n", "fewer than two"),
    (" time v(vdd) \n 0 1.2 \n 1e-9 \n 2e-9 1.2 \n", ":3: 1 values"),
    (" time v(vdd) \n 0 1.2 \n 1e-9 1.2 0.3 \n", ":3: 3 values"),
    (" time v(vdd) \n 0 1.2 \n 1e-9 1.2x \n", ":3: 1.2x under vdd is not a number"),
    (" time v(vdd) \n 0 1.2 \n 1e-9 nan \n", "vdd = nan"),
    (" time v(vdd) \n 0 1.2 \n 0 1.2 \n", "does not increase"),
    (" time v(vdd) \n 0 1.2 \n 2e-9 1.2 \n 1e-9 1.2 \n", "does not increase"),
])
def test_garbled_file_fails(tmp_path, text, message):
    with pytest.raises(WaveError, match=message):
        waves.read(write(tmp_path, text))


def test_missing_file_and_column_fail(tmp_path):
    with pytest.raises(WaveError, match="cannot be read"):
        waves.read(tmp_path / "absent.txt")
    data = waves.read(write(tmp_path, " time v(vdd) \n 0 1.2 \n 1e-9 1.2 \n"))
    with pytest.raises(WaveError, match="no column fire"):
        data["fire"]
    with pytest.raises(WaveError, match="outside the run"):
        data.at("vdd", 2 * NS)


# Crossings

def test_crossings_interpolate_with_direction():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([0.0, 1.0, 0.2, 0.2, 1.0])
    times, directions = waves.crossings(time, values, 0.5)
    assert times == pytest.approx([0.5, 1.625, 3.375])
    assert list(directions) == [1, -1, 1]

    # A level that follows a moving supply
    times, directions = waves.crossings(time, values, np.array([0.0, 0.0, 0.4, 0.4, 0.4]))
    assert times == pytest.approx([0.0, 1 + 1 / 1.2, 3.25])
    assert list(directions) == [1, -1, 1]


def test_rise_time_of_known_ramps():
    corners = [0, 5, 7, 12, 14, 20, 30, 40, 50]
    levels = [0, 0, 1.2, 1.2, 0, 0, 1.2, 1.2, 1.2]
    time = np.union1d(np.linspace(0, 50, 53), corners) * NS
    values = np.interp(time, np.array(corners) * NS, levels)
    assert waves.rise_time(time, values, 0.12, 1.08, 25 * NS) == pytest.approx(8 * NS, rel=1e-9)
    assert waves.rise_time(time, values, 0.12, 1.08, 6 * NS) == pytest.approx(1.6 * NS, rel=1e-9)
    with pytest.raises(WaveError, match="no rising crossing"):
        waves.rise_time(time, values, 0.12, 1.3, 25 * NS)


# Settling

def settling_case(kick):
    time = np.arange(0, 20001) * 0.001 * NS
    error = 0.3 * np.exp(-time / NS)
    if kick:
        error += np.interp(time, np.array([8, 9, 10]) * NS, [0, 0.01, 0])
    return time, error


def test_settling_of_exponential():
    time, error = settling_case(kick=False)
    expected = np.log(100) * NS
    assert waves.settling_time(time, 0.2 + error, 0.2, 0.003, 0, 15 * NS) == pytest.approx(expected, rel=1e-4)
    assert waves.settling_time(time, 0.2 - error, 0.2, 0.003, 0, 15 * NS) == pytest.approx(expected, rel=1e-4)
    assert waves.settling_time(time, error, 0.0, 0.003, 6 * NS, 15 * NS) == 0


def test_settling_takes_the_last_entry():
    time, error = settling_case(kick=True)
    target = 0.2 + 1e-3 * time / NS
    assert waves.settling_time(time, target + error, target, 0.003, 0, 15 * NS) == pytest.approx(9.7 * NS, abs=0.005 * NS)
    with pytest.raises(WaveError, match="outside the band"):
        waves.settling_time(time, target + error, target, 0.003, 0, 9 * NS)
