import numpy as np
import pytest

import make_cases
from make_cases import APPENDED_LEVELS, CASES, raw_bytes
from ophmix.rawfile import MissingVectorError, RawFileError, read_plots, read_raw

NAMES = ("time", "v(if_p)", "v(if_n)", "v(rf_in)")


def sine(time, amplitude, frequency):
    return amplitude * np.sin(2 * np.pi * frequency * time)


# files written by ngspice itself

def test_ngspice_binary_matches_its_sources():
    plot = read_raw(CASES / "ngspice_binary.raw")
    time = plot["time"]
    assert plot.names == NAMES
    assert plot.plotname == "Transient Analysis"
    assert "make_cases.py" in plot.title
    assert plot.points == len(time) > 1000
    assert np.all(np.diff(time) > 0)
    assert time[-1] == pytest.approx(100e-9, rel=1e-12)

    assert np.max(np.abs(plot["v(rf_in)"] - sine(time, 10e-3, 2.02e9))) < 1e-12
    assert np.max(np.abs(plot["v(if_p)"] - (1.2 + sine(time, 25e-3, 20e6)))) < 1e-12
    assert np.max(np.abs(plot["v(if_n)"] - (1.2 - sine(time, 25e-3, 20e6)))) < 1e-12


def test_ngspice_ascii_matches_its_sources():
    plot = read_raw(CASES / "ngspice_ascii.raw")
    time = plot["time"]
    assert plot.names == NAMES
    assert np.all(np.diff(time) > 0)
    assert time[-1] == pytest.approx(50e-9, rel=1e-12)

    assert np.all(plot["v(if_p)"] == 1.2)
    assert np.max(np.abs(plot["v(if_n)"] - (1.2 + sine(time, 40e-3, 20e6)))) < 1e-12
    assert np.max(np.abs(plot["v(rf_in)"] - sine(time, 10e-3, 1.02e9))) < 1e-12


def test_ngspice_appended_plots():
    plots = read_plots(CASES / "ngspice_appended.raw")
    assert len(plots) == len(APPENDED_LEVELS)
    for plot, level in zip(plots, APPENDED_LEVELS):
        time = plot["time"]
        assert plot.names == ("time", "v(xdiv.mid)", "i(vsense)")
        assert plot.points == len(time) > 100
        assert time[-1] == pytest.approx(2e-9, rel=1e-12)
        assert np.max(np.abs(plot["v(xdiv.mid)"] - sine(time, level / 2, 1e9))) < 1e-12
        assert np.max(np.abs(100 * plot["i(vsense)"] - plot["v(xdiv.mid)"])) < 1e-15


def test_ngspice_steps_are_nonuniform():
    steps = np.diff(read_raw(CASES / "ngspice_binary.raw")["time"])
    assert steps.max() / steps.min() > 100


def test_names_match_case_insensitively():
    plot = read_raw(CASES / "ngspice_binary.raw")
    assert plot["V(IF_P)"] is plot["v(if_p)"]
    assert plot["Time"] is plot["time"]
    assert "v(RF_IN)" in plot


def test_missing_vector():
    plot = read_raw(CASES / "missing_vector.raw")
    assert "v(rf_in)" not in plot
    with pytest.raises(MissingVectorError, match=r"no vector 'v\(rf_in\)'") as caught:
        plot["v(rf_in)"]
    assert isinstance(caught.value, KeyError)
    assert "missing_vector.raw" in str(caught.value)


# damaged files

@pytest.mark.parametrize(
    "name, message",
    [
        ("empty.raw", "empty"),
        ("truncated_binary.raw", r"truncated, the binary block holds 3212 of \d+ bytes \(100 of \d+ points\)"),
        ("truncated_ascii.raw", "truncated, the values end before the header's points"),
        ("bad_header.raw", "malformed header or values .*'many'"),
        ("ngspice_ac.raw", "complex data"),
    ],
)
def test_damaged_file_fails(name, message):
    with pytest.raises(RawFileError, match=message):
        read_raw(CASES / name)


def test_missing_file_fails():
    with pytest.raises(OSError):
        read_raw(CASES / "no_such_case.raw")


def read_bytes(tmp_path, data):
    path = tmp_path / "case.raw"
    path.write_bytes(data)
    return read_plots(path)


def small_plot(binary=True, points=None):
    time = np.linspace(0, 1e-9, 5)
    return raw_bytes(["time", "v(a)"], [time, time * 2], binary=binary, points=points)


