import math

import numpy as np
import pytest

from pixelmodel import blocks, channel, records, shaping, spectrum

Q = spectrum.ELECTRON
E4 = math.exp(4)
TAU = 100e-9
CF = 5e-15


def write_spectrum(path, frequency, **columns):
    names = " ".join(columns)
    rows = "".join(" ".join(repr(float(value)) for value in (f, *(c[i] for c in columns.values()))) + "\n"
                   for i, f in enumerate(frequency))
    path.write_text(f" frequency {names}\n{rows}")
    return path


def enc_of(path, column, c_series=None):
    frequency, columns = spectrum.read(path, [column])
    density = columns[column] ** 2
    if c_series is not None:
        density = density * (2 * math.pi * frequency * c_series) ** 2
    weight = shaping.transfer(frequency, CF, TAU, TAU, TAU)
    peak, _ = shaping.peak(CF, TAU, TAU, TAU)
    return spectrum.enc(frequency, density, weight, peak)


# equal time constants: peak 2/e² of Q/Cf at 2τ

def test_peak_of_equal_time_constants():
    peak, time = shaping.peak(CF, TAU, TAU, TAU)
    assert peak == pytest.approx(2 * math.exp(-2) / CF, rel=1e-4)
    assert time == pytest.approx(2 * TAU, rel=2e-3)


def test_peak_is_the_same_with_the_poles_in_either_order():
    first = shaping.peak(CF, TAU, 50e-9, 200e-9)
    second = shaping.peak(CF, TAU, 200e-9, 50e-9)
    assert first[0] == pytest.approx(second[0], rel=1e-6)
    assert first[0] < shaping.peak(CF, TAU, TAU, TAU)[0]


# closed forms of CR-RC² with equal time constants

def test_parallel_white_noise_has_its_closed_form(tmp_path):
    frequency = spectrum.grid(10, 1e9)
    current = 1e-14
    path = write_spectrum(tmp_path / "parallel.txt", frequency, inoise=np.full_like(frequency, current))
    expected = math.sqrt(current ** 2 * 3 * TAU * E4 / 128) / Q
    assert enc_of(path, "inoise") == pytest.approx(expected, rel=0.02)


def test_series_white_noise_has_its_closed_form(tmp_path):
    frequency = spectrum.grid(10, 1e9)
    voltage, capacitance = 20e-9, 150e-15
    path = write_spectrum(tmp_path / "series.txt", frequency, enoise=np.full_like(frequency, voltage))
    expected = math.sqrt(voltage ** 2 * capacitance ** 2 * E4 / (128 * TAU)) / Q
    assert enc_of(path, "enoise", capacitance) == pytest.approx(expected, rel=0.02)


def test_channel_parts_follow_their_equations():
    model = channel.Channel(
        celsius=27.0, leakage=50e-12, cf=CF, g_rf=CF / TAU, kappa_rf=2.0, c_in=0.0, c_gate=0.0,
        series_white=0.0, series_flicker=0.0, lines={}, summing_lines={},
        shaper_frequency=np.array([1.0, 1e10]), shaper_density=np.zeros(2),
        c_sum=0.0, c_sum_gate=0.0, cc=45e-15, tau_s=TAU, tau_p=TAU, shaper_gain=3.0)
    _, parts = channel.noise(model)
    leakage = math.sqrt(2 * Q * 50e-12 * 3 * TAU * E4 / 128) / Q
    rf = math.sqrt(4 * model.kt * 2.0 * CF / TAU * 3 * TAU * E4 / 128) / Q
    assert parts["leakage"] == pytest.approx(leakage, rel=0.02)
    assert parts["rf"] == pytest.approx(rf, rel=0.02)
    assert parts["input"] == 0
    gain, time = channel.gain(model)
    assert gain == pytest.approx(3.0 * 2 * math.exp(-2) * Q / CF, rel=1e-3)


# block parameters

def test_pole_is_found_above_a_low_frequency_peak():
    frequency = spectrum.grid(1e3, 1e9)
    s = 2j * math.pi * frequency
    tau, restorer = 150e-9, 20e-6
    transfer = 3.0 * (1 + 0.5 * s * restorer / (1 + (s * restorer / 4) ** 2)) / (1 + s * tau)
    assert np.abs(transfer).max() > 3.3
    assert blocks.pole(frequency, transfer, 3.0) == pytest.approx(tau, rel=0.03)


