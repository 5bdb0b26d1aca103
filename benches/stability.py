import os
import re

import khn
import measure

LOOPS = (("zload", "z1"), ("zload_q", "z3"))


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


def block_bench(corner, cell):
    """The four CDTAs on the real bias chain, apart from the filter's loops, with one z load opened.

    The filter's own loops would add their gain to the local one, so each CDTA input is fed by a
    bench source and each output loads 5 kOhm, and the integrator nodes get a bench DC path."""
    lines = [
        f".include {corner.netlist_path}",
        f".include {os.path.join(corner.directory, cell + '_open.spice')}",
        "vsupply vdd 0 {vdd}",
        f"vbench vbench 0 {khn.BENCH_LEVEL}",
        "xbias iref idac vdd 0 bias",
        "xdac idac itrim code6 code5 code4 code3 code2 code1 code0 vdd 0 dac",
        "xtree iref itrim vbcg vref ibcg1 ibcg2 ibcg3 ibcg4 ibgm1 ibgm2 ibgm3 ibgm4 ibz1 ibz3 vdd 0 bias_tree",
    ]
    lines += khn.code_sources(khn.RESET_CODE)
    for index in range(1, 5):
        lines.append(f"x{index} p{index} n{index} z{index} xp{index} xn{index} vbcg ibcg{index} ibgm{index} vref vdd 0 cdta")
        for pin in ("p", "n"):
            lines.append(f"r{pin}{index} {pin}{index} vbench {khn.SOURCE_RESISTANCE}")
        for pin in ("xp", "xn"):
            lines.append(f"r{pin}{index} {pin}{index} vbench {khn.LOAD_RESISTANCE}")
    lines += ["xc2 z2 0 cap_cmim w=115.47u l=115.47u", "rz2 z2 vref 10meg", "xc4 z4 0 cap_cmim w=115.47u l=115.47u", "rz4 z4 vref 10meg"]
    loads = {"zload": ("z1", "ibz1"), "zload_q": ("z3", "ibz3")}
    for load, (node, bias) in loads.items():
        if load == cell:
            # series voltage injection at the pair gate, whose impedance is far above the z node's
            lines += [
                f"xload_{load} {node}_gate {node} vref {bias} vdd 0 {load}_open",
                f"vinject {node}_gate {node} dc 0 ac 1",
            ]
        else:
            lines.append(f"xload_{load} {node} vref {bias} vdd 0 {load}")
    return lines


def body(corner):
    with open(corner.netlist_path) as handle:
        netlist = handle.read()
    margins = {}
    for cell, node in LOOPS:
        with open(os.path.join(corner.directory, cell + "_open.spice"), "w") as handle:
            handle.write(open_copy(netlist, cell) + "\n")
        data = os.path.join(corner.directory, f"loop_{cell}.txt")
        control = ["ac dec 50 1k 10g", "set wr_singlescale", f"wrdata {data} v({node}) v({node}_gate)"]
        khn.run(corner, f"loop_{cell}", khn.deck(f"scabiquad loop {cell}", corner, block_bench(corner, cell), control))
        frequency, vectors = measure.read_ac(data, ["back", "gate"])
        margins[cell], _ = measure.phase_margin_deg(frequency, -vectors["back"] / vectors["gate"])
    values = {f"phase_margin_{cell}_deg": margin for cell, margin in margins.items()}
    values["phase_margin_deg"] = min(margins.values())
    khn.figures(values)


if __name__ == "__main__":
    khn.main(body)
