"""The model over the whole temperature-by-VNW grid at each corner (make sweep).

Reads the card that the model testbench fitted at each corner (build/signoff/lkmon.sim.model),
runs benches/model_sweep.sp with it, and writes build/sweep/model_grid.csv, every value from the
Verilog-A model.
"""

import csv
import re
import subprocess
import sys
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import lkmon  # noqa: E402

CORNERS = ("typical", "slow", "fast")
TEMPERATURES = numpy.arange(0, 101, 5)
WELLS = numpy.round(numpy.arange(1.2, 1.8001, 0.05), 3)
REFERENCE = 158e-9
COLUMNS = ["x", "trip_hi", "trip_nom", "trip_lo"]


def corner_vdd(header):
    match = re.search(r"^\.param vdd=(\S+)$", header.read_text(), re.MULTILINE)
    if not match:
        raise ValueError(f"{header}: no vdd")
    return float(match.group(1))


def sweep(runs, corner, out):
    run = runs / corner
    card, header = run / "lkmon_fit.mod", run / "header.spice"
    if not card.is_file():
        raise FileNotFoundError(f"{card}: run the model testbench at {corner} first")
    folder = out / corner
    folder.mkdir(parents=True, exist_ok=True)
    lines = (ROOT / "benches" / "model_sweep.sp").read_text().splitlines()
    deck = [lines[0], ".control", f"pre_osdi {ROOT / 'build' / 'lkmon.osdi'}", ".endc",
            f".param vdd={corner_vdd(header):g}", f".param iref={REFERENCE:g}", card.read_text(), *lines[1:]]
    (folder / "sweep.sp").write_text("\n".join(deck) + "\n")
    with open(folder / "sweep.log", "w") as log:
        subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                       stdin=subprocess.DEVNULL, check=True, timeout=600)
    table = lkmon.read_table(folder / "sweep.txt", COLUMNS)
    if table["x"].size != TEMPERATURES.size * WELLS.size:
        raise ValueError(f"{corner}: {table['x'].size} points, not {TEMPERATURES.size * WELLS.size}")
    # ngspice sweeps temperature inside VNW
    temps = numpy.tile(TEMPERATURES, WELLS.size)
    wells = numpy.repeat(WELLS, TEMPERATURES.size)
    if not numpy.allclose(table["scale"], temps):
        raise ValueError(f"{corner}: the temperatures are not the grid's")
    return [[corner, t, v, *(table[name][k] for name in COLUMNS)] for k, (t, v) in enumerate(zip(temps, wells))]


def main():
    # the model testbench's run folders: those of make sweep, or of a sign-off run given as the argument
    runs = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build" / "signoff" / "lkmon.sim.model" / "spec" / "model"
    out = ROOT / "build" / "sweep"
    rows = []
    for corner in CORNERS:
        rows += sweep(runs, corner, out)
    with open(out / "model_grid.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["# Verilog-A model (model/lkmon.va) with the card fitted at each corner; "
                         f"trip leakages are replica leakages at IREF {REFERENCE * 1e9:g} nA, default trim code"])
        writer.writerow(["corner", "temp_c", "vnw_v", "magnification", "trip_hi_a", "trip_nom_a", "trip_lo_a"])
        writer.writerows(rows)
    for corner in CORNERS:
        x = numpy.array([row[3] for row in rows if row[0] == corner])
        print(f"{corner}: magnification {x.min():.4f} to {x.max():.4f} over {x.size} points (model)")


if __name__ == "__main__":
    main()