def test_white_and_flicker_are_recovered():
    frequency = spectrum.grid(10, 1e9, 20)
    white, flicker = 4e-16, 4e-12
    density = np.sqrt(white + flicker / frequency)
    found = blocks.white_and_flicker(frequency, density, 1e3, 1e7)
    assert found == pytest.approx((white, flicker), rel=1e-6)


def test_excess_noise_of_a_plain_resistor_is_one():
    conductance = 1 / 28e6
    thermal = 4 * spectrum.BOLTZMANN * 300.15 * conductance
    assert blocks.excess_noise(thermal, conductance, 27.0) == pytest.approx(1.0, rel=1e-9)
    assert blocks.excess_noise(2 * thermal, conductance, 27.0) == pytest.approx(2.0, rel=1e-9)


def test_feedback_gives_cf_and_conductance(tmp_path):
    frequency = spectrum.grid(1e3, 1e8, 10)
    impedance = -1 / (1 / 28e6 + 2j * math.pi * frequency * CF)
    path = tmp_path / "impedance.txt"
    path.write_text(" frequency real(v(out)) imag(v(out))\n" + "".join(
        f" {float(f)!r} {float(z.real)!r} {float(z.imag)!r}\n" for f, z in zip(frequency, impedance)))
    cf, conductance = blocks.feedback(path, "v(out)", 1e5)
    assert cf == pytest.approx(CF, rel=1e-3)
    assert conductance == pytest.approx(1 / 28e6, rel=1e-3)


# missing and garbled spectra

@pytest.mark.parametrize("text", [
    " frequency inoise\n10 1e-14\n",
    " frequency inoise\n10 1e-14\n100 nan\n1000 1e-14\n",
    " frequency inoise\n10 1e-14\n100 x\n1000 1e-14\n",
    " frequency inoise\n10 1e-14\n10 1e-14\n1000 1e-14\n",
    " frequency inoise\n100 1e-14\n10 1e-14\n1000 1e-14\n",
    " frequency inoise\n0 1e-14\n10 1e-14\n1000 1e-14\n",
    " frequency inoise\n10 1e-14\n100\n1000 1e-14\n",
    " frequency other\n10 1e-14\n100 1e-14\n1000 1e-14\n",
    " time inoise\n10 1e-14\n100 1e-14\n1000 1e-14\n",
])
def test_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(spectrum.SpectrumError):
        enc_of(path, "inoise")


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(spectrum.SpectrumError):
        enc_of(tmp_path / "absent.txt", "inoise")


def test_negative_density_fails():
    frequency = np.array([10.0, 100.0, 1000.0])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.enc(frequency, np.array([1e-28, -1e-28, 1e-28]), np.ones(3), 1.0)


# records

def test_counts_follow_the_window():
    low, high = 1.0, 2.0
    inside = [0, 0.5, 1.5, 1.8, 1.2, 0.5, 0]
    above = [0, 1.5, 2.5, 1.5, 0.5, 0]
    below = [0, 0.5, 0.9, 0.5, 0]
    assert records.counts(inside, low, high) == 1
    assert records.counts(above, low, high) == 0
    assert records.counts(below, low, high) == 0
    assert records.counts(inside + inside + above, low, high) == 2
    assert records.counts(inside[:4], low, high) == 0


def test_s_curve_is_half_at_the_peak_and_one_sigma_apart():
    curve = records.s_curve([1.0, 2.0, 3.0], 2.0, 1.0)
    assert curve[1] == pytest.approx(0.5)
    assert curve[0] == pytest.approx(0.8413, abs=1e-4)
    assert curve[2] == pytest.approx(0.1587, abs=1e-4)


def test_sigma_of_samples():
    assert records.sigma([1.0, 3.0]) == pytest.approx(math.sqrt(2))
    assert records.sigma([3.0, 1.0, 2.0]) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        records.sigma([1.0])
    with pytest.raises(ValueError):
        records.sigma([1.0, float("nan")])
