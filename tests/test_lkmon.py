from pathlib import Path

import numpy
import pytest

import lkmon

CASES = Path(__file__).parent / "cases"


def subthreshold(volts, current=1e-12, slope=0.09):
    return current * 10 ** (volts / slope)


def test_read_table():
    table = lkmon.read_table(CASES / "wrdata_good.txt", ["leak", "flag"])
    assert list(table["leak"]) == [1e-9, 2e-9, 4e-9]
    assert list(table["flag"]) == [0.0, 1.2, 1.2]
    assert table["scale"][-1] == 2e-6


@pytest.mark.parametrize("name", ["wrdata_truncated.txt", "wrdata_nan.txt", "wrdata_garbled.txt", "wrdata_empty.txt", "missing.txt"])
def test_read_table_refuses_bad_input(name):
    with pytest.raises(ValueError):
        lkmon.read_table(CASES / name, ["leak", "flag"])


def test_magnification():
    assert lkmon.magnification(2e-9, 2e-6) == pytest.approx(1.0)
    assert lkmon.magnification(4e-9, 2e-6) == pytest.approx(2.0)
    with pytest.raises(ValueError):
        lkmon.magnification(1e-9, 0.0)


@pytest.mark.parametrize("window", [(5e-9, 5e-6), (5e-6, 5e-9)])
def test_slope_of_known_currents(window):
    volts = numpy.linspace(0, 0.5, 60)
    replica = subthreshold(volts, 1e-9)
    assert lkmon.slope(replica, replica * 1e-3, window) == pytest.approx(1.0)
    assert lkmon.slope(replica, subthreshold(volts / 2, 4e-9), window) == pytest.approx(0.5)
    assert lkmon.slope(replica, subthreshold(2 * volts, 1e-11), window) == pytest.approx(2.0)


def test_slope_ignores_order_and_needs_points():
    replica = subthreshold(numpy.linspace(0, 0.5, 60), 1e-9)[::-1]
    assert lkmon.slope(replica, replica * 1e-3, (1e-8, 1e-7)) == pytest.approx(1.0)
    with pytest.raises(ValueError):
        lkmon.slope(replica, replica * 1e-3, (1e-3, 1e-2))


def compressed(replica, knee):
    monitored = replica * 1e-3
    top = monitored > knee
    monitored[top] = knee * (monitored[top] / knee) ** 0.68
    return monitored


@pytest.mark.parametrize("window", [(5e-9, 5e-6), (5e-6, 5e-9)])
def test_worst_local_slope_finds_compression(window):
    replica = numpy.logspace(-5, -2, 400)
    monitored = compressed(replica, 2.5e-6)
    assert lkmon.slope(replica, monitored, window) > 0.9
    assert lkmon.worst_local_slope(replica, monitored, window) == pytest.approx(0.68, abs=0.02)


def test_worst_local_slope_picks_either_side():
    replica = numpy.logspace(-5, -2, 400)
    low_bend = replica * 1e-3
    low_bend[low_bend < 2e-8] = 2e-8 * (low_bend[low_bend < 2e-8] / 2e-8) ** 1.5
    assert lkmon.worst_local_slope(replica, low_bend, (5e-9, 5e-6)) == pytest.approx(1.5, abs=0.05)
    with pytest.raises(ValueError):
        lkmon.worst_local_slope(replica, low_bend, (1e-8, 1.5e-8))


def test_crossings_and_directions():
    x = numpy.linspace(0, 4, 401)
    y = numpy.sin(numpy.pi * x / 2)
    places, directions = lkmon.crossings(x, y, 0.5)
    assert places == pytest.approx([1 / 3, 5 / 3], abs=1e-3)
    assert directions == [1, -1]
    with pytest.raises(ValueError):
        lkmon.crossings(x, y[:-1], 0.5)
    with pytest.raises(ValueError):
        lkmon.crossings(x, numpy.where(x > 2, numpy.nan, y), 0.5)


def test_trip_point_on_a_swept_trace():
    leak = numpy.linspace(1e-9, 1e-8, 91)
    flag = numpy.where(leak > 5e-9, 1.2, 0.0)
    assert lkmon.trip_point(leak, flag, 1.2, +1) == pytest.approx(5e-9, rel=0.02)
    with pytest.raises(ValueError):
        lkmon.trip_point(leak, flag, 1.2, -1)
    bouncing = numpy.where((leak > 5e-9) & (leak < 6e-9) | (leak > 7e-9), 1.2, 0.0)
    with pytest.raises(ValueError):
        lkmon.trip_point(leak, bouncing, 1.2, +1)


