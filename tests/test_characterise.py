import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402
from characterise import CharacterisationError  # noqa: E402

NETLIST = ROOT / "tests" / "cases" / "characterise_integrators.spice"


def differential(positive, negative, value, common):
    return {positive: common + value / 2, negative: common - value / 2}


# TABLES

def test_table_reads_named_columns(tmp_path):
    path = tmp_path / "table.txt"
    path.write_text(" time              v(np)             v(nn)\n 0.0 1.5 1.4\n 1e-9 1.6 1.3\n")
    table = characterise.read_table(path)
    assert list(table) == ["time", "v(np)", "v(nn)"]
    assert table["v(np)"] == pytest.approx([1.5, 1.6])
    assert table["time"][1] == pytest.approx(1e-9)


@pytest.mark.parametrize("text", [
    " time v(np) v(nn)\n 0 1.5\n 1 1.6\n",
    " time v(np)\n 0 1.5 1.4\n 1 1.6 1.3\n",
    " time v(np)\n 0 1.5\n 1 1.6 1.3\n",
    " frequency onoise_spectrum onoise_spectrum\n 1 2 3\n 2 3 4\n",
    " time v(np)\n 0 1.5\n 1 x\n",
    " time v(np)\n 0 1.5\n 1 nan\n",
    " time v(np)\n 0 1.5\n",
    "",
])
def test_garbled_table_fails(tmp_path, text):
    path = tmp_path / "table.txt"
    path.write_text(text)
    with pytest.raises(CharacterisationError):
        characterise.read_table(path)


def test_missing_table_fails(tmp_path):
    with pytest.raises(CharacterisationError):
        characterise.read_table(tmp_path / "absent.txt")


# OTA TRANSFER

def saturate(linear, knees, limits):
    """Output of an OTA that follows its linear output up to the knee, then bends over to the limit."""
    knee = np.where(linear > 0, knees[0], knees[1])
    limit = np.where(linear > 0, limits[0], limits[1])
    over = np.abs(linear) - knee
    bent = np.sign(linear) * (knee + (limit - knee) * np.tanh(over / (limit - knee)))
    return np.where(over <= 0, linear, bent)


def unsaturate(output, knees, limits):
    knee = np.where(output > 0, knees[0], knees[1])
    limit = np.where(output > 0, limits[0], limits[1])
    over = np.clip((np.abs(output) - knee) / (limit - knee), 0, 1 - 1e-16)
    return np.where(np.abs(output) <= knee, output, np.sign(output) * (knee + (limit - knee) * np.arctanh(over)))


def transfer(gain=1e4, offset=1.5e-3, knees=(0.8, 0.8), limits=(1.3, 1.3), reach=2.6, step=0.01):
    """The two halves of the DC sweep in the phase 2 fixture, which holds s = X + drive while the OTA
    sets X = saturate(-gain (s + offset))."""
    halves = []
    for end in (reach, -reach):
        drive = np.arange(0.0, end + math.copysign(step / 2, end), math.copysign(step, end))
        low, high = np.full_like(drive, -limits[1]), np.full_like(drive, limits[0])
        for _ in range(100):
            output = (low + high) / 2
            summing = -offset - unsaturate(output, knees, limits) / gain
            above = output + drive > summing
            high, low = np.where(above, output, high), np.where(above, low, output)
        output = (low + high) / 2
        halves.append({**differential("v(np)", "v(nn)", output, 1.5),
                       **differential("v(sump)", "v(sumn)", output + drive, 1.1)})
    return halves


def limit_of(knee, limit, gain=1e4):
    """|X| at which the incremental gain of saturate() falls to 100."""
    return knee + (limit - knee) * math.sqrt(1 - 100 / gain)


def test_transfer_of_a_linear_ota():
    output, summing, gain_db, offset, limit = characterise.ota_transfer(*transfer())
    assert gain_db == pytest.approx(80.0, abs=0.1)
    assert offset == pytest.approx(1.5e-3, rel=1e-3)
    assert limit == pytest.approx(limit_of(0.8, 1.3), abs=0.015)
    assert output[0] == pytest.approx(-limit_of(0.8, 1.3), abs=0.015)
    assert output[-1] == pytest.approx(limit_of(0.8, 1.3), abs=0.015)
    assert np.all(np.diff(output) > 0) and np.all(np.diff(summing) < 0)


