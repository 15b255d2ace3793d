import math
from pathlib import Path

import numpy as np
import pytest

from measure import RawFileError, read

CASES = Path(__file__).parent / "cases"
RESISTANCE = 1e3
CAPACITANCE = 1e-6
TAU = RESISTANCE * CAPACITANCE

DECK = """rc step and low-pass
vin in 0 pulse(0 1 0 1n 1n 1 2) ac 1
rseries in out 1k
cshunt out 0 1u
.control
set num_threads=1
tran 10u 5m
write tran.bin v(out) i(vin)
write both.bin v(out)
set filetype=ascii
write tran.txt v(out) i(vin)
ac dec 10 10 100k
write ac.txt v(out)
set filetype=binary
write ac.bin v(out)
set appendwrite
write both.bin v(out)
quit
.endc
.end
"""


@pytest.fixture(scope="module")
def raws(tmp_path_factory, ngspice):
    folder = tmp_path_factory.mktemp("rawfile")
    deck = folder / "rc.sp"
    deck.write_text(DECK)
    ngspice(deck)
    return folder


def copy_with(tmp_path, source, name, change):
    data = source.read_bytes()
    target = tmp_path / name
    target.write_bytes(change(data))
    return target


def replace_once(old, new):
    def change(data):
        assert old in data, f"{old!r} not in the file"
        return data.replace(old, new, 1)

    return change


@pytest.mark.parametrize("name", ["tran.bin", "tran.txt"])
def test_transient_values(raws, name):
    vectors = read(raws / name)
    assert list(vectors) == ["time", "v(out)", "i(vin)"]
    t = vectors["time"]
    assert t.dtype == float and t[0] == 0 and t[-1] == pytest.approx(5e-3)
    for time in (1e-3, 3e-3):
        out = np.interp(time, t, vectors["v(out)"])
        assert out == pytest.approx(1 - math.exp(-time / TAU), abs=1e-3)
        # the source delivers current, which ngspice reports as negative
        current = np.interp(time, t, vectors["i(vin)"])
        assert current == pytest.approx(-math.exp(-time / TAU) / RESISTANCE, abs=1e-6)


@pytest.mark.parametrize("name", ["ac.bin", "ac.txt"])
def test_ac_values(raws, name):
    vectors = read(raws / name)
    frequency = vectors["frequency"]
    assert frequency.dtype == float
    assert frequency[0] == pytest.approx(10) and frequency[-1] == pytest.approx(100e3)
    out = vectors["v(out)"]
    assert np.iscomplexobj(out)
    expected = 1 / (1 + 2j * math.pi * frequency * RESISTANCE * CAPACITANCE)
    assert np.max(np.abs(out - expected)) < 1e-6


def test_binary_and_ascii_agree(raws):
    for kind in ("tran", "ac"):
        binary, ascii = read(raws / f"{kind}.bin"), read(raws / f"{kind}.txt")
        assert binary.keys() == ascii.keys()
        for name in binary:
            assert np.allclose(binary[name], ascii[name], rtol=1e-13, atol=1e-300)


def test_plot_choice(raws):
    assert list(read(raws / "both.bin")) == ["frequency", "v(out)"]
    assert list(read(raws / "both.bin", plot=-1)) == ["frequency", "v(out)"]
    assert list(read(raws / "both.bin", plot=0)) == ["time", "v(out)"]
    assert np.array_equal(read(raws / "both.bin", plot=1)["v(out)"], read(raws / "ac.bin")["v(out)"])
    with pytest.raises(RawFileError, match="plot 2"):
        read(raws / "both.bin", plot=2)


def test_hand_written_real():
    vectors = read(CASES / "step_raw.txt")
    assert list(vectors) == ["time", "v(out)", "i(vdd)"]
    assert np.array_equal(vectors["time"], [0, 1e-6, 2e-6, 4e-6])
    assert np.array_equal(vectors["v(out)"], [0, 0.25, 0.5, 0.75])
    assert np.array_equal(vectors["i(vdd)"], [-1e-3, -0.75e-3, -0.5e-3, -0.25e-3])


def test_hand_written_complex():
    vectors = read(CASES / "lowpass_raw.txt")
    assert np.array_equal(vectors["frequency"], [1e3, 1e4])
    assert vectors["v(out)"] == pytest.approx(1 / (1 + 1j * vectors["frequency"] / 1e3), abs=1e-15)


def test_missing_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="no such file"):
        read(tmp_path / "absent.raw")


