import os
import re

import khn
import measure

LOOPS = (("zload", "xload1", "z1"), ("zload_q", "xload3", "z3"))


def open_copy(netlist, cell):
    """A copy of cell whose devices sense z on a new pin zgate, to break its loop at the pair gate."""
    match = re.search(rf"^\.subckt {cell} ([^\n]*)\n(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise khn.BenchError(f"no subckt {cell} in the cell netlist")
    ports = match.group(1).split()
    if ports[0] != "z":
        raise khn.BenchError(f"{cell}: first port is not z")
    body = []
    broken = 0
    for line in match.group(2).splitlines():
        fields = line.split()
        if fields and fields[0].lower().startswith("xm") and len(fields) > 5 and fields[2] == "z":
            fields[2] = "zgate"
            broken += 1
            line = " ".join(fields)
        body.append(line)
    if broken != 1:
        raise khn.BenchError(f"{cell}: {broken} gates on z, expected the one pair device")
    return "\n".join([f".subckt {cell}_open zgate {' '.join(ports)}"] + body + [f".ends {cell}_open"])


def body(corner):
    with open(corner.netlist_path) as handle:
        netlist = handle.read()
    with open(os.path.join(corner.root, "spice", "scabiquad.spice")) as handle:
        top = handle.read()
    margins = {}
    for cell, instance, node in LOOPS:
        pattern = rf"^{instance} {node} (.*) {cell}$"
        if len(re.findall(pattern, top, re.M)) != 1:
            raise khn.BenchError(f"no single {instance} on {node} in the top level")
        opened = re.sub(pattern, rf"{instance} {node}_gate {node} \1 {cell}_open", top, flags=re.M)
        injection = [f"lbreak {node} {node}_gate 1", f"cinject {node}_gate {node}_inject 1", f"vinject {node}_inject 0 dc 0 ac 1"]
        opened = opened.replace(".ends scabiquad", "\n".join(injection + [".ends scabiquad"]))
        path = os.path.join(corner.directory, f"scabiquad_{cell}_open.spice")
        with open(path, "w") as handle:
            handle.write(open_copy(netlist, cell) + "\n" + opened)
        bench = [f".include {path}" if line.endswith("/spice/scabiquad.spice") else line for line in khn.filter_bench(corner, khn.RESET_CODE)]
        data = os.path.join(corner.directory, f"loop_{cell}.txt")
        control = ["ac dec 50 1k 10g", "set wr_singlescale", f"wrdata {data} v(xdut.{node}) v(xdut.{node}_gate)"]
        khn.run(corner, f"loop_{cell}", khn.deck(f"scabiquad loop {cell}", corner, bench, control))
        frequency, vectors = measure.read_ac(data, ["back", "gate"])
        margins[cell], _ = measure.phase_margin_deg(frequency, -vectors["back"] / vectors["gate"])
    values = {f"phase_margin_{cell}_deg": margin for cell, margin in margins.items()}
    values["phase_margin_deg"] = min(margins.values())
    khn.figures(values)


if __name__ == "__main__":
    khn.main(body)
