import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from lkmon import layout  # noqa: E402

M1 = ("vg", "vd1")
M2 = ("VDD", "vd2")


def extract(gds, cell, folder):
    script = folder / "centroid.tcl"
    script.write_text(f"gds read {gds}\nload {cell}\nextract all\nquit -noprompt\n")
    rcfile = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc"
    result = folder / f"{cell}.ext"
    result.unlink(missing_ok=True)
    with open(folder / "centroid.magic.log", "w") as log:
        subprocess.run(
            ["magic", "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
            cwd=folder, stdin=subprocess.DEVNULL, stdout=log, stderr=subprocess.STDOUT, check=True, timeout=600,
        )
    if not result.is_file():
        raise RuntimeError(f"magic wrote no {result.name}")
    return result


def main():
    gds, cell = Path(sys.argv[1]).resolve(), sys.argv[2]
    if not gds.is_file():
        raise RuntimeError(f"{gds}: no such file")
    folder = Path(os.environ["SIGNOFF_DIR"])
    offset = layout.centroid_offset(layout.read_devices(extract(gds, cell, folder)), M1, M2)

    # refuse a GDS other than the one that sign-off extracted
    netlist = os.environ["SIGNOFF_NETLIST"]
    for name, nets, units in (("M1", M1, offset["first_units"]), ("M2", M2, offset["second_units"])):
        listed = layout.netlist_units(netlist, *nets)
        if listed != units:
            raise RuntimeError(f"{units} {name} units in {gds.name}, {listed} in {netlist}")

    print(f"m1_units = {offset['first_units']}")
    print(f"m2_units = {offset['second_units']}")
    for name in ("dx_um", "dy_um", "offset_um"):
        print(f"{name} = {offset[name]:.4f}")


if __name__ == "__main__":
    main()
