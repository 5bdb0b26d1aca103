import os
import re

import numpy

import khn
import measure

# z loads in the block bench: cell, the net whose gate is broken, the output of the device that senses it
LOOPS = (
    ("zload", "z", "d1"),
    ("zload_q", "z", "d1"),
)

# loops in the whole filter: instance, cell, the net whose gate is broken, the output of the device that senses it
FILTER_LOOPS = (
    ("xsummer", "cdta", "p", "gp"),
    ("xsummer", "cdta", "n", "gn"),
    ("xint1", "cdta", "p", "gp"),
    ("xint1", "cdta", "n", "gn"),
    ("xdamp", "cdta", "p", "gp"),
    ("xdamp", "cdta", "n", "gn"),
    ("xint2", "cdta", "p", "gp"),
    ("xint2", "cdta", "n", "gn"),
    ("xtree", "bias_tree", "vcd", "vcg"),
)
FILTER_SWEEP = "ac dec 50 1k 1g"


def cell_ports(netlist, cell):
    match = re.search(rf"^\.subckt {cell} ([^\n]*)\n", netlist, re.M | re.I)
    if not match:
        raise khn.BenchError(f"no subckt {cell} in the cell netlist")
    return match.group(1).split()


def open_copy(netlist, cell, node, output):
    """A copy of cell whose device from node to output senses node on a new first pin NODEgate.

    An extracted cell writes that device as several lines, one for each kind of finger, and their drain
    and source may be either way round; every line is moved. Shorted dummies and MOS capacitors (drain
    on source) with their gate on the node stay, and any other device whose gate is on the node is an
    error."""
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
            elif channel != {node} and fields[1] != fields[3]:
                raise khn.BenchError(f"{cell}: {fields[0]} also senses {node}")
        body.append(line)
    if broken == 0:
        raise khn.BenchError(f"{cell}: no device from {node} to {output}")
    pins = [node + "gate"] + ports
    return "\n".join([f".subckt {cell}_open_{node} {' '.join(pins)}"] + body + [f".ends {cell}_open_{node}"])


CDTA_PINS = "p{k} n{k} z{k} xp{k} xn{k} vlg vcp vzo ibcg{k} ibgm{k} {vref} vdd 0"
VREF = {1: "vref1", 2: "vref24", 3: "vref3", 4: "vref24"}


def block_bench(corner, cell, node):
    """The four CDTAs and both z loads on the real bias chain, apart from the filter's loops, with one z load's loop opened.

    The filter's own loops share the z nodes and would add their gain to the z load's, so each CDTA input
    is fed by a bench source and each output drives a next-stage input, and the integrator nodes get a
    bench DC path."""
    lines = [
        f".include {corner.netlist_path}",
        f".include {os.path.join(corner.directory, f'{cell}_open_{node}.spice')}",
        "vsupply vdd 0 {vdd}",
        f"vbench vbench 0 {khn.BENCH_LEVEL}",
        "xbias iref idac vdd 0 bias",
        "xdac idac itrim code6 code5 code4 code3 code2 code1 code0 vdd 0 dac",
        "xtree iref itrim vlg vcp vzo vref1 vref3 vref24 ibcg1 ibcg2 ibcg3 ibcg4 ibgm1 ibgm2 ibgm3 ibgm4 ibz1 ibz3 vcd vdd 0 bias_tree",
        # the tree's vcd capacitor, as in the filter's top level
        "xcvcd 0 vcd 0 0 sg13_lv_nmos w=40u l=10u ng=4",
    ]
    lines += khn.code_sources(khn.RESET_CODE)
    for index in range(1, 5):
        lines.append(f"x{index} {CDTA_PINS.format(k=index, vref=VREF[index])} cdta")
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


def open_top(top, instance, cell, node, ports):
    """The top level with one instance on its cell's open copy and Middlebrook's two injections at the break.

    A 0 V series source from the sensing gate's new pin (break_gate) to the node's net carries the
    voltage injection, ac 1 at first, and a current source into the node's net the current injection,
    ac 0 at first."""
    lines = top.splitlines()
    hits = [index for index, line in enumerate(lines) if line.split()[:1] == [instance]]
    if len(hits) != 1:
        raise khn.BenchError(f"{len(hits)} lines for instance {instance} in the top level")
    fields = lines[hits[0]].split()
    if fields[-1] != cell or len(fields) != len(ports) + 2:
        raise khn.BenchError(f"{instance} is not a {cell} with {len(ports)} pins")
    if node not in ports:
        raise khn.BenchError(f"{cell}: {node} is not a port")
    net = fields[1 + ports.index(node)]
    pins = ["break_gate"] + fields[1:-1]
    lines[hits[0]] = " ".join([instance] + pins + [f"{cell}_open_{node}"])
    ends = [index for index, line in enumerate(lines) if line.split()[:2] == [".ends", "scabiquad"]]
    if len(ends) != 1:
        raise khn.BenchError("no single .ends scabiquad in the top level")
    lines[ends[0]:ends[0]] = [f"vinject break_gate {net} dc 0 ac 1", f"iinject 0 {net} dc 0 ac 0"]
    return "\n".join(lines) + "\n"


