"""Per-device output noise of an ngspice .noise run, summed into contributor groups.

ngspice prints, for a .noise run with one summary point, each device's output noise density
(onoise_DEVICE, V/rtHz) and its parts (onoise_DEVICE_idid, ..._thermal, ..._flicker, ...) beside the
total (onoise_spectrum).  read_print() keeps the device totals only (the names that other names
extend by '_'), and holds their power sum to the printed total; groups() sums their powers by
the first pattern that a device's name matches.
"""

import math
import re


class NoisePrintError(ValueError):
    """Missing, garbled or inconsistent noise print."""


def read_print(path, tolerance=0.01):
    """{device: density V/rtHz} from `print all > path` after .noise; raises when the devices' power sum
    departs from onoise_spectrum by more than tolerance (relative, in power)."""
    try:
        text = open(path).read()
    except OSError as err:
        raise NoisePrintError(f"{path}: {err}") from err
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        name, sep, value = line.partition(" = ")
        if not sep:
            raise NoisePrintError(f"{path}: unparsed line {line!r}")
        try:
            values[name.strip()] = float(value)
        except ValueError as err:
            raise NoisePrintError(f"{path}: unparsed value in {line!r}") from err
    if "onoise_spectrum" not in values:
        raise NoisePrintError(f"{path}: no onoise_spectrum")
    names = [n[len("onoise_"):] for n in values if n.startswith("onoise_") and n != "onoise_spectrum"]
    # a device total is a name that another name extends by '_': every prefix of a name up to one of its '_'
    extended = {m[:i] for m in names for i, c in enumerate(m) if c == "_"}
    devices = {n: values["onoise_" + n] for n in names if n in extended}
    if not devices:
        raise NoisePrintError(f"{path}: no device contributions")
    if any(not math.isfinite(v) or v < 0 for v in devices.values()):
        raise NoisePrintError(f"{path}: a device density is negative or not finite")
    total = values["onoise_spectrum"] ** 2
    summed = sum(v ** 2 for v in devices.values())
    if total <= 0 or abs(summed / total - 1) > tolerance:
        raise NoisePrintError(f"{path}: devices sum to {summed:.4g} V^2/Hz against a total of {total:.4g}")
    return devices


def groups(devices, patterns):
    """{group: power density V^2/Hz}: each device's power goes to the first (group, regex) of patterns that
    its name matches (re.search, case-insensitive); a device that matches none goes to 'other'."""
    compiled = [(group, re.compile(rx, re.IGNORECASE)) for group, rx in patterns]
    out = {group: 0.0 for group, _ in patterns}
    out["other"] = 0.0
    for name, density in devices.items():
        group = next((g for g, rx in compiled if rx.search(name)), "other")
        out[group] += density ** 2
    return out
