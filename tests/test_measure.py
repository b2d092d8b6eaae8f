import cmath
import math
import pathlib

import pytest

from pixelmeas import count, loop, noise, pulse, settle, table, train


CASES = pathlib.Path(__file__).resolve().parent / "cases"


def write(path, text):
    path.write_text(text)
    return path


# tables

def test_table_reads_columns(tmp_path):
    columns = table.read(write(tmp_path / "a.txt", "time v(a)\n0 1\n1e-6 2\n2e-6 4\n"), needed=["v(a)"])
    assert columns["time"] == [0.0, 1e-6, 2e-6]
    assert columns["v(a)"] == [1.0, 2.0, 4.0]


@pytest.mark.parametrize("text", [
    "time v(a)\n0 1\n1e-6\n2e-6 4\n",
    "time v(a)\n0 1\n1e-6 nan\n2e-6 4\n",
    "time v(a)\n0 1\n1e-6 x\n2e-6 4\n",
    "time v(a)\n0 1\n",
    "time v(a)\n0 1\n0 2\n1e-6 3\n",
    "time time\n0 1\n1 2\n2 3\n",
])
def test_table_refuses_garbled_input(tmp_path, text):
    with pytest.raises(table.TableError):
        table.read(write(tmp_path / "a.txt", text))


def test_table_merges_a_repeated_time_only_where_the_values_agree(tmp_path):
    columns = table.read(write(tmp_path / "a.txt", "time v(a)\n0 1\n1e-6 2\n1e-6 2.0000000001\n2e-6 4\n"))
    assert columns["time"] == [0.0, 1e-6, 2e-6]
    assert columns["v(a)"] == [1.0, 2.0, 4.0]
    with pytest.raises(table.TableError):
        table.read(write(tmp_path / "b.txt", "time v(a)\n0 1\n1e-6 2\n1e-6 2.1\n2e-6 4\n"))


def test_table_missing_file_and_column(tmp_path):
    with pytest.raises(table.TableError):
        table.read(tmp_path / "none.txt")
    with pytest.raises(table.TableError):
        table.read(write(tmp_path / "a.txt", "time v(a)\n0 1\n1 2\n2 3\n"), needed=["v(b)"])


def test_at_interpolates_and_refuses_outside():
    assert table.at([0, 1, 2], [0, 10, 30], 1.5) == pytest.approx(20)
    with pytest.raises(table.TableError):
        table.at([0, 1, 2], [0, 10, 30], 2.5)


def test_mean_of_a_ramp():
    t = [k * 1e-6 for k in range(11)]
    assert table.mean(t, [2 * k for k in range(11)], 0, 10e-6) == pytest.approx(10)


# pulse shape

def crrc2(tau, height, start, stop, step):
    t = [start + k * step for k in range(int((stop - start) / step) + 1)]
    v = [0.0 if x < 0 else height * (x / tau) ** 2 * math.exp(-x / tau) / 2 for x in t]
    return t, v


def test_crrc2_peak_is_0271_at_two_tau():
    t, v = crrc2(140e-9, 1.0, -1e-6, 3e-6, 1e-9)
    height, when = pulse.peak(t, v, 0, 3e-6, 0.0)
    assert height == pytest.approx(2 * math.exp(-2), rel=1e-3)
    assert when == pytest.approx(280e-9, abs=2e-9)


def test_peak_is_measured_from_the_baseline_and_undershoot_is_positive_below():
    t = [0, 1, 2, 3, 4]
    v = [0.60, 0.61, 0.70, 0.62, 0.59]
    height, when = pulse.peak(t, v, 0, 4, 0.60)
    assert height == pytest.approx(0.10)
    assert when == 2
    assert pulse.undershoot(t, v, 2, 4, 0.60) == pytest.approx(0.01)
    assert pulse.undershoot(t, [0.60, 0.61, 0.70, 0.62, 0.61], 2, 4, 0.60) == 0.0