def replace(data, old, new):
    assert old in data
    return data.replace(old, new, 1)


HEADER_DAMAGE = {
    "no_points_line": (b"No. Points: 5\n", b"", "no 'No. Points:' line"),
    "no_flags_line": (b"Flags: real\n", b"", "no 'Flags:' line"),
    "unknown_flag": (b"Flags: real", b"Flags: real forward", "flags 'real forward'"),
    "too_few_variables": (b"No. Variables: 2", b"No. Variables: 3", "2 of 3 variables listed"),
    "misnumbered_variable": (b"\t1\tv(a)", b"\t7\tv(a)", "expected index 1"),
    "line_without_colon": (b"Plotname:", b"Plotname", "no 'Plotname:' line"),
    "no_points": (b"No. Points: 5", b"No. Points: 0", "No points or variables found"),
    "duplicate_name": (b"\t1\tv(a)", b"\t1\tTIME", "appears twice"),
    "no_variables_line": (b"Variables:\n", b"", "malformed header or values"),
    "not_a_raw_file": (b"Title:", b"Tilte:", "Unrecognized encoding"),
    "header_cut": (b"Binary:\n", b"", "header ends without"),
}


@pytest.mark.parametrize("damage", HEADER_DAMAGE.values(), ids=HEADER_DAMAGE.keys())
def test_damaged_header_fails(tmp_path, damage):
    old, new, message = damage
    data = small_plot()
    if damage is HEADER_DAMAGE["header_cut"]:
        data = data[: data.index(old)]
    else:
        data = replace(data, old, new)
    with pytest.raises(RawFileError, match=message):
        read_bytes(tmp_path, data)


def test_ascii_point_misnumbered_fails(tmp_path):
    data = replace(small_plot(binary=False), b"\n 3\t", b"\n 4\t")
    with pytest.raises(RawFileError, match="not in sequence"):
        read_bytes(tmp_path, data)


def test_ascii_bad_number_fails(tmp_path):
    data = replace(small_plot(binary=False), b"2.000000000000000e-09", b"2.0000000000x0000e-09")
    with pytest.raises(RawFileError, match="malformed header or values .*'2.0000000000x0000e-09'"):
        read_bytes(tmp_path, data)


def test_ascii_extra_numbers_fail(tmp_path):
    with pytest.raises(RawFileError, match="after plot 1 are not a whole plot"):
        read_bytes(tmp_path, small_plot(binary=False, points=4))


@pytest.mark.parametrize("tail", [b"\x00\x01\x02", b"Tit", b"Title: x\n"], ids=["bytes", "cut_title", "title_only"])
@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_short_tail_fails(tmp_path, binary, tail):
    # spicelib alone passes over a tail of under 20 bytes
    with pytest.raises(RawFileError, match="are not a whole plot"):
        read_bytes(tmp_path, small_plot(binary) + tail)


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_appended_plots_read_last(tmp_path, binary):
    later = raw_bytes(["time", "v(b)"], [np.arange(3.0), np.arange(3.0) + 5], binary=binary)
    path = tmp_path / "two.raw"
    path.write_bytes(small_plot(binary) + later)

    assert [plot.names for plot in read_plots(path)] == [("time", "v(a)"), ("time", "v(b)")]
    assert list(read_raw(path)["v(b)"]) == [5.0, 6.0, 7.0]


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_appended_plot_cut_anywhere_fails(tmp_path, binary):
    first = small_plot(binary)
    whole = first + raw_bytes(["time", "v(b)"], [np.arange(3.0), np.arange(3.0) + 5], binary=binary)

    # an ASCII cut inside the last number would shorten that number, which no reader can see
    end = len(whole) if binary else whole.rindex(b"\n\t") + 1
    for cut in range(len(first) + 1, end):
        with pytest.raises(RawFileError):
            read_bytes(tmp_path, whole[:cut])


@pytest.mark.parametrize("binary", [True, False], ids=["binary", "ascii"])
def test_both_formats_read_the_same(tmp_path, binary):
    time = np.array([0.0, 1e-12, 3e-12, 7.5e-12])
    values = np.array([1.2, -3.25e-5, 1e300, -0.0])
    plot = read_bytes(tmp_path, raw_bytes(["time", "v(x)"], [time, values], binary=binary))[0]
    assert np.array_equal(plot["time"], time)
    assert np.array_equal(plot["v(x)"], values)
    assert np.signbit(plot["v(x)"][-1])

