import math
import os
import sys
from pathlib import Path

import numpy

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import lkmon  # noqa: E402

FLAGS = ("hi", "nom", "lo")

# every ramp and step starts at the end of the start-up hold after enable, once the servo has started
HOLD = lkmon.read_hold(Path(__file__).resolve().parent / "hold.inc")
RAMP_START = HOLD - 10e-6
WINDOWS = {"hi": 1.3, "nom": 1.0, "lo": 0.75}


def table(name, names):
    return lkmon.read_table(os.path.join(os.environ["SIGNOFF_DIR"], name), names)


def after(record, start):
    kept = record["scale"] >= start
    if not kept.any():
        raise ValueError(f"the record ends before {start * 1e6:g} us")
    return {name: values[kept] for name, values in record.items()}


def show(name, value):
    print(f"{name} = {value:.6g}")


def ramp_trips(record, vdd):
    """Each flag's trip as the mean in log of its rising and falling trip, with the hysteresis shown."""
    trips = lkmon.ramp_trips(record["leak"], {flag: record[flag] for flag in FLAGS}, vdd)
    for flag, (rising, falling, _) in trips.items():
        show(f"{flag}_hysteresis_pct", 100 * (rising / falling - 1))
    return {flag: mean for flag, (_, _, mean) in trips.items()}


def trip():
    record = after(table("trip.txt", ["leak", "target", *FLAGS, "vdd"]), RAMP_START)
    trips = ramp_trips(record, record["vdd"][0])
    for name, value in lkmon.trip_errors(trips["hi"], trips["nom"], trips["lo"], record["target"][0]).items():
        show(name, value)


def trim():
    """The 1x trip of the model testbench's ramp deck, run alone at one trim code."""
    record = after(table("model_trip.txt", ["leak", "nom", "vdd", "vnw"]), RAMP_START)
    rising, falling, mean = lkmon.ramp_trips(record["leak"], {"nom": record["nom"]}, record["vdd"][0])["nom"]
    show("nom_hysteresis_pct", 100 * (rising / falling - 1))
    show("nom_trip_na", mean * 1e9)


SERVO_NODES = ["vg", "d1", "d2", "o"]


def servo_response(record, edges, vdd):
    """Each flag's opposing charge after each edge, and the travel of the servo's nodes.

    The charge is the servo's error against each flag's overdrive (lkmon.servo_charge); a
    travel is the span of a node from the edge to the end of its window, and the change of
    vg is its final value against the one before the edge.
    """
    time = record["scale"]
    for name, start, end, rising in edges:
        for flag in FLAGS:
            charge = lkmon.servo_charge(time, record["vg"], record[f"copy{flag}"], vdd, start, end, rising)
            show(f"{flag}_charge_{name}_fc", 1e15 * charge)
        inside = (time >= start) & (time <= end)
        for node, trace in (("d1", record["d1"]), ("d2", record["d2"]), ("o_d2", record["o"] - record["d2"]), ("o", record["o"])):
            show(f"{node}_travel_{name}_mv", 1e3 * (trace[inside].max() - trace[inside].min()))
        before = numpy.interp(start - 1e-6, time, record["vg"])
        show(f"vg_change_{name}_mv", 1e3 * (numpy.interp(end, time, record["vg"]) - before))


def settle():
    sweep = after(table("settle_sweep.txt", ["leak", *FLAGS, "vdd"]), RAMP_START)
    step = table("settle_step.txt", ["leak", *FLAGS, "vdd", *SERVO_NODES, *(f"copy{flag}" for flag in FLAGS)])
    vdd = sweep["vdd"][0]
    trips = ramp_trips(sweep, vdd)
    time = step["scale"]
    high = numpy.interp(HOLD + 90e-6, time, step["leak"])
    low = numpy.interp(HOLD + 190e-6, time, step["leak"])
    for flag in FLAGS:
        show(f"{flag}_overdrive_up_pct", 100 * (high / trips[flag] - 1))
        show(f"{flag}_overdrive_down_pct", 100 * (1 - low / trips[flag]))
    for moment in (HOLD - 1e-6, HOLD + 99e-6, HOLD + 199e-6):
        show(f"vg_at_{moment * 1e6:.0f}us", numpy.interp(moment, time, step["vg"]))

    servo_response(step, (("up", HOLD, HOLD + 100e-6, True), ("down", HOLD + 100e-6, time[-1], False)), vdd)

    # every flag must move on both edges, so each is required in turn
    worst = 0
    for start, end in ((HOLD, HOLD + 100e-6), (HOLD + 100e-6, time[-1])):
        inside = time <= end
        flags = {flag: step[flag][inside] for flag in FLAGS}
        for flag in FLAGS:
            worst = max(worst, lkmon.settle_time(time[inside], flags, start, vdd, required=flag))
    show("settle_us", worst * 1e6)