def test_offset_keeps_its_sign():
    *_, offset, _ = characterise.ota_transfer(*transfer(offset=-0.7e-3))
    assert offset == pytest.approx(-0.7e-3, rel=1e-3)


@pytest.mark.parametrize("knees", [(0.5, 0.8), (0.8, 0.5)])
def test_gain_is_the_smallest_over_the_span(knees):
    *_, gain_db, _, _ = characterise.ota_transfer(*transfer(knees=knees))
    share = 1 - ((0.72 - 0.5) / (1.3 - 0.5)) ** 2
    assert gain_db == pytest.approx(80 + 20 * math.log10(share), abs=0.1)


@pytest.mark.parametrize("limits", [(1.1, 1.4), (1.4, 1.1)])
def test_limit_is_the_side_that_saturates_first(limits):
    rising, falling = transfer(limits=limits)
    output, _, gain_db, _, limit = characterise.ota_transfer(rising, falling)
    assert limit == pytest.approx(limit_of(0.8, 1.1), abs=0.015)
    assert output[-1] == pytest.approx(limit_of(0.8, limits[0]), abs=0.015)
    assert output[0] == pytest.approx(-limit_of(0.8, limits[1]), abs=0.015)
    assert gain_db == pytest.approx(80.0, abs=0.1)

    swapped = characterise.ota_transfer(falling, rising)
    assert swapped[4] == pytest.approx(limit, abs=1e-12)


def test_sweep_short_of_the_gain_span_fails():
    with pytest.raises(CharacterisationError):
        characterise.ota_transfer(*transfer(reach=0.6))


def test_transfer_without_gain_fails():
    with pytest.raises(CharacterisationError):
        characterise.ota_transfer(*transfer(gain=50.0))


# OTA STEP

def response(time, start, final, kick, slew, tau, at=20e-9, edge=0.2e-9):
    """Kicked against the step within edge, then slewing until slew * tau is left, then settling with tau."""
    step = final - start
    direction = math.copysign(1.0, step)
    bottom = start - kick * step
    left = min(slew * tau, abs(final - bottom))
    slewing_end = at + edge + (abs(final - bottom) - left) / slew
    output = np.full_like(time, start)
    kicking = (time >= at) & (time < at + edge)
    output[kicking] = start + (bottom - start) * (time[kicking] - at) / edge
    slewing = (time >= at + edge) & (time < slewing_end)
    output[slewing] = bottom + direction * slew * (time[slewing] - at - edge)
    settling = time >= slewing_end
    output[settling] = final - direction * left * np.exp(-(time[settling] - slewing_end) / tau)
    return output


def step_table(output, time):
    return {"time": time, **differential("v(np)", "v(nn)", output, 1.5)}


TIME = np.arange(0.0, 320e-9, 0.05e-9)


@pytest.mark.parametrize("start, final", [(-0.25, 0.25), (0.25, -0.25)])
def test_step_of_a_slewing_single_pole(start, final):
    result = characterise.ota_step(step_table(response(TIME, start, final, 0.2, 40e6, 8e-9), TIME))
    assert result["tau"] == pytest.approx(8e-9, rel=0.05)
    assert result["slew"] == pytest.approx(40e6, rel=0.05)
    assert result["kick"] == pytest.approx(0.2, rel=0.05)
    assert result["step"] == pytest.approx(final - start, rel=1e-6)


def test_step_without_a_kick():
    result = characterise.ota_step(step_table(response(TIME, 0.0, 0.5, 0.0, 40e6, 5e-9), TIME))
    assert result["kick"] == pytest.approx(0.0, abs=1e-9)
    assert result["tau"] == pytest.approx(5e-9, rel=0.05)


def test_step_table_that_stops_early_fails():
    time = TIME[TIME < 150e-9]
    with pytest.raises(CharacterisationError):
        characterise.ota_step(step_table(response(time, -0.25, 0.25, 0.2, 40e6, 8e-9), time))


def test_step_table_that_starts_at_the_step_fails():
    time = TIME[TIME >= 20e-9]
    with pytest.raises(CharacterisationError):
        characterise.ota_step(step_table(response(time, -0.25, 0.25, 0.2, 40e6, 8e-9), time))


def test_output_that_never_steps_fails():
    with pytest.raises(CharacterisationError):
        characterise.ota_step(step_table(np.full_like(TIME, 0.3), TIME))