def test_tail_is_a_share_of_the_height_on_either_side():
    t = [0, 1e-6, 2e-6, 3e-6]
    assert pulse.tail_pct(t, [0.6, 0.7, 0.602, 0.6], 0, 2e-6, 0.6, 0.1) == pytest.approx(2.0)
    assert pulse.tail_pct(t, [0.6, 0.7, 0.598, 0.6], 0, 2e-6, 0.6, 0.1) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        pulse.tail_pct(t, [0.6] * 4, 0, 2e-6, 0.6, 0.0)


# settling

@pytest.mark.parametrize("sign", [1, -1])
def test_exponential_settles_at_tau_log_ratio(sign):
    tau, error, band = 2e-6, 10e-3, 2e-3
    t = [k * 10e-9 for k in range(3001)]
    v = [0.65 + sign * error * math.exp(-x / tau) for x in t]
    assert settle.settle_time(t, v, 0, 0.65, band) == pytest.approx(tau * math.log(error / band), rel=2e-3)


def test_settle_counts_from_start_and_takes_the_last_exit():
    t = [0, 1, 2, 3, 4, 5, 6]
    v = [1.0, 0.0, 0.0, 0.5, 0.0, 0.0, 0.0]
    assert settle.settle_time(t, v, 1, 0.0, 0.1) == pytest.approx(3.8 - 1, abs=1e-9)
    assert settle.settle_time(t, [0.0, 0.0, 0.0, 0.0, 0.0, 0.0, 0.5], 0, 0.0, 0.1) is None
    with pytest.raises(ValueError):
        settle.settle_time(t, v, 0, 0.0, 0.0)


# counter

def bits_table(values, times, threshold_high=1.2):
    columns = {"time": list(times)}
    for bit in range(12):
        columns[f"c{bit}"] = [threshold_high * ((value >> bit) & 1) for value in values]
    return columns


def test_word_reads_each_bit_in_place():
    columns = bits_table([0x000, 0x801, 0x801, 0x3C5], [0, 1, 2, 3])
    assert count.word(columns, 1.5, 0.6) == 0x801
    assert count.word(columns, 3.0, 0.6) == 0x3C5


def test_serial_samples_before_each_rising_edge_msb_first():
    value = 0x801
    t, clock, data = [], [], []
    bits = [(value >> (11 - k)) & 1 for k in range(12)]
    step = 10e-9
    for k in range(12):
        base = k * 100e-9
        for j in range(10):
            t.append(base + j * step)
            clock.append(1.2 if j >= 5 else 0.0)
            data.append(1.2 * (bits[k] if j < 5 else (bits[k + 1] if k < 11 else 0)))
    # data changes on the rising edge, so a sample taken after it would read 0x002
    assert count.serial(t, clock, data, 0, 0.6) == 0x801


def test_serial_fails_on_too_few_edges():
    with pytest.raises(table.TableError):
        count.serial([0, 1, 2, 3], [0, 1.2, 0, 1.2], [0, 0, 0, 0], 0, 0.6)


# noise

def test_noise_shares_sum_device_totals_by_block():
    found = noise.shares(CASES / "noise/summary.txt")
    assert found["xcsa"] == pytest.approx(56.25)
    assert found["xbias"] == pytest.approx(25.0)
    assert found["xblr"] == pytest.approx(6.25)
    assert found["bench"] == pytest.approx(12.5)


@pytest.mark.parametrize("change", [
    ("onoise_total = 4.0000000000e-03", "onoise_total = 8.0000000000e-03"),
    ("onoise_total = 4.0000000000e-03\n", ""),
    ("nsg13_hv_pmos_idid = 1.0000000000e-03", "nsg13_hv_pmos_idid = nan"),
    ("nsg13_hv_pmos_idid = 1.0000000000e-03", "nsg13_hv_pmos_idid = 3.0000000000e-03"),
])
def test_noise_shares_refuse_a_summary_that_does_not_add_up(tmp_path, change):
    text = (CASES / "noise/summary.txt").read_text().replace(*change)
    with pytest.raises(ValueError):
        noise.shares(write(tmp_path / "s.txt", text))
    with pytest.raises(ValueError):
        noise.shares(tmp_path / "none.txt")