def function():
    # the run at a 5 uA target is written only where the corner reaches it, and the deck says so
    names = ["function.txt"]
    if os.path.exists(os.path.join(os.environ["SIGNOFF_DIR"], "function_top.txt")):
        names.append("function_top.txt")
    for name in names:
        record = after(table(name, ["leak", "target", *FLAGS, "vdd"]), RAMP_START)
        target = record["target"][0]
        flags = {flag: record[flag] for flag in FLAGS}
        targets = {flag: WINDOWS[flag] * target for flag in FLAGS}
        show("errors", lkmon.flag_errors(record["leak"], flags, targets, 0.35, vdd=record["vdd"][0]))
        show("function_target_na", target * 1e9)


def valid(prefix, start):
    """Time from start until the flags rest at their expected rails and the servo is within 1%."""
    latest = 0
    for case, expected in (("low", 0), ("high", 1)):
        record = table(f"{prefix}_{case}.txt", ["servo", *FLAGS, "vdd"])
        time, vdd = record["scale"], record["vdd"][-1]
        begin = start(time, record["vdd"])
        for flag in FLAGS:
            if abs(record[flag][-1] - expected * vdd) > 0.1 * vdd:
                raise ValueError(f"{flag} ends at {record[flag][-1]:.3f} V with the leakage at the {case} point")
        flags = {flag: record[flag] for flag in FLAGS}
        moved = [flag for flag in FLAGS if any(at > begin for at, _ in zip(*lkmon.crossings(time, record[flag], vdd / 2)))]
        if moved:
            latest = max(latest, lkmon.settle_time(time, flags, begin, vdd, required=moved[0]))
        servo = record["servo"] / record["servo"][-1]
        for level in (0.99, 1.01):
            at, _ = lkmon.crossings(time, servo, level)
            later = [moment - begin for moment in at if moment > begin]
            latest = max([latest, *later])
    return latest


def startup():
    show("time_us", 1e6 * valid("startup", lambda time, vdd: 10e-6))


def ramp():
    def supply_up(time, vdd):
        at, direction = lkmon.crossings(time, vdd, 0.9 * vdd[-1])
        return at[list(direction).index(1)]

    show("valid_us", 1e6 * valid("ramp", supply_up))


def wellstep():
    record = table("wellstep.txt", ["monitored", "leak", "vg", "vdd", "d1", "d2", "o", *(f"copy{flag}" for flag in FLAGS)])
    time = record["scale"]
    for name, start, stop in (("up", HOLD, HOLD + 200e-6), ("down", HOLD + 200e-6, time[-1])):
        show(f"within_3pct_{name}_us", 1e6 * lkmon.time_within(time, record["monitored"], start, stop, 0.03))
    servo_response(record, (("up", HOLD, HOLD + 200e-6, True), ("down", HOLD + 200e-6, time[-1], False)), record["vdd"][0])


def coldstart():
    record = table("coldstart.txt", ["servo", "leak", "vg"])
    time = record["scale"]
    show("monitored_pa", 1e12 * record["servo"][-1])
    show("magnification", record["servo"][-1] / record["leak"][-1])
    show("vg_end", record["vg"][-1])
    show("cold_start_us", 1e6 * lkmon.time_within(time, record["servo"], 10e-6, time[-1], 0.01))


def slope():
    names = ["leak", "monitored"]
    traces = [table(f"slope_{vnw}.txt", names) for vnw in ("12", "15", "18")]
    leak = numpy.concatenate([trace["leak"] for trace in traces])
    monitored = numpy.concatenate([trace["monitored"] for trace in traces])
    low, high = lkmon.span(monitored)
    show("low_na", low * 1e9)
    show("top_na", high * 1e9)
    window = (max(low, 5e-9), min(high, 5e-6))
    show("slope", lkmon.slope(leak, monitored, window))
    for trace in traces:
        inside = (max(window[0], trace["monitored"].min()), min(window[1], trace["monitored"].max()))
        if math.log10(inside[1] / inside[0]) >= 1 / 3:
            show("slope", lkmon.worst_local_slope(trace["leak"], trace["monitored"], inside))


if __name__ == "__main__":
    {"trip": trip, "settle": settle, "function": function, "startup": startup, "ramp": ramp, "slope": slope, "wellstep": wellstep, "coldstart": coldstart, "trim": trim}[sys.argv[1]]()
