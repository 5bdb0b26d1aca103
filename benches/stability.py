import os
import re

import khn
import measure

# cell, the net whose gate is broken, the output of the device that senses it
LOOPS = (
    ("zload", "z", "d1"),
    ("zload_q", "z", "d1"),
    ("cdta", "p", "gp"),
    ("cdta", "n", "gn"),
)


def open_copy(netlist, cell, node, output):
    """A copy of cell whose device from node to output senses node on a new first pin NODEgate.

    An extracted cell writes that device as several lines, one for each kind of finger, and their drain
    and source may be either way round; every line is moved. Shorted dummies with their gate on the node
    stay, and any other device whose gate is on the node is an error."""
    match = re.search(rf"^\.subckt {cell} ([^\n]*)\n(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not match:
        raise khn.BenchError(f"no subckt {cell} in the cell netlist")
    ports = match.group(1).split()
    if node not in ports:
        raise khn.BenchError(f"{cell}: {node} is not a port")
    body = []
    broken = 0
    for line in match.group(2).splitlines():
        fields = line.split()
        if fields and fields[0][:1] in ("X", "x") and len(fields) > 5 and fields[2] == node:
            channel = {fields[1], fields[3]}
            if output in channel and node not in channel:
                fields[2] = node + "gate"
                broken += 1
                line = " ".join(fields)
            elif channel != {node}:
                raise khn.BenchError(f"{cell}: {fields[0]} also senses {node}")
        body.append(line)
    if broken == 0:
        raise khn.BenchError(f"{cell}: no device from {node} to {output}")
    return "\n".join([f".subckt {cell}_open_{node} {node}gate {' '.join(ports)}"] + body + [f".ends {cell}_open_{node}"])


CDTA_PINS = "p{k} n{k} z{k} xp{k} xn{k} vlg vcp vzo ibcg{k} ibgm{k} {vref} vdd 0"
VREF = {1: "vref1", 2: "vref24", 3: "vref3", 4: "vref24"}


def block_bench(corner, cell, node):
    """The four CDTAs and both z loads on the real bias chain, apart from the filter's loops, with one loop opened.

    The filter's own loops would add their gain to the local one, so each CDTA input is fed by a
    bench source and each output drives a next-stage input, and the integrator nodes get a bench DC path."""
    lines = [
        f".include {corner.netlist_path}",
        f".include {os.path.join(corner.directory, f'{cell}_open_{node}.spice')}",
        "vsupply vdd 0 {vdd}",
        f"vbench vbench 0 {khn.BENCH_LEVEL}",
        "xbias iref idac vdd 0 bias",
        "xdac idac itrim code6 code5 code4 code3 code2 code1 code0 vdd 0 dac",
        "xtree iref itrim vlg vcp vzo vref1 vref3 vref24 ibcg1 ibcg2 ibcg3 ibcg4 ibgm1 ibgm2 ibgm3 ibgm4 ibz1 ibz3 vdd 0 bias_tree",
    ]
    lines += khn.code_sources(khn.RESET_CODE)
    for index in range(1, 5):
        pins = CDTA_PINS.format(k=index, vref=VREF[index])
        if cell == "cdta" and index == 1:
            # series voltage injection at the booster gate, whose impedance is far above the input node's
            lines += [f"x{index} {node}1_gate {pins} cdta_open_{node}", f"vinject {node}1_gate {node}1 dc 0 ac 1"]
        else:
            lines.append(f"x{index} {pins} cdta")
        for pin in ("p", "n"):
            lines.append(f"r{pin}{index} {pin}{index} vbench {khn.SOURCE_RESISTANCE}")
    # every x output into a next-stage common-gate input, three to a bias chain
    outputs = [f"{pin}{index}" for index in range(1, 5) for pin in ("xp", "xn")]
    for group in range(0, len(outputs), 3):
        lines += khn.next_stage(outputs[group:group + 3], prefix=f"next{group // 3 + 1}")
    lines += ["xc2 z2 0 cap_cmim w=115.47u l=115.47u", "rz2 z2 vref24 10meg", "xc4 z4 0 cap_cmim w=115.47u l=115.47u", "rz4 z4 vref24 10meg"]
    loads = {"zload": ("z1", "vref1", "ibz1"), "zload_q": ("z3", "vref3", "ibz3")}
    for load, (z, vref, bias) in loads.items():
        if load == cell:
            # series voltage injection at the pair gate, whose impedance is far above the z node's
            lines += [f"xload_{load} {z}_gate {z} {vref} vcp {bias} vdd 0 {load}_open_z", f"vinject {z}_gate {z} dc 0 ac 1"]
        else:
            lines.append(f"xload_{load} {z} {vref} vcp {bias} vdd 0 {load}")
    return lines


def probed(cell, node):
    return ("z1" if cell == "zload" else "z3") if cell != "cdta" else f"{node}1"


def body(corner):
    with open(corner.netlist_path) as handle:
        netlist = handle.read()
    margins = {}
    for cell, node, output in LOOPS:
        with open(os.path.join(corner.directory, f"{cell}_open_{node}.spice"), "w") as handle:
            handle.write(open_copy(netlist, cell, node, output) + "\n")
        name = f"loop_{cell}_{node}"
        sense = probed(cell, node)
        data = os.path.join(corner.directory, name + ".txt")
        # series injection holds while the sensing gate's impedance is far above the node's; past a few
        # hundred MHz the gate capacitance carries the injection straight back and |T| climbs again,
        # so the sweep stops at 300 MHz, about five times the highest crossover
        control = ["ac dec 50 1k 300meg", "set wr_singlescale", f"wrdata {data} v({sense}) v({sense}_gate)"]
        khn.run(corner, name, khn.deck(f"scabiquad loop {cell} {node}", corner, block_bench(corner, cell, node), control))
        frequency, vectors = measure.read_ac(data, ["back", "gate"])
        margins[f"{cell}_{node}"], _ = measure.phase_margin_deg(frequency, -vectors["back"] / vectors["gate"])
    values = {f"phase_margin_{loop}_deg": margin for loop, margin in margins.items()}
    values["phase_margin_deg"] = min(margins.values())
    khn.figures(values)


if __name__ == "__main__":
    khn.main(body)
