import math

import numpy as np
import pytest

import startup
from waveform import DataError

NAMES = ["time", "i(vdd)", "v(xdut.xopen.vbp)", "v(xdut.xopen.sump)", "v(xdut.xopen.sumn)", "v(out)"]
FINAL = {"idd": 7e-6, "vbp": 1.24, "sump": 0.8, "sumn": 0.8, "out": 0.8}


def approach(time, start, tau, final, begin=0.0):
    # first-order approach from begin to final, starting at start
    value = np.full_like(time, begin)
    after = time >= start
    value[after] = final + (begin - final) * np.exp(-(time[after] - start) / tau)
    return value


def record(path, taus, starts, clock=True):
    time = np.linspace(0, 100e-6, 20001)
    idd = approach(time, starts["idd"], taus["idd"], FINAL["idd"])
    if clock:
        # a charge spike at every rising clock edge, which only the period average removes
        idd = idd + 50e-6 * (np.mod(time, 1e-6) < 20e-9)
    columns = [time, -idd] + [approach(time, starts[name], taus[name], FINAL[name]) for name in ("vbp", "sump", "sumn", "out")]
    lines = [" ".join(NAMES)] + [" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns)]
    path.write_text("\n".join(lines) + "\n")
    return path


CLOCK_MEAN = 50e-6 * 20e-9 / 1e-6  # the spikes' own mean, which ngspice's operating point leaves out


def operating_point(path, idd_shift=0.0, ramp=1):
    # as ngspice gives it: CLK stopped, so the clock's share of the current is not in it
    values = [FINAL["idd"] + idd_shift, FINAL["vbp"], FINAL["sump"], FINAL["sumn"], FINAL["out"], ramp]
    path.write_text("node op_idd op_vbp op_sump op_sumn op_out op_ramp\n1 "
                    + " ".join(f"{value:.9e}" for value in values) + "\n")
    return path


def expected(start, tau, band=0.05):
    # a first-order approach from zero enters a 5% band after tau ln(20)
    return start + tau * math.log(1 / band)


def run(capsys, *argv):
    startup.main([str(arg) for arg in argv])
    lines = capsys.readouterr().out.splitlines()
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in lines if not line.startswith("note: ")}


def slow(name, tau=2e-6):
    taus = dict.fromkeys(FINAL, 1e-6)
    taus[name] = tau
    return taus


def test_known_answer_ramp(tmp_path, capsys):
    ramp = record(tmp_path / "ramp.txt", slow("out", 4e-6), dict.fromkeys(FINAL, 10e-6))
    figures = run(capsys, ramp, operating_point(tmp_path / "op.txt"))
    assert figures["settle_us"] == pytest.approx(expected(10, 4), abs=0.02)
    assert figures["settle_out_us"] == pytest.approx(expected(10, 4), abs=0.02)
    assert figures["clock_idd_ua"] == pytest.approx(CLOCK_MEAN * 1e6, rel=0.02)
    assert "en_settle_us" not in figures


def test_known_answer_enable(tmp_path, capsys):
    enable = record(tmp_path / "enable.txt", slow("vbp", 3e-6), dict.fromkeys(FINAL, 40e-6))
    figures = run(capsys, enable, operating_point(tmp_path / "op.txt", ramp=0), "--enable-at", 40e-6)
    assert figures["en_settle_us"] == pytest.approx(expected(0, 3), abs=0.02)
    assert figures["en_settle_vbp_us"] == pytest.approx(expected(0, 3), abs=0.02)
    assert figures["clock_idd_ua"] == pytest.approx(CLOCK_MEAN * 1e6, rel=0.02)
    assert "settle_us" not in figures


def test_enable_run_needs_its_edge(tmp_path):
    enable = record(tmp_path / "enable.txt", slow("vbp"), dict.fromkeys(FINAL, 40e-6))
    with pytest.raises(SystemExit) as error:
        startup.main([str(enable), str(operating_point(tmp_path / "op.txt", ramp=0))])
    assert "enable-at" in str(error.value.code)