def test_trip_errors():
    errors = lkmon.trip_errors(13e-9, 10e-9, 7.5e-9, 5e-9)
    assert errors["nom_error_pct"] == pytest.approx(100.0)
    assert errors["hi_error_pct"] == pytest.approx(100.0)
    assert errors["lo_ratio_error_pct"] == pytest.approx(0.0)
    errors = lkmon.trip_errors(1.3e-9, 1e-9, 0.6e-9, 1e-9)
    assert errors["lo_ratio_error_pct"] == pytest.approx(-20.0)
    assert errors["hi_ratio_error_pct"] == pytest.approx(0.0)


def edge(t, at, rising, vdd=1.2):
    return vdd / (1 + numpy.exp(-(t - at) / 0.1e-6 * (1 if rising else -1)))


@pytest.mark.parametrize("late", ["hi", "lo"])
def test_settle_time_takes_the_latest_flag(late):
    t = numpy.linspace(0, 100e-6, 2001)
    times = {"hi": 12e-6, "nom": 15e-6, "lo": 12e-6}
    times[late] = 30e-6
    flags = {name: edge(t, at, True) for name, at in times.items()}
    assert lkmon.settle_time(t, flags, 10e-6, 1.2) == pytest.approx(20e-6, abs=0.1e-6)


def test_settle_time_refuses_a_still_flag_or_no_rail():
    t = numpy.linspace(0, 100e-6, 2001)
    still = {"hi": edge(t, 20e-6, True), "nom": numpy.zeros_like(t), "lo": edge(t, 20e-6, True)}
    with pytest.raises(ValueError):
        lkmon.settle_time(t, still, 10e-6, 1.2)
    middle = {"nom": edge(t, 20e-6, True) * 0 + 0.6}
    with pytest.raises(ValueError):
        lkmon.settle_time(t, middle, 10e-6, 1.2)
    before = {"nom": edge(t, 5e-6, True)}
    with pytest.raises(ValueError):
        lkmon.settle_time(t, before, 10e-6, 1.2)


def test_mean_over():
    t = numpy.linspace(0, 10e-6, 101)
    y = 2e-6 + 1e-6 * (t > 5e-6)
    assert lkmon.mean_over(t, y, 6e-6, 10e-6) == pytest.approx(3e-6)
    assert lkmon.mean_over(t, y, 10e-6, 6e-6) == pytest.approx(3e-6)
    assert lkmon.mean_over(t, t, 0, 10e-6) == pytest.approx(5e-6)
    with pytest.raises(ValueError):
        lkmon.mean_over(t, y, 5e-6, 20e-6)


def test_flag_errors():
    leak = numpy.logspace(-9, -8, 101)
    targets = {"nom": 3e-9, "hi": 4e-9}
    right = {name: numpy.where(leak > target, 1.2, 0.0) for name, target in targets.items()}
    assert lkmon.flag_errors(leak, right, targets, 0.35, vdd=1.2) == 0
    swapped = {name: 1.2 - trace for name, trace in right.items()}
    assert lkmon.flag_errors(leak, swapped, targets, 0.35, vdd=1.2) > 50
    doubled = {name: numpy.where(leak > 2 * targets[name], 1.2, 0.0) for name in targets}
    assert lkmon.flag_errors(leak, doubled, targets, 0.35, vdd=1.2) > 0


def hysteretic_flag(leakage, rising, falling, vdd=1.2):
    state, trace = False, []
    for value in leakage:
        state = value > rising if not state else value > falling
        trace.append(vdd if state else 0.0)
    return numpy.array(trace)


@pytest.mark.parametrize("up_first", [True, False])
def test_ramp_trips_in_both_orders(up_first):
    rise = numpy.logspace(numpy.log10(2e-9), numpy.log10(10e-9), 400)
    leakage = numpy.concatenate([rise, rise[::-1]] if up_first else [rise[::-1], rise])
    flags = {"nom": hysteretic_flag(leakage, 5.2e-9, 4.8e-9), "hi": hysteretic_flag(leakage, 6.6e-9, 6.4e-9)}
    trips = lkmon.ramp_trips(leakage, flags, 1.2)
    assert trips["nom"][0] == pytest.approx(5.2e-9, rel=0.01)
    assert trips["nom"][1] == pytest.approx(4.8e-9, rel=0.01)
    assert trips["nom"][2] == pytest.approx(numpy.sqrt(5.2e-9 * 4.8e-9), rel=0.01)
    assert trips["hi"][2] == pytest.approx(6.5e-9, rel=0.01)


