"""Model testbench: fits the Verilog-A model from block runs at this corner and compares its 1x trip
with one 1x trip of the whole circuit on transistors.

Block runs, through the header and cells that sign-off gives:
  magnifier (benches/model_magnifier.sp): core and servo, X over 0 to 100 C and VNW 1.2 to 1.8 V
  sense chain (benches/model_chain.sp): mirror and comparators, each flag's trip in sense current
The whole circuit's 1x trip (benches/model_trip.sp) runs beside them; the model's trip at the same
temperature, VNW and reference comes from the compiled model (benches/model_flags.sp).
"""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import lkmon  # noqa: E402
from lkmon import model  # noqa: E402

TEMPERATURES = (0, 25, 50, 75, 100)
WELLS = (1.2, 1.5, 1.8)
MAGNIFIER_REFERENCE = 158e-9
REFERENCE_RANGE = (5e-9, 5e-6)
TIMEOUT = 1500


def compose(template, inputs):
    """A runnable deck: the template's title, sign-off's header and cells, the top level without its
    includes, the inputs, and the template's body with its own cells dropped and its other includes
    written out (ngspice read a .control section in an included file wrongly)."""
    lines = (ROOT / "benches" / template).read_text().splitlines()
    top = [line for line in (ROOT / "spice" / "lkm_top.spice").read_text().splitlines()
           if not line.lower().startswith(".include")]
    text = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}"]
    text += inputs
    for line in lines[1:]:
        if line.lower().startswith(".include"):
            target = line.split()[1]
            if target.endswith("lkm_top.spice"):
                text += top
            elif not target.startswith("../build/"):
                text += (ROOT / "benches" / target).read_text().splitlines()
        else:
            text.append(line)
    return "\n".join(text) + "\n"


def start(name, text):
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / f"{name}.sp").write_text(text)
    log = open(folder / f"{name}.log", "w")
    process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                               stdout=log, stderr=subprocess.STDOUT)
    return name, process, log


def finish(run):
    """The log of a finished run; any error or a non-zero exit ends the testbench."""
    name, process, log = run
    code = process.wait(timeout=TIMEOUT)
    log.close()
    text = (Path(os.environ["SIGNOFF_DIR"]) / f"{name}.log").read_text()
    errors = [line for line in text.splitlines() if line.startswith("Error") or "failed!" in line]
    if code != 0 or errors:
        raise RuntimeError(f"{name}: ngspice exit {code}; " + "; ".join(errors[:5]))
    return text


def rows(text, tag, columns):
    """Numbers of each line that starts with the tag, which must have the given count."""
    found = []
    for line in text.splitlines():
        if line.startswith(tag + " "):
            values = [float(value) for value in line.split()[1:]]
            if len(values) != columns:
                raise ValueError(f"{tag}: {len(values)} numbers in '{line}', not {columns}")
            found.append(values)
    if not found:
        raise ValueError(f"no '{tag}' line")
    return numpy.array(found)


def printed(text, name):
    match = re.search(rf"^{name} = (\S+)$", text, re.MULTILINE)
    if not match:
        raise ValueError(f"no '{name}' in the log")
    return float(match.group(1))


def vector(name, values):
    return f"compose {name} values " + " ".join(f"{value:.6g}" for value in values)


def chain_points(magnifier):
    """Per temperature, up to three references across what the corner can monitor there, from its least
    current (VNW 1.8 V) to its most (VNW 1.2 V), within the pin's range."""
    points = []
    for temperature in TEMPERATURES:
        at = magnifier[numpy.isclose(magnifier[:, 0], temperature)]
        least = at[numpy.isclose(at[:, 1], max(WELLS)), 4][0]
        most = at[numpy.isclose(at[:, 1], min(WELLS)), 4][0]
        low = max(REFERENCE_RANGE[0], least)
        high = min(REFERENCE_RANGE[1], most)
        if low > high:
            continue
        middle = math.sqrt(low * high)
        references = (middle,) if high / low < 1.5 else (low, middle, high)
        points += [(temperature, reference) for reference in references]
    if not points:
        raise RuntimeError("the corner monitors no reference current within the pin's range")
    return points


def show(name, value):
    print(f"{name} = {value:.6g}")


