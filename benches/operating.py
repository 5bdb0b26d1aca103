import os
import re

import khn
import measure

# the dac's least bit runs near 40 nA at ff, so only true leakage counts as off
OFF_CURRENT = 5e-9


def parse_show(text):
    """PSP devices of `show all : vsat ids`, as {name: {parameter: value}}.

    ngspice cuts long device names to the column width, so devices are known by their section."""
    devices = {}
    names = []
    psp = False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0].endswith(":"):
            psp = fields[0].startswith("PSP")
            names = []
        elif fields[0] == "device" and psp:
            names = fields[1:]
            for name in names:
                if name in devices:
                    raise measure.MeasureError(f"device name {name} twice in the listing")
                devices[name] = {}
        elif fields[0] in ("vsat", "ids") and names:
            if len(fields) - 1 != len(names):
                raise measure.MeasureError(f"show line does not match its devices: {line.strip()}")
            for name, value in zip(names, fields[1:]):
                try:
                    devices[name][fields[0]] = float(value)
                except ValueError as error:
                    raise measure.MeasureError(f"{name}: {fields[0]} is {value}") from error
    if not devices:
        raise measure.MeasureError("no MOS devices in the operating point listing")
    for name, values in devices.items():
        if "vsat" not in values or "ids" not in values:
            raise measure.MeasureError(f"{name}: vsat or ids missing")
    return devices


def saturated_devices(devices, exempt=()):
    """Devices that carry current and are meant to be saturated."""
    kept = {}
    for name, values in devices.items():
        if abs(values["ids"]) < OFF_CURRENT:
            continue
        if any(re.search(pattern, name) for pattern in exempt):
            continue
        kept[name] = values
    return kept


# dac switches and code inverters, the start-up branch, and the bench's next stage
EXEMPT = (r"\.xdac\.xms", r"\.xbias\.xms", r"^n\.xnext_")


def worst_margin(devices):
    kept = saturated_devices(devices, EXEMPT)
    if not kept:
        raise measure.MeasureError("no saturated devices")
    return min(values["vsat"] for values in kept.values())


def ac_with_devices(corner, code, name, temp=None, vdd=None):
    data = os.path.join(corner.directory, name + ".txt")
    control = [
        "op",
        "show all : vsat ids",
        khn.SWEEP,
        "set wr_singlescale",
        f"wrdata {data} i(vsense_in) i(vsense_lp) i(vsense_bp) i(vsense_hp)",
    ]
    output = khn.run(corner, name, khn.deck(f"scabiquad ac {name}", corner, khn.filter_bench(corner, code), control, temp, vdd))
    devices = parse_show(output)
    frequency, vectors = measure.read_ac(data, ["iin", "lp", "bp", "hp"])
    return frequency, {key: vectors[key] / vectors["iin"] for key in ("lp", "bp", "hp")}, devices