def test_ramp_trips_refuses_a_missing_or_swapped_edge():
    rise = numpy.logspace(numpy.log10(2e-9), numpy.log10(10e-9), 400)
    leakage = numpy.concatenate([rise, rise[::-1]])
    with pytest.raises(ValueError):
        lkmon.ramp_trips(leakage, {"hi": hysteretic_flag(leakage, 20e-9, 19e-9)}, 1.2)
    with pytest.raises(ValueError):
        lkmon.ramp_trips(leakage, {"nom": 1.2 - hysteretic_flag(leakage, 5.2e-9, 4.8e-9)}, 1.2)
    with pytest.raises(ValueError):
        lkmon.ramp_trips(rise, {"nom": hysteretic_flag(rise, 5.2e-9, 4.8e-9)}, 1.2)


@pytest.mark.parametrize("sign", [+1, -1])
def test_time_within_an_exponential(sign):
    t = numpy.linspace(0, 100e-6, 20001)
    tau = 5e-6
    y = 5e-9 * (1 + sign * numpy.exp(-numpy.clip(t - 10e-6, 0, None) / tau) * (t >= 10e-6))
    expected = tau * numpy.log(1 / 0.03)
    assert lkmon.time_within(t, y, 10e-6, 100e-6, 0.03) == pytest.approx(expected, rel=0.01)
    assert lkmon.time_within(t, y, 10e-6, 100e-6, 0.06) == pytest.approx(tau * numpy.log(1 / 0.06), rel=0.01)


def test_time_within_refuses_an_unsettled_or_short_record():
    t = numpy.linspace(0, 10e-6, 101)
    with pytest.raises(ValueError):
        lkmon.time_within(t, numpy.where(t < 9.95e-6, 1.0, 2.0), 0, 10e-6, 0.03)
    with pytest.raises(ValueError):
        lkmon.time_within(t, t * 0 + 1, 5e-6, 20e-6, 0.03)


@pytest.mark.parametrize("rising", [True, False])
def test_servo_charge_of_a_decaying_vg_error(rising):
    # vg 1 mV off its final value (S = 100 mV), decaying with 2 us, on a 5 nA copy:
    # the copy is 10 ** (-0.01) of its final value, so the error is 2.3% of 5 nA for about 2 us
    t = numpy.linspace(0, 100e-6, 20001)
    offset = 1e-3 * numpy.exp(-t / 2e-6) * (1 if rising else -1)
    vg = 1.1 + offset
    copy = 5e-9 * 10 ** (-offset / 0.1)
    expected = 5e-9 * (1 - 10 ** -0.01) * 2e-6
    assert lkmon.servo_charge(t, vg, copy, 1.2, 0, 100e-6, rising) == pytest.approx(expected, rel=0.02)
    # the same error helps a flag moving the other way
    assert lkmon.servo_charge(t, vg, copy, 1.2, 0, 100e-6, not rising) == 0


def test_servo_charge_refuses_a_bad_record():
    t = numpy.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        lkmon.servo_charge(t, t * 0 + 1.1, t[:5], 1.2, 0, 1e-6, True)
    with pytest.raises(ValueError):
        lkmon.servo_charge(t, t * 0 + 1.1, t * 0 + 1e-9, 1.2, 0, 2e-6, True)
    with pytest.raises(ValueError):
        lkmon.servo_charge(t, t * 0 + 1.3, t * 0 + 1e-9, 1.2, 0, 1e-6, True)


def test_read_hold(tmp_path):
    hold = tmp_path / "hold.inc"
    hold.write_text("* hold\n.control\nset hold = 400u\n.endc\n")
    assert lkmon.read_hold(hold) == pytest.approx(400e-6)
    assert lkmon.read_hold(Path(__file__).parent.parent / "benches" / "hold.inc") > 0


@pytest.mark.parametrize("text", ["set hold = 400u\nset hold = 300u\n", "* no hold\n", "set hold = fourhundred\n"])
def test_read_hold_refuses_a_missing_or_doubled_value(tmp_path, text):
    hold = tmp_path / "hold.inc"
    hold.write_text(text)
    with pytest.raises(ValueError):
        lkmon.read_hold(hold)
    with pytest.raises(ValueError):
        lkmon.read_hold(tmp_path / "missing.inc")