def main():
    corner = {name: float(os.environ[f"SIGNOFF_{name.upper()}"]) for name in ("vdd", "temp", "vnw")}
    folder = Path(os.environ["SIGNOFF_DIR"])

    # whole circuit: one 1x trip at the default code, beside the block runs
    trip_run = start("model_trip", compose("model_trip.sp", [".param code=3"]))

    # magnifier over the grid
    text = finish(start("model_magnifier", compose("model_magnifier.sp", [
        f".param iref={MAGNIFIER_REFERENCE:.6g}", ".control",
        "set temperatures = ( " + " ".join(str(t) for t in TEMPERATURES) + " )",
        "set wells = ( " + " ".join(str(v) for v in WELLS) + " )", ".endc"])))
    magnifier = rows(text, "magnifier", 5)
    surface = model.fit_magnification(magnifier[:, 0], magnifier[:, 1], magnifier[:, 2])
    fitted = model.magnification(surface, magnifier[:, 0], magnifier[:, 1])
    show("magnifier_points", len(magnifier))
    show("magnification_fit_error_pct", 100 * numpy.max(numpy.abs(fitted / magnifier[:, 2] - 1)))

    # sense chain: every point at the default code, then codes 0 and 7 at the middle point
    points = chain_points(magnifier)
    trim_point = points[len(points) // 2]
    temps = [t for t, _ in points] + [trim_point[0]] * 2
    refs = [r for _, r in points] + [trim_point[1]] * 2
    codes = [3] * len(points) + [0, 7]
    text = finish(start("model_chain", compose("model_chain.sp", [
        ".control", f"set supply = {corner['vdd']:g}", vector("temps", temps), vector("refs", refs),
        vector("codes", codes), ".endc"])))
    chain = rows(text, "chain", 9)
    default = chain[:len(points)]
    parameters = {"tc": model.TC, "ts": model.TS, "vc": model.VC, "vs": model.VS, **surface,
                  "ic": model.IC, "us": model.US}
    worst_offset = 0
    for column, (flag, window) in enumerate(model.WINDOWS.items()):
        falling, rising = default[:, 3 + 2 * column], default[:, 4 + 2 * column]
        offsets = model.trip_offset(falling, rising, default[:, 1], window)
        fit = model.fit_offset(default[:, 0], default[:, 1], offsets)
        residual = model.offset(fit, default[:, 0], default[:, 1]) - offsets
        worst_offset = max(worst_offset, numpy.max(numpy.abs(residual)))
        parameters.update({f"d{flag}0": fit[0], f"d{flag}t": fit[1], f"d{flag}u": fit[2], f"d{flag}tu": fit[3]})
        show(f"{flag}_offset_pct", 100 * fit[0])
    show("chain_points", len(default))
    show("offset_fit_error_pct", 100 * worst_offset)
    middle = points.index(trim_point)
    nominal = [math.sqrt(row[5] * row[6]) for row in (chain[middle], chain[-2], chain[-1])]
    parameters["trimstep"] = model.trim_step(nominal[1], nominal[0], nominal[2])
    show("trim_step", parameters["trimstep"])
    (folder / "lkmon_fit.mod").write_text(model.card("lkmon_fit", parameters))
    show("magnification_centre", model.magnification(surface, corner["temp"], corner["vnw"])[0])

    # the transistors' 1x trip: mean in log of the rising and falling trip, and where it happened
    text = finish(trip_run)
    record = lkmon.read_table(folder / "model_trip.txt", ["leak", "nom", "vdd", "vnw"])
    kept = record["scale"] >= lkmon.read_hold(ROOT / "benches" / "hold.inc") - 10e-6
    leak, flag, vnw = record["leak"][kept], record["nom"][kept], record["vnw"][kept]
    rising, falling, transistor = lkmon.ramp_trips(leak, {"nom": flag}, record["vdd"][0])["nom"]
    peak = numpy.argmax(leak)
    well = (numpy.interp(rising, leak[:peak + 1], vnw[:peak + 1])
            + numpy.interp(falling, leak[peak:][::-1], vnw[peak:][::-1])) / 2
    target = printed(text, "target_na") * 1e-9
    reference = printed(text, "iref_na") * 1e-9
    temperature = printed(text, "temperature_c")
    show("target_na", target * 1e9)
    show("trip_temperature_c", temperature)
    show("trip_vnw", well)
    show("transistor_hysteresis_pct", 100 * (rising / falling - 1))

    # the model at that point
    text = finish(start("model_flags", compose("model_flags.sp", [
        f".include {folder / 'lkmon_fit.mod'}", ".control", f"set temperature = {temperature:g}",
        f"set well = {well:.6g}", f"set reference = {reference:.6g}", f"set low = {500 * transistor:.6g}",
        f"set high = {2000 * transistor:.6g}", f"set step = {transistor / 2:.6g}", ".endc"])))
    trips = rows(text, "model", 4)[0]
    show("transistor_trip_na", transistor * 1e9)
    show("model_trip_na", trips[1] * 1e9)
    show("model_magnification", trips[3])
    show("trip_error_pct", 100 * (trips[1] / transistor - 1))


if __name__ == "__main__":
    main()
