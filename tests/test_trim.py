import math
import pathlib

import pytest

from pixelmeas import ngshared, trim

CASES = pathlib.Path(__file__).resolve().parent / "cases"


# header without mismatch

def test_nominal_header_swaps_only_the_mismatch_sections():
    text = trim.nominal_header((CASES / "trim_header.spice").read_text())
    lines = text.splitlines()
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt" in lines
    assert ".lib /kit/models/cornerRES.lib res_typ" in lines
    assert ".lib /kit/models/cornerDIO.lib dio_tt" in lines
    assert "mismatch" not in text
    assert ".option seed=3 method=gear" in lines


def test_nominal_header_refuses_a_header_without_mismatch():
    with pytest.raises(trim.TrimError):
        trim.nominal_header(".lib /kit/models/cornerMOSlv.lib mos_tt\n.temp 27\n")


# edges, heights and slopes

def test_rising_edge_interpolates_after_start_and_skips_falls():
    t = [0, 1, 2, 3, 4, 5]
    v = [0, 1, 0, 0, 2, 2]
    assert trim.rising_edge(t, v, 0, 0.5) == pytest.approx(0.5)
    assert trim.rising_edge(t, v, 1.5, 0.5) == pytest.approx(3.25)
    assert trim.rising_edge(t, v, 4.5, 0.5) is None


def pulse(height, baseline, start, step=1e-9, tau=140e-9):
    t = [k * step for k in range(int(5e-6 / step))]
    v = [baseline if x < start else baseline + height * ((x - start) / tau) ** 2 * math.exp(2 - (x - start) / tau) / 4
         for x in t]
    return t, v


def test_height_is_measured_from_the_stretch_before_the_charge():
    t, v = pulse(0.040, 0.652, 1e-6)
    assert trim.height(t, v, 1e-6) == pytest.approx(0.040, rel=1e-6)
    t, v = pulse(0.080, 0.600, 1e-6)
    assert trim.height(t, v, 1e-6) == pytest.approx(0.080, rel=1e-6)


def test_slope_of_a_line_and_bad_input():
    assert trim.slope([0, 1, 2, 3], [1, 3, 5, 7]) == pytest.approx(2)
    assert trim.slope([0, 1, 2, 3], [7, 5, 3, 1]) == pytest.approx(-2)
    with pytest.raises(trim.TrimError):
        trim.slope([0, 1], [1])
    with pytest.raises(trim.TrimError):
        trim.slope([1, 1, 1], [1, 2, 3])


# gain curve and trip charge

def test_gain_curve_passes_through_both_pulses_and_inverts():
    curve = trim.GainCurve((1400, 3000), (0.0462, 0.1206))
    assert curve.height(1400) == pytest.approx(0.0462)
    assert curve.height(3000) == pytest.approx(0.1206)
    assert curve.height(0) == 0
    assert curve.curvature > 0
    for charge in (700, 1400, 2200, 3000, 4400):
        assert curve.charge(curve.height(charge)) == pytest.approx(charge)


def test_gain_curve_of_a_linear_front_end():
    curve = trim.GainCurve((1400, 3000), (0.028, 0.060))
    assert curve.curvature == pytest.approx(0, abs=1e-15)
    assert curve.charge(0.040) == pytest.approx(2000)
    assert curve.charge(0.080) == pytest.approx(4000)


@pytest.mark.parametrize("charges, heights", [
    ((1400, 3000), (0.06, 0.05)),
    ((1400, 3000), (0.05, 0.05)),
    ((3000, 1400), (0.05, 0.12)),
    ((1400, 3000), (-0.01, 0.05)),
    ((1400,), (0.05,)),
])
def test_gain_curve_refuses_pulses_that_do_not_rise(charges, heights):
    with pytest.raises(trim.TrimError):
        trim.GainCurve(charges, heights)


def test_gain_curve_has_no_charge_below_baseline():
    curve = trim.GainCurve((1400, 3000), (0.028, 0.060))
    with pytest.raises(trim.TrimError):
        curve.charge(-0.001)


def test_trip_charge_adds_the_offset_and_takes_off_the_baseline():
    curve = trim.GainCurve((1400, 3000), (0.028, 0.060))
    assert trim.trip_charge(curve, 0.030, 0.003, 0.001) == pytest.approx(1600)
    assert trim.trip_charge(curve, 0.030, -0.003, 0.001) == pytest.approx(1300)
    assert trim.trip_charge(curve, 0.030, 0.003, -0.001) == pytest.approx(1700)


# offsets at other codes

