import json
import sys
from pathlib import Path

from sheet import Sheet

HERE = Path(__file__).resolve().parent
P = json.loads((HERE / "sizes.json").read_text())
out = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE
GENERATED = "typed out by xschem/draw.py from xschem/sizes.json: edit those and run make schematics"


def chain(top, tag, count, bottom):
    inner = [f"{tag}_{j}" for j in range(1, count)]
    return ",".join([top] + inner), ",".join(inner + [bottom])


def ota():
    s = Sheet()
    s.text(-60, -1900, GENERATED, 0.25)
    p = P["ota"]
    k = 3
    n_in, w_in, l_in = p["in_units"], p["in_w"], p["in_l"]
    w3, l3, ns = p["mir_w"], p["mir_l"], p["mir_series"]
    nl = p["load_units"]
    nc = p["cl_units"]

    s.text(-60, -1800, "recycling folded cascode (Assaad and Silva-Martinez), pmos input, single-ended output", 0.3)
    s.text(-60, -1750, "Low Voltage Circuit Design Techniques, section Folding Cascode Amplifier Architecture", 0.22)

    ports = [("iopin", "vdd"), ("iopin", "vss"), ("ipin", "inp"), ("ipin", "inn"), ("opin", "out"),
             ("ipin", "tail"), ("ipin", "vcn"), ("ipin", "vcp")]
    for i, (kind, net) in enumerate(ports):
        s.port(-300, -1500 + 50 * i, kind, net)

    s.mos(100, -1500, "pfet_01v8_lvt", f"M6a[{nl-1}:0]", p["load_w"], p["load_l"],
          dict(D="load_a", G="load_gate", S="vdd", B="vdd"),
          f"load, lvt, {nl} units, gm/Id 7.5/V at 0.5 uA\\nlvt keeps load_gate above the nmos cascode at ss")
    s.mos(900, -1500, "pfet_01v8_lvt", f"M6b[{nl-1}:0]", p["load_w"], p["load_l"],
          dict(D="load_b", G="load_gate", S="vdd", B="vdd"), "load, output side")
    s.mos(100, -1200, "pfet_01v8_lvt", "M7a", p["pc_w"], p["pc_l"], dict(D="load_gate", G="vcp", S="load_a", B="vdd"),
          "pmos cascode, weak inversion at 0.5 uA\\nlow-voltage mirror, gate line taken below it")
    s.mos(900, -1200, "pfet_01v8_lvt", "M7b", p["pc_w"], p["pc_l"], dict(D="out", G="vcp", S="load_b", B="vdd"),
          "pmos cascode, output side")
    s.mos(100, -900, "nfet_01v8", "M5a", p["nc_w"], p["nc_l"], dict(D="load_gate", G="vcn", S="fold_a", B="vss"),
          "nmos cascode, long for gm ro at 0.5 uA")
    s.mos(900, -900, "nfet_01v8", "M5b", p["nc_w"], p["nc_l"], dict(D="out", G="vcn", S="fold_b", B="vss"),
          "nmos cascode, output side")

    quad = [("M1a", "recycle_a", "inp", "drives M3a"), ("M1b", "fold_a", "inp", "folds into M5a"),
            ("M2a", "recycle_b", "inn", "drives M4a"), ("M2b", "fold_b", "inn", "folds into M5b")]
    for i, (name, drain, gate, role) in enumerate(quad):
        note = role
        if i == 0:
            note = (f"input quad, {n_in} units a half, {w_in * l_in * n_in:g} um2 a half for flicker\\n"
                    f"weak inversion at 0.25 uA a half, wells on tail\\n{role}")
        s.mos(100 + 800 * i, -600, "pfet_01v8_lvt", f"{name}[{n_in-1}:0]", w_in, l_in,
              dict(D=drain, G=gate, S="tail", B="tail"), note)

    drain, source = chain("recycle_a", "recycle_a", ns, "vss")
    s.mos(100, -300, "nfet_01v8", f"M3a[{ns-1}:0]", w3, l3, dict(D=drain, G="recycle_a", S=source, B="vss"),
          f"recycling diode, {ns} in series (L {l3 * ns:g} um), gm/Id 6.6/V to 7.7/V\\nthe length keeps its flicker low, because it appears K times\\nseries stacks: Low Voltage Circuit Design Techniques,\\nsection Series-Parallel Current Mirror")
    for unit in range(k):
        drain, source = chain("fold_b", f"fold_b{unit}", ns, "vss")
        s.mos(900 + 800 * unit, -300, "nfet_01v8", f"M3b{unit}[{ns-1}:0]", w3, l3,
              dict(D=drain, G="recycle_a", S=source, B="vss"), "K = 3 copies of the M3a stack" if unit == 0 else None)
    drain, source = chain("recycle_b", "recycle_b", ns, "vss")
    s.mos(100, 0, "nfet_01v8", f"M4a[{ns-1}:0]", w3, l3, dict(D=drain, G="recycle_b", S=source, B="vss"),
          "recycling diode, M2a side")
    for unit in range(k):
        drain, source = chain("fold_a", f"fold_a{unit}", ns, "vss")
        s.mos(900 + 800 * unit, 0, "nfet_01v8", f"M4b{unit}[{ns-1}:0]", w3, l3,
              dict(D=drain, G="recycle_b", S=source, B="vss"), "K = 3 copies of the M4a stack" if unit == 0 else None)

    s.cap(1800, -1300, f"CL[{nc-1}:0]", p["cl_w"], p["cl_l"], "out", "vss",
          f"load, {nc} units, sets the upper corner\\nnear 3.5 kHz in the loop at tt")
    s.write(f"{out}/ota.sch")