@pytest.mark.parametrize("content", [b"", b"\n\n  \n"])
def test_empty_file_fails(tmp_path, content):
    path = tmp_path / "empty.raw"
    path.write_bytes(content)
    with pytest.raises(RawFileError, match="empty"):
        read(path)


@pytest.mark.parametrize("cut", [1, 8, 100, 5000])
@pytest.mark.parametrize("name", ["tran.bin", "ac.bin", "both.bin"])
def test_truncated_binary_fails(raws, tmp_path, name, cut):
    path = copy_with(tmp_path, raws / name, "cut.raw", lambda data: data[:-cut])
    with pytest.raises(RawFileError, match="truncated"):
        read(path)


# the last byte is the blank line closing a point; cutting it alone loses no data
@pytest.mark.parametrize("cut", [2, 3, 12, 30, 70, 5000])
@pytest.mark.parametrize("name", ["tran.txt", "ac.txt"])
def test_truncated_ascii_fails(raws, tmp_path, name, cut):
    path = copy_with(tmp_path, raws / name, "cut.raw", lambda data: data[:-cut])
    with pytest.raises(RawFileError, match="truncated"):
        read(path)


def test_cut_inside_header_fails(raws, tmp_path):
    path = copy_with(tmp_path, raws / "tran.bin", "cut.raw", lambda data: data[: data.index(b"Variables:") + 5])
    with pytest.raises(RawFileError, match="truncated"):
        read(path)


GARBLED = [
    (b"No. Variables: 3", b"No. Varables: 3", "garbled header"),
    (b"No. Variables: 3\n", b"", "lacks 'No. variables:'"),
    (b"No. Variables: 3", b"No. Variables: three", "not an integer"),
    (b"No. Points: 526", b"No. Points: 5.26e2", "not an integer"),
    (b"No. Points: 526", b"No. Points: 527", "truncated"),
    (b"No. Points: 526", b"No. Points: 525", "garbled"),
    (b"Title: rc step and low-pass", b"Titel: rc step and low-pass", "garbled"),
    (b"Flags: real", b"Flags: reel", "unknown flags"),
    (b"Flags: real", b"Flags: real unpadded", "unpadded"),
    (b"Flags: real\n", b"", "lacks 'Flags:'"),
    (b"Plotname: Transient Analysis", b"Plotname Transient Analysis", "garbled header"),
    (b"\t1\tv(out)\tvoltage", b"\t1\tv(out)", "variable 1"),
    (b"\t2\ti(vin)\tcurrent", b"\t3\ti(vin)\tcurrent", "variable 2"),
    (b"\t2\ti(vin)\tcurrent", b"\t2\tv(out)\tvoltage", "repeated"),
]


@pytest.mark.parametrize("old, new, message", GARBLED)
@pytest.mark.parametrize("name", ["tran.bin", "tran.txt"])
def test_garbled_header_fails(raws, tmp_path, name, old, new, message):
    path = copy_with(tmp_path, raws / name, "garbled.raw", replace_once(old, new))
    with pytest.raises(RawFileError, match=message):
        read(path)


def test_garbled_ascii_value_fails(raws, tmp_path):
    data = (raws / "tran.txt").read_bytes()
    start = data.index(b" 10\t")
    path = copy_with(tmp_path, raws / "tran.txt", "garbled.raw", lambda d: d[: start + 6] + b"x" + d[start + 7 :])
    with pytest.raises(RawFileError, match="unparsable value"):
        read(path)


def test_ascii_point_index_out_of_order_fails(raws, tmp_path):
    path = copy_with(tmp_path, raws / "tran.txt", "garbled.raw", replace_once(b"\n 10\t", b"\n 11\t"))
    with pytest.raises(RawFileError, match="point 10"):
        read(path)


def test_nan_in_ascii_fails(tmp_path):
    text = (CASES / "step_raw.txt").read_text().replace("2.500000000000000e-01", "nan")
    path = tmp_path / "nan.raw"
    path.write_text(text)
    with pytest.raises(RawFileError, match=r"NaN in v\(out\) at point 1"):
        read(path)


def test_nan_in_binary_fails(raws, tmp_path):
    def plant(data):
        start = data.index(b"Binary:\n") + len(b"Binary:\n")
        offset = start + 8 * (3 * 100 + 1)
        return data[:offset] + np.array([math.nan], dtype="<f8").tobytes() + data[offset + 8 :]

    path = copy_with(tmp_path, raws / "tran.bin", "nan.raw", plant)
    with pytest.raises(RawFileError, match=r"NaN in v\(out\) at point 100"):
        read(path)


def test_error_is_a_value_error():
    assert issubclass(RawFileError, ValueError)
