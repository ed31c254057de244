"""Devices of a drawn cell, read from Magic's extraction."""

import math
import shlex
from collections import namedtuple
from pathlib import Path

Device = namedtuple("Device", "model x y l w gate terminals")


def read_devices(path):
    """The device records of a .ext file, with the corner, l and w of each gate in um."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    um = None
    devices = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        try:
            words = shlex.split(line)
        except ValueError:
            raise ValueError(f"{path}:{number}: unbalanced quotes") from None
        if not words:
            continue

        # the last scale factor is the length unit in centimicrons
        if words[0] == "scale":
            um = float(words[3]) / 100
        if words[0] != "device":
            continue
        if um is None:
            raise ValueError(f"{path}:{number}: device before the scale line")

        # box, then key=value parameters, substrate and terminals of three words each
        try:
            left, bottom = int(words[3]), int(words[4])
        except (IndexError, ValueError):
            raise ValueError(f"{path}:{number}: no device box") from None
        rest = words[7:]
        parameters = {}
        while rest and "=" in rest[0]:
            key, value = rest.pop(0).split("=", 1)
            parameters[key] = value
        if "l" not in parameters or "w" not in parameters:
            raise ValueError(f"{path}:{number}: device without l and w")
        terminals = rest[1:]
        if len(terminals) < 3 or len(terminals) % 3:
            raise ValueError(f"{path}:{number}: {len(terminals)} terminal fields")
        devices.append(Device(
            model=words[2],
            x=left * um,
            y=bottom * um,
            l=float(parameters["l"]) * um,
            w=float(parameters["w"]) * um,
            gate=terminals[0],
            terminals=terminals[3::3],
        ))
    if not devices:
        raise ValueError(f"{path}: no device records")
    return devices


def select(devices, gate, drain):
    return [device for device in devices if device.gate == gate and drain in device.terminals]


def gate_centroid(devices):
    """Centroid of the gate area in um.

    Magic gives the lower-left corner of each gate, and every gate here is a vertical poly strip, so its
    channel length runs in x.
    """
    if not devices:
        raise ValueError("no devices")
    area = sum(device.l * device.w for device in devices)
    x = sum(device.l * device.w * (device.x + device.l / 2) for device in devices) / area
    y = sum(device.l * device.w * (device.y + device.w / 2) for device in devices) / area
    return x, y


def centroid_offset(devices, first, second):
    """Offsets in x and y, and distance, from the gate centroid of second to that of first.

    Each of first and second is a pair of gate and drain nets.
    """
    groups = []
    for gate, drain in (first, second):
        chosen = select(devices, gate, drain)
        if not chosen:
            raise ValueError(f"no device with gate {gate} and drain {drain}")
        groups.append(chosen)
    (x1, y1), (x2, y2) = (gate_centroid(group) for group in groups)
    return {
        "dx_um": x1 - x2,
        "dy_um": y1 - y2,
        "offset_um": math.hypot(x1 - x2, y1 - y2),
        "first_units": len(groups[0]),
        "second_units": len(groups[1]),
    }


def netlist_units(path, gate, drain):
    """Number of MOS instances in a SPICE netlist with that gate and drain (or source) net."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    count = 0
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].lower().startswith("x") or "=" in words[5]:
            continue
        if words[2] == gate and drain in (words[1], words[3]):
            count += 1
    return count
