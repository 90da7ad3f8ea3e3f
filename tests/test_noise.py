import math

import numpy as np
import pytest

import noise
from conftest import BROKEN
from waveform import DataError

BOLTZMANN = 1.380649e-23


def log_frequency(start=0.1, stop=1e5, per_decade=10):
    decades = math.log10(stop / start)
    return start * 10 ** (np.arange(round(decades * per_decade) + 1) / per_decade)


def test_white_noise_integrates_to_known_rms():
    frequency = log_frequency()
    density = np.full_like(frequency, 100e-9)
    power = noise.band_power(frequency, density, 1, 5000)
    assert math.sqrt(power) == pytest.approx(100e-9 * math.sqrt(4999), rel=0.01)


def test_flicker_noise_integrates_exactly():
    # 1/f power between log-spaced points, where a trapezoid would be several percent high
    frequency = log_frequency(per_decade=5)
    density = 1e-6 / np.sqrt(frequency)
    power = noise.band_power(frequency, density, 1, 5000)
    assert power == pytest.approx(1e-12 * math.log(5000), rel=1e-6)


def test_band_edges_between_points():
    frequency = log_frequency(per_decade=3)
    density = np.full_like(frequency, 1e-8)
    assert noise.band_power(frequency, density, 2.5, 3300) == pytest.approx(1e-16 * 3297.5, rel=1e-9)


def test_refuses_band_outside_data():
    frequency = log_frequency(start=10, stop=1e4)
    density = np.full_like(frequency, 1e-8)
    with pytest.raises(DataError, match="not covered"):
        noise.band_power(frequency, density, 1, 5000)
    with pytest.raises(DataError, match="not covered"):
        noise.band_power(frequency, density, 100, 2e4)


def contributor_table(write_table, shares, gain=20.0, parts=False):
    # every contributor is white at the input, with the given share of the power
    frequency = log_frequency()
    total_input = 6e-6 / math.sqrt(4999)
    names = ["frequency", "inoise_spectrum", "onoise_spectrum"]
    columns = [frequency, np.full_like(frequency, total_input), np.full_like(frequency, gain * total_input)]
    for name, share in shares.items():
        density = np.full_like(frequency, gain * total_input * math.sqrt(share))
        names.append(name)
        columns.append(density)
        if parts:
            for suffix, fraction in (("id", 0.8), ("1overf", 0.2)):
                names.append(f"{name}.{suffix}")
                columns.append(density * math.sqrt(fraction))
    return write_table("spectra.txt", names, columns)


SHARES = {
    "onoise.m.xamp.xinp.msky130_fd_pr__pfet_01v8_lvt": 0.4,
    "onoise.m.xamp.xinn.msky130_fd_pr__pfet_01v8_lvt": 0.3,
    "onoise.m.xamp.xload.msky130_fd_pr__nfet_01v8": 0.2,
    "onoise_r.xbias.r1": 0.1,
}


@pytest.mark.parametrize("parts", [False, True])
def test_contributor_shares(cli, write_table, parts):
    path = contributor_table(write_table, SHARES, parts=parts)
    outcome = cli("noise", path, "--f1", 1, "--f2", 5000,
                  "--group", r"input=\.xin[pn]\.", "--group", "load=xload")
    assert outcome.returncode == 0, outcome.stderr
    figures = outcome.figures
    assert figures["vn_uvrms"] == pytest.approx(6.0, rel=0.01)
    assert figures["share_input_pct"] == pytest.approx(70.0, abs=0.1)
    assert figures["share_load_pct"] == pytest.approx(20.0, abs=0.1)
    assert figures["share_other_pct"] == pytest.approx(10.0, abs=0.1)
    assert figures["vn_input_uvrms"] == pytest.approx(6.0 * math.sqrt(0.7), rel=0.01)
    assert figures["vn_load_uvrms"] == pytest.approx(6.0 * math.sqrt(0.2), rel=0.01)


def test_column_goes_to_first_matching_group(cli, write_table):
    path = contributor_table(write_table, SHARES)
    outcome = cli("noise", path, "--f1", 1, "--f2", 5000, "--group", "pmos=pfet", "--group", "amp=xamp")
    assert outcome.returncode == 0, outcome.stderr
    assert outcome.figures["share_pmos_pct"] == pytest.approx(70.0, abs=0.1)
    assert outcome.figures["share_amp_pct"] == pytest.approx(20.0, abs=0.1)


def test_gain_refers_contributors_to_input(write_table):
    # output density rises with frequency while the input-referred total stays white
    frequency = log_frequency()
    gain = 20 * np.sqrt(1 + (frequency / 1e3) ** 2)
    referred = np.full_like(frequency, 50e-9)
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_ra", "onoise_rb"]
    columns = [frequency, referred, gain * referred,
               gain * referred * math.sqrt(0.25), gain * referred * math.sqrt(0.75)]
    table = noise.waveform.read(write_table("gain.txt", names, columns))
    result = noise.integrate(table, 1, 5000)
    assert result.input_rms == pytest.approx(50e-9 * math.sqrt(4999), rel=0.01)
    assert result.contributors["onoise_ra"] / result.input_power == pytest.approx(0.25, rel=1e-3)