def follower_difference(gain, imbalance, shaped, threshold):
    return gain * (shaped - threshold) + imbalance


def test_code_offset_recovers_the_trip_of_a_follower_model():
    gain, pair = 0.88, 0.004
    imbalance = {8: -0.002, 3: 0.0095, 12: -0.0111}
    trips = {code: (pair - value) / gain for code, value in imbalance.items()}
    shaped, threshold = 0.651, 0.621
    statics = {code: trim.static_offset(follower_difference(gain, value, shaped, threshold), 0.0, shaped, threshold, gain)
               for code, value in imbalance.items()}
    for code in (3, 12):
        assert trim.code_offset(trips[8], statics[8], statics[code], gain) == pytest.approx(trips[code])
    assert trips[3] < trips[8] < trips[12]


def test_code_offset_refuses_a_gain_that_is_not_positive():
    with pytest.raises(trim.TrimError):
        trim.code_offset(0.001, 0.0, 0.001, 0.0)


# code search

def search(trip_of, target, limit=8):
    trips = {8: trip_of(8)}
    for _ in range(limit):
        code = trim.next_code(trips, target)
        if code is None:
            return trips
        assert code not in trips
        trips[code] = trip_of(code)
    raise AssertionError("the search did not end")


@pytest.mark.parametrize("direction", [1, -1])
@pytest.mark.parametrize("target", [1000, 1234, 1400, 1555, 1790])
def test_search_finds_the_nearest_code_of_a_linear_dac(direction, target):
    def trip_of(code):
        return 1420 + direction * 95 * (code - 8) + 7 * (code % 3)
    trips = search(trip_of, target)
    every = {code: trip_of(code) for code in trim.CODES}
    assert trim.best_code(trips, target) == trim.best_code(every, target)
    assert trim.reachable(trips, target)
    assert len(trips) <= 5


@pytest.mark.parametrize("target, code", [(500, 0), (2400, 15)])
def test_search_past_either_end_stops_there_out_of_range(target, code):
    def trip_of(code):
        return 1400 + 95 * (code - 8)
    trips = search(trip_of, target)
    assert trim.best_code(trips, target) == code
    assert not trim.reachable(trips, target)


def test_reachable_within_half_a_step_past_the_end():
    trips = {14: 2000.0, 15: 2100.0}
    assert trim.reachable(trips, 2149)
    assert not trim.reachable(trips, 2151)
    trips = {0: 700.0, 1: 800.0}
    assert trim.reachable(trips, 651)
    assert not trim.reachable(trips, 649)


def test_best_code_takes_the_nearest_in_either_order():
    assert trim.best_code({5: 1350.0, 6: 1460.0}, 1400) == 5
    assert trim.best_code({5: 1460.0, 6: 1350.0}, 1400) == 6
    with pytest.raises(trim.TrimError):
        trim.best_code({}, 1400)


def test_reachable_needs_a_measured_neighbour():
    with pytest.raises(trim.TrimError):
        trim.reachable({8: 1300.0}, 1400)


# the shared library

@pytest.fixture(scope="module")
def session():
    return ngshared.Session()


def test_session_stops_where_asked_and_follows_a_new_pwl(session):
    session.load(CASES / "rc_step.sp")
    session.run_to(1e-6, tmax=10e-9)
    t, out = session.vector("time"), session.vector("v(out)")
    assert t[-1] == pytest.approx(1e-6)
    assert out[-1] == pytest.approx(1 - math.exp(-1), abs=2e-3)
    with pytest.raises(ValueError):
        session.pwl("vin", [(1e-6, 1.0), (1.001e-6, 0.0)])
    session.pwl("vin", [(1.001e-6, 1.0), (1.002e-6, 0.0)])
    session.run_to(2e-6, tmax=10e-9)
    out = session.vector("v(out)")
    assert out[-1] == pytest.approx((1 - math.exp(-1)) * math.exp(-0.999), abs=2e-3)
    with pytest.raises(ValueError):
        session.run_to(1.5e-6)


def test_session_refuses_a_missing_vector_and_a_broken_deck(session):
    session.load(CASES / "rc_step.sp")
    session.run_to(0.1e-6)
    with pytest.raises(ngshared.SimulationError):
        session.vector("v(nowhere)")
    with pytest.raises(ngshared.SimulationError):
        session.load(CASES / "broken.sp")
        session.run_to(0.1e-6)


def test_pwl_corners_must_be_in_order(session):
    with pytest.raises(ValueError):
        session.pwl("vin", [(2e-6, 0.0), (1e-6, 1.0)])
