import math
import re
import sys
from pathlib import Path

from lna_measure import FREQ_TOL, MeasureError, main, read_text

BOLTZMANN = 1.380649e-23
T0 = 290.0
RS = 50.0
SPOT = 5.5e9
TOP = 8
SUM_TOL = 0.01
PREFIX = "onoise_"
TOTALS = ("frequency", "inoise_spectrum", "onoise_spectrum")
CELLS = "cells.spice"
EXTRACTED = re.compile(r"x\d+$")


def read_print(path):
    """Lines `NAME = VALUE` from ngspice's `print all` of a one-point noise1 plot.

    Names of partial contributions may hold spaces and may repeat, so only the
    value lines are checked here and repeats are judged later.
    """
    values = []
    for number, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, text = line.rpartition(" = ")
        name = name.strip()
        if not equals or not name:
            raise MeasureError(f"{path}, line {number}: not a `name = value` line: {line.strip()!r}")
        if "," in text:
            raise MeasureError(f"{path}, line {number}: {name} is complex, so this is not a noise plot")
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"{path}, line {number}: {text.strip()!r} is not a number") from None
        if not math.isfinite(value):
            raise MeasureError(f"{path}, line {number}: {name} is not a finite number")
        values.append((name, value))
    return values


def device_totals(values, path="the table"):
    """Output noise of each device, leaving out the parts that ngspice lists beside it."""
    names = {name for name, _ in values}
    totals = {}
    for name, value in values:
        if not name.startswith(PREFIX) or name in TOTALS:
            continue
        # a part is named as its device followed by _ or a space
        cut = [i for i, char in enumerate(name) if char in "_ " and i > len(PREFIX)]
        if any(name[:i] in names for i in cut):
            continue
        device = name[len(PREFIX):]
        if device in totals:
            raise MeasureError(f"{path}: device {device} is listed twice")
        if value < 0:
            raise MeasureError(f"{path}: device {device} has negative noise {value}")
        totals[device] = value
    if not totals:
        raise MeasureError(f"{path}: no device contributions (run noise with a summary every point)")
    return totals


def extracted_devices(path):
    """Devices of an extracted cell in signoff's cells.spice, by lowercase instance name.

    Magic only numbers the instances, so each is named by its model and the nets of
    its terminals, the last (bulk or substrate) left out: X334 xpair_vc1 b1 e1 vss
    npn13g2 becomes npn13g2.xpair_vc1.b1.e1, and repeated instances share that name.
    """
    devices = {}
    inside = False
    for line in read_text(path).splitlines():
        words = line.lower().split()
        if not words:
            continue
        if words[0] == ".subckt":
            inside = True
        elif words[0] == ".ends":
            inside = False
        elif inside and EXTRACTED.match(words[0]):
            terms = [word for word in words[1:] if "=" not in word]
            if len(terms) < 3:
                raise MeasureError(f"{path}: instance {words[0]} has no model and nets: {line.strip()!r}")
            model, nets = terms[-1], terms[:-1]
            if len(nets) > 2:
                nets = nets[:-1]
            name = ".".join([model, *nets])
            if devices.get(words[0], name) != name:
                raise MeasureError(f"{path}: {words[0]} stands for two devices, {devices[words[0]]} and {name}")
            devices[words[0]] = name
    return devices


def group_of(device, extracted=None):
    """The instance that holds a device, with the index of repeated instances dropped.

    q.xlna.xcore.xpair.xq1_3.qnpn13g2 -> core.pair.q1 and r.xlna.xlg.r1 -> lg. A device
    of the testbench itself keeps its own name. A device of an extracted cell, whose
    instance is only numbered, takes its name from extracted (see extracted_devices).
    """
    path = device.split(".")
    if len(path) > 1 and len(path[0]) == 1:
        path = path[1:]
    numbered = [i for i, part in enumerate(path) if EXTRACTED.match(part)]
    if numbered:
        name = path[numbered[0]]
        if extracted is None or name not in extracted:
            raise MeasureError(f"{device} belongs to an extracted cell whose netlist does not list {name}")
        path = path[: numbered[0]] + [extracted[name]]
    else:
        instances = [i for i, part in enumerate(path) if part.startswith("x")]
        if not instances:
            return device
        path = path[: instances[-1] + 1]
        path[-1] = re.sub(r"_\d+$", "", path[-1])
    if path[0] == "xlna" and len(path) > 1:
        path = path[1:]
    return ".".join(part[1:] if part.startswith("x") else part for part in path)


def shares(values, path="the table", extracted=None):
    table = {}
    for name, value in values:
        if name in TOTALS:
            if name in table and table[name] != value:
                raise MeasureError(f"{path}: {name} is given twice")
            table[name] = value
    missing = [name for name in TOTALS if name not in table]
    if missing:
        raise MeasureError(f"{path}: no {', '.join(missing)}")
    if abs(table["frequency"] - SPOT) > FREQ_TOL:
        raise MeasureError(f"{path}: the point is at {table['frequency']:g} Hz, not {SPOT:g} Hz")
    inoise, onoise = table["inoise_spectrum"], table["onoise_spectrum"]
    if inoise <= 0 or onoise <= 0:
        raise MeasureError(f"{path}: the total noise is zero or negative")

    totals = device_totals(values, path)
    listed = math.fsum(value**2 for value in totals.values())
    if abs(listed / onoise**2 - 1) > SUM_TOL:
        raise MeasureError(
            f"{path}: the devices add up to {listed / onoise**2:.4f} of the output noise power, not 1"
        )

    # F - 1 of each device: its output noise referred through the gain, over 4 k T0 Rs
    gain_squared = (onoise / inoise) ** 2
    reference = 4 * BOLTZMANN * T0 * RS
    groups = {}
    for device, value in totals.items():
        group = group_of(device, extracted)
        groups[group] = groups.get(group, 0.0) + value**2 / gain_squared / reference
    return inoise**2 / reference, groups


def figure_name(group):
    return "share_" + re.sub(r"\W", "_", group)


def figures(values, path="the table", top=TOP, extracted=None):
    f_minus_1, groups = shares(values, path, extracted)
    ranked = sorted(groups.items(), key=lambda item: item[1], reverse=True)
    result = {"f_minus_1": f_minus_1, "nf_5g5_db": 10 * math.log10(1 + f_minus_1)}
    for group, share in ranked[:top]:
        result[figure_name(group)] = share
    result["share_rest"] = math.fsum(share for _, share in ranked[top:])
    return result


def measure(path):
    """Figures of a noise_share.txt. The cells.spice beside it names the devices of an extracted cell."""
    cells = Path(path).parent / CELLS
    extracted = extracted_devices(cells) if cells.exists() else None
    return figures(read_print(path), path, extracted=extracted)


if __name__ == "__main__":
    sys.exit(main(measure, "noise_share.txt"))