def test_ngspice_divider(cli, cases):
    # 4kT(R1||R2) divided by the low-frequency gain 3/4, squared
    density = math.sqrt(4 * BOLTZMANN * 300.15 * 750) / 0.75
    outcome = cli("noise", cases / "divider.txt", "--f1", 1, "--f2", 5000, "--group", "r1=_r1", "--group", "r2=_r2")
    assert outcome.returncode == 0, outcome.stderr
    assert outcome.figures["vn_uvrms"] == pytest.approx(1e6 * density * math.sqrt(4999), rel=0.01)
    assert outcome.figures["share_r1_pct"] == pytest.approx(75.0, abs=0.1)
    assert outcome.figures["share_r2_pct"] == pytest.approx(25.0, abs=0.1)
    assert outcome.figures["share_other_pct"] == pytest.approx(0.0, abs=0.01)


def test_ngspice_injected_current(cli, cases):
    # a 4 kohm resistor's noise current copied onto the divider's output adds 750/4000 of 4kT(R1||R2)
    density = math.sqrt(4 * BOLTZMANN * 300.15 * 750 * (1 + 750 / 4000)) / 0.75
    outcome = cli("noise", cases / "injected.txt", "--f1", 1, "--f2", 5000,
                  "--group", "divider=_r[12]", "--group", "leak=_rleak")
    assert outcome.returncode == 0, outcome.stderr
    assert outcome.figures["vn_uvrms"] == pytest.approx(1e6 * density * math.sqrt(4999), rel=0.01)
    assert outcome.figures["share_leak_pct"] == pytest.approx(100 * 0.1875 / 1.1875, abs=0.1)
    assert outcome.figures["share_other_pct"] == pytest.approx(0.0, abs=0.01)


def test_group_matching_nothing_fails(cli, cases):
    outcome = cli("noise", cases / "divider.txt", "--f1", 1, "--f2", 5000, "--group", "input=xinp")
    assert outcome.returncode != 0
    assert "matches no contributor" in outcome.stderr


def test_squared_densities_fail(cli, write_table):
    # columns in V^2/Hz (set sqrnoise) would not add up to the total
    frequency = log_frequency()
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_ra", "onoise_rb"]
    columns = [frequency] + [np.full_like(frequency, value) for value in (1e-8, 2e-7, 1e-14, 3e-14)]
    path = write_table("squared.txt", names, columns)
    outcome = cli("noise", path, "--f1", 1, "--f2", 5000, "--group", "a=ra")
    assert outcome.returncode != 0
    assert "contributors sum" in outcome.stderr


def test_band_beyond_data_fails(cli, cases):
    outcome = cli("noise", cases / "divider.txt", "--f1", 0.01, "--f2", 5000)
    assert outcome.returncode != 0
    assert outcome.stdout == ""


def test_time_scale_fails(cli, write_table):
    time = np.linspace(0, 1e-3, 20)
    path = write_table("tran.txt", ["time", "inoise_spectrum", "onoise_spectrum"],
                       [time, np.ones_like(time), np.ones_like(time)])
    outcome = cli("noise", path, "--f1", 1e-4, "--f2", 5e-4)
    assert outcome.returncode != 0
    assert "not frequency" in outcome.stderr


@pytest.mark.parametrize("kind", ["healthy"] + BROKEN)
def test_broken_input_fails(cli, broken_table, kind):
    path = broken_table(kind, ["frequency", "onoise_spectrum", "inoise_spectrum"], scale_start=0.1,
                        scale_stop=1e4, rows=200, signal=lambda frequency, index: np.full_like(frequency, 1e-8))
    outcome = cli("noise", path, "--f1", 1, "--f2", 5000)
    if kind == "healthy":
        assert outcome.returncode == 0, outcome.stderr
        assert outcome.figures["vn_uvrms"] == pytest.approx(1e-2 * math.sqrt(4999), rel=1e-6)
    else:
        assert outcome.returncode != 0
        assert outcome.stdout == ""


def test_shell_exit_status(shell, cases):
    good = shell("noise", cases / "divider.txt", "--f1", 1, "--f2", 5000)
    assert good.returncode == 0 and good.figures["vn_uvrms"] > 0.3
    bad = shell("noise", cases / "divider.txt", "--f1", 1, "--f2", 2e5)
    assert bad.returncode != 0
    assert "not covered" in bad.stderr


def test_device_total_unlike_its_sources_fails(write_table):
    frequency = log_frequency()
    flat = np.full_like(frequency, 1e-8)
    names = ["frequency", "inoise_spectrum", "onoise_spectrum", "onoise_r1", "onoise_r1_thermal", "onoise_r1_a"]
    path = write_table("ambiguous.txt", names, [frequency, flat / 20, flat, flat, 0.6 * flat, 0.6 * flat])
    table = noise.waveform.read(path)
    with pytest.raises(DataError, match="cannot be told"):
        noise.integrate(table, 1, 5000)
