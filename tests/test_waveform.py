import numpy as np
import pytest

import waveform
from conftest import BROKEN
from waveform import DataError


def test_reads_ngspice_table(cases):
    table = waveform.read(cases / "step.txt")
    assert table.names == ["time", "v(out)"]
    assert table.scale[0] == 0
    assert np.all(np.diff(table.scale) > 0)
    assert table.column("v(out)")[0] == pytest.approx(0.8)
    assert table.column("V(OUT)") is not None


def test_drops_repeated_scale_column(cases):
    table = waveform.read(cases / "divider.txt")
    assert table.names.count("frequency") == 1
    assert "onoise_spectrum" in table.names


def test_drops_duplicate_time_points(write_table):
    time = np.array([0.0, 1.0, 1.0, 2.0, 3.0])
    value = np.array([0.0, 1.0, 1.5, 2.0, 3.0])
    table = waveform.read(write_table("repeat.txt", ["time", "v(a)"], [time, value]))
    assert list(table.scale) == [0.0, 1.0, 2.0, 3.0]
    assert list(table.column("v(a)")) == [0.0, 1.5, 2.0, 3.0]


def test_difference(write_table):
    time = np.arange(4.0)
    path = write_table("pair.txt", ["time", "v(p)", "v(n)"], [time, 2 * time, time + 1])
    table = waveform.read(path)
    assert list(table.difference("v(p)", "v(n)")) == [-1.0, 0.0, 1.0, 2.0]
    assert list(table.difference("v(p)")) == [0.0, 2.0, 4.0, 6.0]


def test_refuses_decreasing_scale(write_table):
    path = write_table("back.txt", ["time", "v(a)"], [np.array([0.0, 2.0, 1.0]), np.zeros(3)])
    with pytest.raises(DataError, match="does not increase"):
        waveform.read(path)


def test_refuses_single_column(tmp_path):
    path = tmp_path / "one.txt"
    path.write_text(" time\n 0.0\n 1.0\n")
    with pytest.raises(DataError, match="at least one data column"):
        waveform.read(path)


@pytest.mark.parametrize("kind", BROKEN)
def test_refuses_broken_table(broken_table, kind):
    path = broken_table(kind, ["time", "v(out)"])
    with pytest.raises(DataError):
        waveform.read(path).column("v(out)")


def test_average_weights_uneven_steps():
    time = np.array([0.0, 0.1, 1.0, 3.0])
    value = 2 * time + 1
    assert waveform.average(time, value, 0.5, 2.5) == pytest.approx(4.0)
    with pytest.raises(DataError, match="outside the record"):
        waveform.average(time, value, 0.5, 4.0)


@pytest.mark.parametrize("value, text", [(26.0206, "26.0206"), (-72.31, "-72.31"), (-1.7e-6, "-0.000002"),
                                         (3e-9, "0"), (1234567.5, "1234567.5"), (0.0, "0")])
def test_number_text(value, text):
    assert waveform.number_text(value) == text


def test_emit_refuses_nan(capsys):
    with pytest.raises(DataError):
        waveform.emit([("good", 1.0), ("bad", float("nan"))])
    assert capsys.readouterr().out == ""


def test_command_line(shell, cases, tmp_path):
    good = shell("waveform", cases / "sine.txt")
    assert good.returncode == 0
    assert good.figures["columns"] == 4
    bad = shell("waveform", tmp_path / "absent.txt")
    assert bad.returncode != 0
    assert "no such file" in bad.stderr