def test_unknown_case_fails(tmp_path):
    ramp = record(tmp_path / "ramp.txt", slow("out"), dict.fromkeys(FINAL, 10e-6))
    with pytest.raises(SystemExit) as error:
        startup.main([str(ramp), str(operating_point(tmp_path / "op.txt", ramp=0.5))])
    assert "op_ramp" in str(error.value.code)


def test_clock_share_is_added_to_the_operating_point(tmp_path, capsys):
    # with the spikes' 1 uA left out of the reference, the running 8 uA would be 14% off for ever
    ramp = record(tmp_path / "ramp.txt", slow("out"), dict.fromkeys(FINAL, 10e-6))
    figures = run(capsys, ramp, operating_point(tmp_path / "op.txt"))
    assert figures["settle_idd_us"] < figures["settle_out_us"]


def test_no_clock_periods_before_enable_fails(tmp_path):
    enable = record(tmp_path / "enable.txt", slow("out"), dict.fromkeys(FINAL, 5e-6))
    with pytest.raises(SystemExit) as error:
        startup.main([str(enable), str(operating_point(tmp_path / "op.txt", ramp=0)), "--enable-at", "5e-6"])
    assert "periods" in str(error.value.code)


@pytest.mark.parametrize("first, second", [("sump", "out"), ("out", "sump")])
def test_worst_signal_in_both_orders(tmp_path, capsys, first, second):
    taus = dict.fromkeys(FINAL, 1e-6)
    taus[first], taus[second] = 2e-6, 5e-6
    ramp = record(tmp_path / "ramp.txt", taus, dict.fromkeys(FINAL, 10e-6))
    figures = run(capsys, ramp, operating_point(tmp_path / "op.txt"))
    assert figures["settle_us"] == pytest.approx(expected(10, 5), abs=0.02)
    assert figures[f"settle_{second}_us"] > figures[f"settle_{first}_us"]


@pytest.mark.parametrize("ramp_case", [1, 0])
def test_dead_reference_reads_as_run_length(tmp_path, capsys, ramp_case):
    # the run settles on itself, but 20% below the operating point's current
    start = 10e-6 if ramp_case else 40e-6
    table = record(tmp_path / "run.txt", slow("out"), dict.fromkeys(FINAL, start))
    startup.main([str(table), str(operating_point(tmp_path / "op.txt", idd_shift=2e-6, ramp=ramp_case)),
                  "--enable-at", "40e-6"])
    out = capsys.readouterr().out
    figures = {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in out.splitlines() if not line.startswith("note: ")}
    assert "note: " in out and "idd is still" in out
    if ramp_case:
        assert figures["settle_idd_us"] == pytest.approx(100)
        assert figures["settle_us"] == pytest.approx(100)
    else:
        assert figures["en_settle_us"] == pytest.approx(60)


def test_clock_spikes_are_averaged(tmp_path, capsys):
    ramp = record(tmp_path / "ramp.txt", slow("sumn"), dict.fromkeys(FINAL, 10e-6))
    figures = run(capsys, ramp, operating_point(tmp_path / "op.txt"))
    assert figures["settle_idd_us"] < figures["settle_sumn_us"]


@pytest.mark.parametrize("damage", ["missing", "empty", "garbled", "no_column", "no_case"])
def test_bad_input_fails(tmp_path, damage):
    ramp = record(tmp_path / "ramp.txt", slow("out"), dict.fromkeys(FINAL, 10e-6))
    op = operating_point(tmp_path / "op.txt")
    if damage == "missing":
        ramp.unlink()
    elif damage == "empty":
        ramp.write_text("")
    elif damage == "garbled":
        lines = ramp.read_text().splitlines()
        lines[100] = lines[100].replace("e", "x", 1)
        ramp.write_text("\n".join(lines) + "\n")
    elif damage == "no_column":
        op.write_text("node op_idd op_vbp op_ramp\n1 7e-6 1.24 1\n")
    else:
        op.write_text("node op_idd op_vbp op_sump op_sumn op_out\n1 7e-6 1.24 0.8 0.8 0.8\n")
    with pytest.raises(SystemExit) as error:
        startup.main([str(ramp), str(op)])
    assert error.value.code not in (0, None)