def loop_gain(gate_voltage, source_current):
    """T from the two runs: the gate side's voltage under a 1 V series injection, whose node side lies
    1 V below it, and the series source's current (into its gate-side terminal) under a 1 A injection into
    the node's net, which splits into the gate side (-i) and the node side (1 + i)."""
    voltage_ratio = -(gate_voltage - 1.0) / gate_voltage
    current_ratio = (1.0 + source_current) / -source_current
    return measure.middlebrook_loop_gain(voltage_ratio, current_ratio)


def filter_loop(corner, netlist, top, filter_text, instance, cell, node, output):
    """Phase margin of one loop broken where it sits in the whole filter at the reset code."""
    name = f"loop_{instance}_{node}"
    copy = os.path.join(corner.directory, f"{cell}_open_{node}.spice")
    with open(copy, "w") as handle:
        handle.write(open_copy(netlist, cell, node, output) + "\n")
    opened = os.path.join(corner.directory, f"scabiquad_{instance}_{node}.spice")
    with open(opened, "w") as handle:
        handle.write(open_top(top, instance, cell, node, cell_ports(netlist, cell)))
    include = os.path.join(corner.directory, f"filter_{instance}_{node}.inc")
    with open(include, "w") as handle:
        handle.write(filter_text.replace(TOP_INCLUDE, f".include {opened}"))
    voltage = os.path.join(corner.directory, name + "_voltage.txt")
    current = os.path.join(corner.directory, name + "_current.txt")
    control = [
        FILTER_SWEEP,
        "set wr_singlescale",
        f"wrdata {voltage} v(xdut.break_gate)",
        "alter @v.xdut.vinject[acmag]=0",
        "alter @i.xdut.iinject[acmag]=1",
        FILTER_SWEEP,
        f"wrdata {current} i(v.xdut.vinject)",
    ]
    # the tone source stays at rest: only the two injections drive the sweeps
    bench = khn.filter_bench(corner, khn.RESET_CODE, tone="dc 0", extra=[f".include {copy}"], filter_path=include)
    khn.run(corner, name, khn.deck(f"scabiquad loop {instance} {node}", corner, bench, control))
    frequency, gate = measure.read_ac(voltage, ["gate"])
    frequency_current, branch = measure.read_ac(current, ["current"])
    if len(frequency) != len(frequency_current) or numpy.any(frequency != frequency_current):
        raise khn.BenchError(f"{name}: the two sweeps differ")
    margin, _ = measure.phase_margin_deg(frequency, loop_gain(gate["gate"], branch["current"]))
    return margin


TOP_INCLUDE = ".include ../spice/scabiquad.spice"


def probed(cell):
    return "z1" if cell == "zload" else "z3"


def body(corner):
    with open(corner.netlist_path) as handle:
        netlist = handle.read()
    with open(os.path.join(corner.root, "spice", "scabiquad.spice")) as handle:
        top = handle.read()
    with open(os.path.join(corner.root, "benches", "filter.inc")) as handle:
        filter_text = handle.read()
    if filter_text.count(TOP_INCLUDE) != 1:
        raise khn.BenchError(f"filter.inc has no single line {TOP_INCLUDE}")
    values = {}
    for cell, node, output in LOOPS:
        with open(os.path.join(corner.directory, f"{cell}_open_{node}.spice"), "w") as handle:
            handle.write(open_copy(netlist, cell, node, output) + "\n")
        name = f"loop_{cell}_{node}"
        sense = probed(cell)
        data = os.path.join(corner.directory, name + ".txt")
        # series injection holds while the sensing gate's impedance is far above the node's; past a few
        # hundred MHz the gate capacitance carries the injection straight back and |T| climbs again,
        # so the sweep stops at 300 MHz, about five times the highest crossover
        control = ["ac dec 50 1k 300meg", "set wr_singlescale", f"wrdata {data} v({sense}) v({sense}_gate)"]
        khn.run(corner, name, khn.deck(f"scabiquad loop {cell} {node}", corner, block_bench(corner, cell, node), control))
        frequency, vectors = measure.read_ac(data, ["back", "gate"])
        values[f"phase_margin_{cell}_{node}_deg"], _ = measure.phase_margin_deg(frequency, -vectors["back"] / vectors["gate"])
    for instance, cell, node, output in FILTER_LOOPS:
        values[f"phase_margin_{instance}_{node}_deg"] = filter_loop(corner, netlist, top, filter_text, instance, cell, node, output)
    boosters = [values[f"phase_margin_{instance}_{node}_deg"] for instance, cell, node, _ in FILTER_LOOPS if cell == "cdta"]
    values["phase_margin_booster_deg"] = min(boosters)
    values["phase_margin_vcp_deg"] = values["phase_margin_xtree_vcd_deg"]
    values["phase_margin_deg"] = min(values.values())
    khn.figures(values)


if __name__ == "__main__":
    khn.main(body)
