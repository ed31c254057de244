"""Area of each block (make area): the drawn core from its GDS, the other blocks estimated.

Each MOS of a schematic netlist is given the footprint of the core's drawn islands:
ng fingers at a pitch of L + 0.38 um plus 0.30 um of island ends, by W/ng plus 0.55 um of
gate contact row and diffusion ends; each MIM capacitor its plate plus 0.5 um on every side.
The estimate of a block is its footprints times the ratio of the core's drawn area to the
footprints of the core's own devices, which carries the wiring, wells and dummies.
"""

import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
BLOCKS = ("lkm_core", "lkm_servo", "lkm_mirror", "lkm_comp")
# the top level's instances of each block
COUNT = {"lkm_core": 1, "lkm_servo": 1, "lkm_mirror": 1, "lkm_comp": 3}


def value(text, name):
    match = re.search(rf"\b{name}=([0-9.eE+-]+)(u|n|p)?", text)
    if not match:
        raise ValueError(f"no {name} in '{text.strip()}'")
    scale = {"u": 1.0, "n": 1e-3, "p": 1e-6, None: 1e6}[match.group(2)]
    return float(match.group(1)) * scale


def footprints(netlist):
    """(devices, gate area, footprint) in um2 of the MOS and MIM devices of a netlist."""
    devices, gates, total = 0, 0.0, 0.0
    for line in netlist.read_text().splitlines():
        if not line.upper().startswith("X"):
            continue
        if re.search(r"\bsg13_(lv|hv)_(n|p)mos\b", line):
            w, l = value(line, "w"), value(line, "l")
            match = re.search(r"\bng=(\d+)\b", line)
            fingers = int(match.group(1)) if match else 1
            gates += w * l
            total += (fingers * (l + 0.38) + 0.30) * (w / fingers + 0.55)
            devices += 1
        elif re.search(r"\bcap_cmim\b", line):
            w, l = value(line, "w"), value(line, "l")
            gates += w * l
            total += (w + 1.0) * (l + 1.0)
            devices += 1
    if devices == 0:
        raise ValueError(f"{netlist}: no device")
    return devices, gates, total


def drawn_area(gds):
    layout = db.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    return box.width() * box.height()


def main():
    build = Path(sys.argv[1]) if len(sys.argv) > 1 else ROOT / "build"
    core_area = drawn_area(build / "lkm_core.gds")
    blocks = {block: footprints(build / f"{block}.spice") for block in BLOCKS}
    factor = core_area / blocks["lkm_core"][2]
    print(f"core drawn {core_area:.1f} um2, its devices' footprints {blocks['lkm_core'][2]:.1f} um2, "
          f"factor {factor:.2f}")
    total = 0.0
    print("| Block | Instances | Devices each | Gate and plate area each (um2) | Area (um2) | Source |")
    print("|---|---|---|---|---|---|")
    for block in BLOCKS:
        devices, gates, footprint = blocks[block]
        area = core_area if block == "lkm_core" else COUNT[block] * footprint * factor
        source = "drawn (GDS)" if block == "lkm_core" else "estimate"
        total += area
        print(f"| {block} | {COUNT[block]} | {devices} | {gates:.1f} | {area:.0f} | {source} |")
    print(f"| total | | | | {total:.0f} | drawn core and estimates |")


if __name__ == "__main__":
    main()