def test_enc_of_white_noise_over_a_known_band():
    frequency = [1e3 * k for k in range(1, 1001)]
    density = [20e-9] * len(frequency)
    rms = 20e-9 * math.sqrt(frequency[-1] - frequency[0])
    gain = 40e-6
    assert noise.enc(frequency, density, gain) == pytest.approx(rms / gain, rel=1e-9)


def test_enc_refuses_bad_spectra():
    with pytest.raises(ValueError):
        noise.enc([1, 2], [1e-9], 1e-6)
    with pytest.raises(ValueError):
        noise.enc([2, 1], [1e-9, 1e-9], 1e-6)
    with pytest.raises(ValueError):
        noise.enc([1, 2], [1e-9, 1e-9], 0.0)


# loop gain

def test_tian_gives_the_return_ratio_of_a_known_loop():
    # 1 mS into 10 k, fed back through 1 k into 1 k: |T| = 1m * (10k || 2k) * 0.5 = 0.833.
    # Injections read from ngspice with the transconductance sinking from the driver node
    # (negative feedback), and then reversed (positive feedback).
    assert loop.tian((0.0909091, -4.54545e-05), (909.091, 0.545455)) == pytest.approx(0.8333333, rel=1e-4)
    assert loop.tian((1.0, -5e-4), (1e4, -4.0)) == pytest.approx(-0.8333333, rel=1e-6)


def two_pole(a0, f1, f2, frequency):
    return [a0 / ((1 + 1j * f / f1) * (1 + 1j * f / f2)) for f in frequency]


def test_phase_margin_of_a_two_pole_loop():
    frequency = [10 ** (k / 50) for k in range(0, 451)]
    a0, f1, f2 = 1000.0, 1e3, 1e6
    margin, crossing = loop.phase_margin(frequency, two_pole(a0, f1, f2, frequency))
    lo, hi = 1e3, 1e8
    for _ in range(200):
        mid = math.sqrt(lo * hi)
        if abs(a0 / ((1 + 1j * mid / f1) * (1 + 1j * mid / f2))) > 1:
            lo = mid
        else:
            hi = mid
    exact = 180 + math.degrees(cmath.phase(a0 / ((1 + 1j * lo / f1) * (1 + 1j * lo / f2))))
    assert margin == pytest.approx(exact, abs=0.5)
    assert crossing == pytest.approx(lo, rel=0.02)


def test_phase_margin_none_without_gain():
    frequency = [1, 10, 100]
    assert loop.phase_margin(frequency, [0.5, 0.4, 0.3]) is None
    assert loop.phase_margin(frequency, [5, 4, 3]) is None


def test_crossing_finds_the_edge_after_start_and_its_direction():
    t = [0, 1, 2, 3, 4, 5]
    v = [0.0, 1.0, 0.0, 1.0, 0.0, 0.0]
    assert table.crossing(t, v, 0, 0.5) == pytest.approx(0.5)
    assert table.crossing(t, v, 1, 0.5) == pytest.approx(2.5)
    assert table.crossing(t, v, 0, 0.5, rising=False) == pytest.approx(1.5)
    assert table.crossing(t, v, 3, 0.25, rising=False) == pytest.approx(3.75)
    with pytest.raises(table.TableError):
        table.crossing(t, v, 4, 0.5)


# operating point of the loop-gain analyses

def test_nodesets_keep_circuit_nodes_only():
    names = ["time", "shaped", "vdda#branch", "n.x1.m1#GP", "xpixel.xblr.qa", "in"]
    values = [2e-5, 0.6499, -1e-6, 0.4, 1.17, 0.8387]
    cards = loop.nodesets(names, values, ["xpixel.xblr.qa"])
    assert cards == [".nodeset v(shaped)=0.6499", ".nodeset v(in)=0.8387"]
    assert len(loop.nodesets(names, values)) == 3