def test_output_still_settling_at_the_end_fails():
    output = response(TIME, -0.25, 0.25, 0.0, 1e9, 100e-9)
    with pytest.raises(CharacterisationError):
        characterise.ota_step(step_table(output, TIME))


# OTA NOISE

def noise_table(white, flicker, corner, start=10.0, stop=1e9, gain=1.6):
    """ngspice .noise at 20 points a decade: a white plus K/f input density through a single-pole network."""
    frequency = 10 ** np.arange(math.log10(start), math.log10(stop) + 1e-9, 0.05)
    referred = np.sqrt(white + flicker / frequency)
    output = referred * gain / np.sqrt(1 + (frequency / corner) ** 2)
    return {"frequency": frequency, "onoise_spectrum": output, "inoise_spectrum": referred}


@pytest.mark.parametrize("corner", [13e6, 33e6])
def test_noise_of_a_single_pole_network(corner):
    result = characterise.ota_noise(noise_table(1e-16, 5e-12, corner))
    assert result["white"] == pytest.approx(1e-16, rel=0.02)
    assert result["flicker"] == pytest.approx(5e-12, rel=0.02)
    assert result["noise_bandwidth"] == pytest.approx(math.pi / 2 * corner, rel=0.02)
    assert result["thermal_rms"] == pytest.approx(math.sqrt(1e-16 * math.pi / 2 * corner), rel=0.02)


def test_flicker_below_the_white_floor_reads_zero():
    result = characterise.ota_noise(noise_table(1e-16, 0.0, 33e6))
    assert result["flicker"] == pytest.approx(0.0, abs=1e-15)
    assert result["white"] == pytest.approx(1e-16, rel=1e-6)


@pytest.mark.parametrize("start, stop", [(100.0, 1e9), (10.0, 50e3)])
def test_noise_sweep_short_of_the_bands_fails(start, stop):
    with pytest.raises(CharacterisationError):
        characterise.ota_noise(noise_table(1e-16, 5e-12, 33e6, start=start, stop=stop))


def test_noise_gain_that_never_falls_fails():
    with pytest.raises(CharacterisationError):
        characterise.ota_noise(noise_table(1e-16, 5e-12, 33e6, stop=10e6))


# CAPACITORS

def test_units_of_the_integrator_capacitors():
    assert characterise.capacitor_units(NETLIST) == {"cs1": 4, "ci1": 16, "cs2": 2, "cd2": 1, "ci2": 2}


@pytest.mark.parametrize("original, changed", [
    ("X37 sum_n OUTN cap_cmim l=12.9u w=12.9u\n", ""),
    ("XCDN1 tn dn cap_cmim w=12.9u l=12.9u\n", ""),
    ("XCSP2 tp bp cap_cmim w=12.9u l=12.9u\n", "XCSP2 tp bp cap_cmim w=12.9u l=12.9u\nXCSP3 tp bp cap_cmim w=12.9u l=12.9u\n"),
    ("X22 tp bp cap_cmim l=12.9u w=12.9u\n", "X22 tp bp cap_cmim l=12.9u w=10u\n"),
    ("XCIN2 sum_n OUTN cap_cmim w=12.9u l=12.9u\n", "XCIN2 sum_n OUTN cap_cmim w=12.9u l=25.8u\n"),
    (".subckt integrator2_network", ".subckt integrator2_core"),
    (".subckt integrator1_network", ".subckt integrator1_core"),
])
def test_faulty_netlist_fails(tmp_path, original, changed):
    text = NETLIST.read_text()
    assert text.count(original) == 1
    path = tmp_path / "netlist.spice"
    path.write_text(text.replace(original, changed))
    with pytest.raises(CharacterisationError):
        characterise.capacitor_units(path)


# PARAMETER FILE

def test_parameter_file_lines(tmp_path):
    path = tmp_path / "model.params"
    characterise.write_parameters(path, {"vref": 1.0, "tau1": 6.60127612e-09, "seed": 1},
                                  {"ota1_point": (np.array([-1.0, 1.0]), np.array([1e-4, -1e-4]))})
    assert path.read_text() == ("vref 1\ntau1 6.60127612e-09\nseed 1\n"
                                "ota1_point -1 0.0001\nota1_point 1 -0.0001\n")