def bias():
    s = Sheet()
    s.text(-60, -500, GENERATED, 0.25)
    p = P["bias"]
    w, l = p["unit_w"], p["unit_l"]

    ports = [("iopin", "vdd"), ("iopin", "vss"), ("iopin", "ibias"), ("ipin", "en"), ("ipin", "trim3"),
             ("ipin", "trim2"), ("ipin", "trim1"), ("ipin", "trim0"), ("opin", "tail"), ("opin", "vcn"),
             ("opin", "vcp"), ("opin", "ifvf"), ("opin", "en_b"), ("opin", "rst")]
    for i, (kind, net) in enumerate(ports):
        s.port(-300, -300 + 50 * i, kind, net)

    s.mos(100, -300, "pfet_01v8", "MR[3:0]", w, l, dict(D="ibias", G="ibias", S="vdd", B="vdd"),
          "reference diode, 4 units of 25 nA\\nlong channel for matching")
    s.mos(100, 0, "pfet_01v8", "MT[32:0]", w, l, dict(D="tail", G="ibias", S="vdd", B="vdd"),
          "tail, 33 fixed units (0.825 uA)")
    for bit in range(4):
        n = 2 ** bit
        x = 900 + 800 * bit
        name = f"MT{bit}" if n == 1 else f"MT{bit}[{n-1}:0]"
        s.mos(x, 0, "pfet_01v8", name, w, l, dict(D=f"branch{bit}", G="ibias", S="vdd", B="vdd"),
              f"trim bit {bit}, {n} unit{'s' if n > 1 else ''}")
        s.mos(x, 300, "pfet_01v8", f"MS{bit}", p["sw_w"], p["sw_l"],
              dict(D="tail", G=f"trim{bit}_b", S=f"branch{bit}", B="vdd"),
              "series switch, on with the bit high" if bit == 0 else None)
        s.mos(x, 600, "pfet_01v8", f"MIP{bit}", p["inv_wp"], p["inv_l"],
              dict(D=f"trim{bit}_b", G=f"trim{bit}", S="vdd", B="vdd"), "local inverter" if bit == 0 else None)
        s.mos(x, 850, "nfet_01v8", f"MIN{bit}", p["inv_wn"], p["inv_l"],
              dict(D=f"trim{bit}_b", G=f"trim{bit}", S="vss", B="vss"))

    s.mos(4100, -300, "pfet_01v8", "MF[9:0]", w, l, dict(D="ifvf", G="ibias", S="vdd", B="vdd"),
          "follower source, 10 units (0.25 uA)")
    s.mos(4100, 0, "pfet_01v8", "MN[1:0]", w, l, dict(D="vcn", G="ibias", S="vdd", B="vdd"),
          "vcn branch, 2 units (50 nA)")
    s.mos(4100, 300, "nfet_01v8", "MC1", p["cn_top_w"], p["cn_top_l"], dict(D="vcn", G="vcn", S="vcn_mid", B="vss"),
          "replica of the ota nmos cascode\\nat a tenth of its current")
    s.mos(4100, 600, "nfet_01v8", "MC2", p["cn_bot_w"], p["cn_bot_l"], dict(D="vcn_mid", G="vcn_mid", S="vss", B="vss"),
          "diode in weak inversion, sets the ota\\nfolding nodes near 0.4 V")

    n = p["cp_bot_units"]
    nodes = ["vcp_mid"] + [f"vcp_mid{j}" for j in range(2, n + 1)] + ["vdd"]
    for j in range(n):
        s.mos(4900, -300 + 300 * (n - 1 - j), "pfet_01v8_lvt", f"MP{j + 2}", p["cp_bot_w"], p["cp_bot_l"],
              dict(D=nodes[j], G="vcp", S=nodes[j + 1], B="vdd"),
              "stack in triode under the replica, holds the ota load\\n0.35 V to 0.45 V from vdd, tracking its Vdsat\\nLow Voltage Circuit Design Techniques,\\nsection Self-Cascode Composite Transistor" if j == n - 1 else None)
    s.mos(4900, -300 + 300 * n, "pfet_01v8_lvt", "MP1", p["cp_top_w"], p["cp_top_l"],
          dict(D="vcp", G="vcp", S="vcp_mid", B="vdd"), "replica of the ota pmos cascode\\nat a tenth of its current")
    s.mos(4900, -300 + 300 * n + 300, "nfet_01v8", "MK1", p["cn_top_w"], p["cn_top_l"],
          dict(D="vcp", G="vcn", S="vcp_sink", B="vss"), "copy of the vcn stack, sinks 50 nA")
    s.mos(4900, -300 + 300 * n + 600, "nfet_01v8", "MK2", p["cn_bot_w"], p["cn_bot_l"],
          dict(D="vcp_sink", G="vcn_mid", S="vss", B="vss"))

    s.mos(5700, -300, "pfet_01v8", "MUB", p["sw_w"], p["sw_l"], dict(D="ibias", G="en", S="vdd", B="vdd"),
          "disable, en low pulls every pmos gate line\\nto vdd and every nmos gate line to vss")
    s.mos(5700, 0, "pfet_01v8", "MUP", p["sw_w"], p["sw_l"], dict(D="vcp", G="en", S="vdd", B="vdd"))
    s.mos(5700, 300, "nfet_01v8", "MDN", p["inv_wn"], p["sw_l"], dict(D="vcn", G="en_b", S="vss", B="vss"))
    s.mos(5700, 600, "nfet_01v8", "MDM", p["inv_wn"], p["sw_l"], dict(D="vcn_mid", G="en_b", S="vss", B="vss"))
    s.mos(5700, 900, "pfet_01v8", "MIPE", p["inv_wp"], p["inv_l"], dict(D="en_b", G="en", S="vdd", B="vdd"),
          "local inverter")
    s.mos(5700, 1150, "nfet_01v8", "MINE", p["inv_wn"], p["inv_l"], dict(D="en_b", G="en", S="vss", B="vss"))

    # reset timer
    n, wt, lt = p["timer_series"], p["timer_w"], p["timer_l"]
    drain, source = chain("delay", "delay", n, "vdd")
    s.mos(6500, -300, "pfet_01v8", f"MTD[{n-1}:0]", wt, lt, dict(D=drain, G="ibias", S=source, B="vdd"),
          f"timer source, {n} in series, about 1 nA\\nruns from bias start on: first into cd, then into the clamp,\\n"
          "so the supply current takes no step when the timer ends")
    s.cap(6500, 0, "CD", p["delay_w"], p["delay_l"], "delay", "vss",
          "about 0.4 pF, reaches the trip point near 0.35 V\\nabout 125 us after en rises at tt")
    s.mos(6500, 300, "nfet_01v8", "MDC", p["inv_wn"], p["sw_l"], dict(D="delay", G="en_b", S="vss", B="vss"),
          "clears the delay while en is low")
    drain, source = chain("delay", "clamp", 2, "vss")
    s.mos(6500, 600, "nfet_01v8", "MDK[1:0]", p["trip_w"], p["trip_l"], dict(D=drain, G=drain, S=source, B="vss"),
          "clamp, two copies of MRC as diodes:\\nholds the delay near twice the trip point and sinks the timer current")
    s.mos(7300, 0, "nfet_01v8", "MRC", p["trip_w"], p["trip_l"], dict(D="rst", G="delay", S="vss", B="vss"),
          "trip device, discharges rst once the delay passes its threshold.\\n"
          "rst is held high by its capacitance after en rises,\\nso no inverter draws crowbar current at the trip")
    s.mos(7300, 300, "pfet_01v8", "MRU", p["sw_w"], p["sw_l"], dict(D="rst", G="en", S="vdd", B="vdd"),
          "charges rst while en is low")
    s.write(f"{out}/bias.sch")


ota()
bias()