@pytest.mark.parametrize("names, values, skip", [
    (["time", "shaped"], [0.0, 0.65], ["qa"]),
    (["time", "shaped"], [0.0], []),
    (["time", "shaped"], [0.0, math.nan], []),
    (["time", "a#branch"], [0.0, 1.0], []),
])
def test_nodesets_refuse_bad_input(names, values, skip):
    with pytest.raises(ValueError):
        loop.nodesets(names, values, skip)


def test_cards_go_before_the_last_end():
    deck = "title\nr1 a 0 1k\n.control\nop\n.endc\n.subckt s a\n.ends\n.END\n"
    assert loop.before_end(deck, ["x", "y"]).splitlines()[-3:] == ["x", "y", ".END"]
    with pytest.raises(ValueError):
        loop.before_end("title\n.control\n.endc\n.ends\n", ["x"])


def test_drift_lists_signed_differences_beyond_their_limits():
    reference = {"a": 0.650, "b": 0.900, "c": 0.250}
    found = {"a": 0.6515, "b": 0.8970, "c": 0.2501}
    away = loop.drift(reference, found, {"a": 2e-3, "b": 2e-3, "c": 1e-3})
    assert [name for name, _ in away] == ["b"]
    assert away[0][1] == pytest.approx(-3e-3)
    assert loop.drift(found, reference, {"b": 2e-3})[0][1] == pytest.approx(3e-3)
    assert loop.drift(reference, {**found, "c": math.nan}, {"c": 1e-3})[0][0] == "c"
    with pytest.raises(ValueError):
        loop.drift(reference, found, {"d": 1e-3})


def test_read_point_gives_the_one_row(tmp_path):
    values = loop.read_point(write(tmp_path / "op.txt", " vss v(a) v(b)\n 0 0.65 1.2e-1\n"))
    assert values == {"vss": 0.0, "v(a)": 0.65, "v(b)": 0.12}


@pytest.mark.parametrize("text", [
    " vss v(a)\n 0 0.65\n 0 0.66\n",
    " vss v(a)\n 0\n",
    " vss v(a)\n 0 nan\n",
    " vss v(a)\n 0 x\n",
    " v(a) v(a)\n 0 1\n",
    "",
])
def test_read_point_refuses_garbled_input(tmp_path, text):
    with pytest.raises(table.TableError):
        loop.read_point(write(tmp_path / "op.txt", text))
    with pytest.raises(table.TableError):
        loop.read_point(tmp_path / "none.txt")


def test_baseline_met_averages_the_windows_before_each_start():
    t = [k * 0.01e-6 for k in range(601)]
    v = [0.65 + (0.01 if 1.0e-6 <= x < 2.0e-6 else 0.0) + (0.004 if x >= 4.0e-6 else 0.0) for x in t]
    assert train.baseline_met(t, v, [3e-6]) == pytest.approx(0.65)
    assert train.baseline_met(t, v, [3e-6, 6e-6]) == pytest.approx(0.652)
    assert train.baseline_met(t, v, [6e-6, 3e-6]) == pytest.approx(0.652)
    assert train.baseline_met(t, v, [2e-6]) == pytest.approx(0.66, abs=1e-9)
    with pytest.raises(ValueError):
        train.baseline_met(t, v, [])
    with pytest.raises(ValueError):
        train.baseline_met(t, v, [3e-6], before=(0.02e-6, 0.2e-6))
    with pytest.raises(table.TableError):
        train.baseline_met(t, v, [0.01e-6])


def test_last_starts_of_a_train():
    assert train.last_starts(10e-6, 3e-6, 8, 3) == pytest.approx([25e-6, 28e-6, 31e-6])
    with pytest.raises(ValueError):
        train.last_starts(10e-6, 3e-6, 8, 9)
