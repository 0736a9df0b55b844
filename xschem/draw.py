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
             ("opin", "vcp"), ("opin", "ifvf"), ("opin", "en_b"), ("opin", "rst"), ("ipin", "restore"),
             ("ipin", "restore_b")]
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

    # fast restore and power-on reset
    s.mos(8100, -300, "nfet_01v8", "MRD", p["inv_wn"], p["sw_l"], dict(D="delay", G="restore", S="vss", B="vss"),
          "clears the delay while the detector restores,\\nso the timer starts again when it lets go")
    s.mos(8100, 0, "pfet_01v8", "MRR", p["sw_w"], p["sw_l"], dict(D="rst", G="restore_b", S="vdd", B="vdd"),
          "charges rst while the detector restores, beside MRU")
    s.cap(8100, 300, "CPOR", p["por_w"], p["por_l"], "en", "rst",
          "power-on reset: about 0.4 pF against the 30 fF on rst as drawn, so a fast\\nrise of en, or en tied to a 10 us supply ramp, takes rst to 0.93 vdd.\\n"
          "It couples in proportion to en's slope, so a supply ramp of 300 us or\\nslower lifts rst too little for the reset switches to centre the inputs.\\n"
          "At 0.87 vdd (0.2 pF) the lvt reset switches barely conducted at ss, 0 C,\\n1.62 V and low passives, and the output woke 0.4 V off.\\n"
          "MRC lets go of it once the delay has charged. Tied to en, not vdd,\\n"
          "because on vdd the charge it returns at the trip stepped the\\nbias current past the start-up bench's 2 % for 170 us")
    s.write(f"{out}/bias.sch")


def gate_pair(s, x, y, p, name, inputs, output, kind, note=None):
    """two-input static nand or nor, or an inverter when inputs has one net"""
    wp, wn, l = p["gate_wp"], p["gate_wn"], p["gate_l"]
    if len(inputs) == 1:
        s.mos(x, y, "pfet_01v8", f"{name}P", wp, l, dict(D=output, G=inputs[0], S="vdd", B="vdd"), note)
        s.mos(x, y + 250, "nfet_01v8", f"{name}N", wn, l, dict(D=output, G=inputs[0], S="vss", B="vss"))
        return
    a, b = inputs
    middle = f"{name.lower()}_mid"
    if kind == "nand":
        s.mos(x, y, "pfet_01v8", f"{name}PA", wp, l, dict(D=output, G=a, S="vdd", B="vdd"), note)
        s.mos(x + 400, y, "pfet_01v8", f"{name}PB", wp, l, dict(D=output, G=b, S="vdd", B="vdd"))
        s.mos(x, y + 250, "nfet_01v8", f"{name}NA", wn, l, dict(D=output, G=a, S=middle, B="vss"))
        s.mos(x, y + 500, "nfet_01v8", f"{name}NB", wn, l, dict(D=middle, G=b, S="vss", B="vss"))
    else:
        s.mos(x, y, "pfet_01v8", f"{name}PA", wp, l, dict(D=middle, G=a, S="vdd", B="vdd"), note)
        s.mos(x, y + 250, "pfet_01v8", f"{name}PB", wp, l, dict(D=output, G=b, S=middle, B="vdd"))
        s.mos(x, y + 500, "nfet_01v8", f"{name}NA", wn, l, dict(D=output, G=a, S="vss", B="vss"))
        s.mos(x + 400, y + 500, "nfet_01v8", f"{name}NB", wn, l, dict(D=output, G=b, S="vss", B="vss"))


def detector():
    s = Sheet()
    s.text(-60, -700, GENERATED, 0.25)
    p = P["detector"]
    w, l, n = p["unit_w"], p["unit_l"], p["stack"]
    s.text(-60, -650, "overload detector for fast restore: window comparators on ota_out, dwell timer, restore gate", 0.3)

    ports = [("iopin", "vdd"), ("iopin", "vss"), ("iopin", "ibias"), ("ipin", "en"), ("ipin", "en_b"),
             ("ipin", "fast"), ("ipin", "in"), ("ipin", "vref"), ("ipin", "rst"), ("opin", "ovl"), ("opin", "restore"),
             ("opin", "restore_b")]
    for i, (kind, net) in enumerate(ports):
        s.port(-300, -500 + 50 * i, kind, net)

    # window edges, replicas of the follower's limits
    for x, name, top in ((100, "MEL", "edge_low"), (900, "MEH", "edge_high")):
        drain, source = chain(top, name.lower(), n, "vdd")
        s.mos(x, -300, "pfet_01v8", f"{name}[{n-1}:0]", w, l, dict(D=drain, G="ibias", S=source, B="vdd"),
              f"{n} bias units in series, about 8 nA" if x == 100 else None)
    s.mos(100, 0, "nfet_01v8_lvt", "MLR", p["low_replica_w"], p["low_replica_l"],
          dict(D="edge_low", G="edge_low", S="vss", B="vss"),
          "low edge: lvt like the follower's m1, at about 11 times its current density,\\n"
          "so it sits 30 mV to 45 mV above the follower's low clip (m1's vgs)\\n"
          "and below vref - 0.3 V at every corner. Also the nmos bias line.\\n"
          "1 um / 10 um: at 0.55 um / 4 um its threshold spread 3.7 mV\\n"
          "and the low edge sat 14 mV from the clip at ff")
    s.mos(900, 0, "nfet_01v8_lvt", "MHR1", p["high_lvt_w"], p["high_lvt_l"],
          dict(D="edge_high", G="edge_high", S="edge_mid", B="vss"),
          "high edge: m1 and m2 of the follower stacked, each at a lower\\n"
          "current density, so it tracks the high clip (vgs1 + vgs2)\\n"
          "60 mV to 110 mV below it and stays above vref + 0.3 V")
    s.mos(900, 300, "nfet_g5v0d10v5", "MHR2", p["high_thick_w"], p["high_thick_l"],
          dict(D="edge_mid", G="edge_mid", S="vss", B="vss"), "thick oxide like m2")

    # low comparator, pmos pair
    drain, source = chain("low_tail", "low_tail", n, "vdd")
    s.mos(1700, -300, "pfet_01v8", f"MLT[{n-1}:0]", w, l, dict(D=drain, G="ibias", S=source, B="vdd"),
          "low comparator tail, about 8 nA")
    s.mos(1700, 0, "pfet_01v8_lvt", "MLA", p["pair_w"], p["pair_l"], dict(D="low_mirror", G="in", S="low_tail", B="low_tail"),
          "pair on ota_out and the low edge, gates only.\nonly the ota_out side is mirrored, the edge side\n"
          "returns to vss, so nothing switches while ota_out is inside.\\n"
          "pair and switches share one n-well on low_tail: on vdd,\\nthe switches would drop 0.1 V at ff.\\n"
          "4 um long: at 2 um the lvt pair's offset was the largest part\\nof the low edge's spread over mismatch")
    s.mos(2100, 0, "pfet_01v8_lvt", "MLB", p["pair_w"], p["pair_l"], dict(D="vss", G="edge_low", S="low_edge_source", B="low_tail"))
    s.mos(2100, 150, "pfet_01v8_lvt", "MLSB", p["switch_w"], p["switch_l"], dict(D="low_edge_source", G="below", S="low_tail", B="low_tail"),
          "edge side while inside. lvt switches, because\\nlow_tail sits only 0.6 V above vss at ff")
    r = p["release_ratio_low"]
    s.mos(2500, 0, "pfet_01v8_lvt", "MLV", r * p["pair_w"], p["pair_l"], dict(D="vss", G="vref", S="low_vref_source", B="low_tail"),
          f"hysteresis: once tripped the pair compares ota_out with vref\nthrough {r} times MLA, so it lets go only with ota_out\n"
          f"back within 60 mV to 80 mV of vref. A restore then\nfollows a step that the pseudo-resistors bring back\n"
          "inside the window but leave far from vref")
    s.mos(2500, 150, "pfet_01v8_lvt", "MLSV", p["switch_w"], p["switch_l"], dict(D="low_vref_source", G="below_b", S="low_tail", B="low_tail"),
          "both switches from the gates, so the change of side is regenerative")
    s.mos(1700, 300, "nfet_01v8", "MLD", p["mirror_w"], p["mirror_l"], dict(D="low_mirror", G="low_mirror", S="vss", B="vss"),
          "2 um / 8 um, four times the area of 1 um / 4 um,\\nwhich halves the mirror's part of the low edge's spread")
    s.mos(2100, 300, "nfet_01v8", "MLO", 2 * p["mirror_w"], p["mirror_l"],
          dict(D="inside_low", G="low_mirror", S="vss", B="vss"),
          "twice MLD against a load equal to the tail,\nso it trips with the pair balanced")
    drain, source = chain("inside_low", "low_load", n, "vdd")
    s.mos(2100, -300, "pfet_01v8", f"MLL[{n-1}:0]", w, l, dict(D=drain, G="ibias", S=source, B="vdd"),
          "load, a copy of the tail")
    s.cap(2900, 600, "CLO", p["hold_cap_w"], p["hold_cap_l"], "inside_low", "vss",
          "about 50 fF: the switches' kick through the pair\\nmust not carry inside_low back across the gate\\n"
          "threshold while the pair changes side")
    s.mos(2500, -300, "pfet_01v8", "MLE", p["gate_wp"], p["gate_l"], dict(D="inside_low", G="en", S="vdd", B="vdd"),
          "holds inside_low high while en is low")

    # high comparator, nmos pair
    s.mos(2900, 300, "nfet_01v8_lvt", "MHT", p["low_replica_w"], p["low_replica_l"],
          dict(D="high_tail", G="edge_low", S="vss", B="vss"), "high comparator tail, copy of MLR")
    s.mos(2900, 0, "nfet_01v8", "MHA", p["pair_w"], p["pair_l"], dict(D="high_mirror", G="in", S="high_tail", B="vss"),
          "pair on ota_out and the high edge, edge side to vdd")
    s.mos(3300, 0, "nfet_01v8", "MHB", p["pair_w"], p["pair_l"], dict(D="vdd", G="edge_high", S="high_edge_source", B="vss"))
    s.mos(3300, 150, "nfet_01v8_lvt", "MHSB", p["high_switch_w"], p["switch_l"], dict(D="high_edge_source", G="inside_high", S="high_tail", B="vss"),
          "edge side while inside. Both switches are 0.42 um wide: their\\n"
          "gates swing the whole supply as the pair changes side, and\\n"
          "at 1 um above kicked high_tail up by 60 mV to 130 mV")
    s.mos(3700, 0, "nfet_01v8", "MHV", p["release_ratio_high"] * p["pair_w"], p["pair_l"], dict(D="vdd", G="vref", S="high_vref_source", B="vss"),
          "hysteresis as MLV, lets go about 0.1 V above vref")
    s.mos(3700, 150, "nfet_01v8_lvt", "MHSV", p["high_switch_w"], p["switch_l"], dict(D="high_vref_source", G="above", S="high_tail", B="vss"))
    s.mos(2900, -300, "pfet_01v8_lvt", "MHD", p["high_mirror_w"], p["high_mirror_l"],
          dict(D="high_mirror", G="high_mirror", S="vdd", B="vdd"),
          "lvt, so the pair keeps 0.3 V of drain to source\nwith the high edge at 1.46 V at ss.\\n"
          "4 um / 4 um: the lvt pfet has the largest threshold mismatch here, and at\\n2 um / 2 um this mirror set most of the high edge's spread")
    s.mos(3300, -300, "pfet_01v8_lvt", "MHO", 2 * p["high_mirror_w"], p["high_mirror_l"],
          dict(D="outside_high", G="high_mirror", S="vdd", B="vdd"), "twice MHD, as MLO")
    s.mos(3300, 300, "nfet_01v8_lvt", "MHL", p["low_replica_w"], p["low_replica_l"],
          dict(D="outside_high", G="edge_low", S="vss", B="vss"), "load, a copy of the tail")
    s.cap(4100, 600, "CHO", p["hold_cap_w"], p["hold_cap_l"], "outside_high", "vss", "as CLO")
    s.cap(3300, 600, "CHT", p["hold_cap_w"], p["hold_cap_l"], "high_tail", "vss",
          "about 50 fF: with outside_high at the inverter threshold, the\\n"
          "kick of above into high_tail cut MHA's current and undid the trip")
    s.mos(3700, 450, "nfet_01v8", "MHE", p["gate_wn"], p["gate_l"], dict(D="outside_high", G="en_b", S="vss", B="vss"),
          "holds outside_high low while en is low")

    # outside the window
    gate_pair(s, 4100, -300, p, "MWI", ["outside_high"], "inside_high", "inv")
    gate_pair(s, 4100, 300, p, "MWB", ["inside_low"], "below", "inv")
    gate_pair(s, 4100, 900, p, "MWC", ["below"], "below_b", "inv")
    gate_pair(s, 4100, 1500, p, "MWA", ["inside_high"], "above", "inv")
    gate_pair(s, 4500, -300, p, "MWO", ["inside_low", "inside_high"], "outside", "nand",
              "outside: either comparator has tripped")

    # dwell timer
    s.mos(5300, -300, "pfet_01v8", "MDP", p["dwell_ref_w"], p["dwell_ref_l"], dict(D="dwell_bias", G="ibias", S="vdd", B="vdd"),
          "dwell reference, about 4 nA")
    s.mos(5300, 0, "nfet_01v8", "MDB", p["dwell_diode_w"], p["dwell_diode_l"],
          dict(D="dwell_bias", G="dwell_bias", S="vss", B="vss"))
    ns = p["dwell_sink_series"]
    drain, source = chain("dwell", "dwell", ns, "vss")
    s.mos(5700, 0, "nfet_01v8", f"MDS[{ns-1}:0]", p["dwell_sink_w"], p["dwell_sink_l"],
          dict(D=drain, G="dwell_bias", S=source, B="vss"),
          f"dwell sink, {ns} in series, 1/330 of MDB, about 12 pA.\\n"
          "against about 0.1 pA of junction and off current on dwell at ff 70 C")
    nd = p["dwell_units"]
    s.cap(6100, 0, f"CDW[{nd-1}:0]", p["dwell_cap_w"], p["dwell_cap_l"], "dwell", "vdd",
          f"{nd} units, about 4 pF: about 150 ms from vdd to the trip,\\nlonger than the widest qrs.\\n"
          "Returned to vdd, so dwell rises with the supply and the detector\\npowers up disarmed, and MTP sees no supply step")
    s.mos(5700, -300, "pfet_01v8", "MDR", p["dwell_reset_w"], p["dwell_reset_l"], dict(D="dwell", G="outside", S="vdd", B="vdd"),
          "holds dwell at vdd while ota_out is inside,\\nso the dwell starts again on every return.\\n"
          "long, for a low off current at ff 70 C")
    s.mos(6500, -300, "pfet_01v8", "MTP", p["trip_w"], p["trip_l"], dict(D="armed", G="dwell", S="vdd", B="vdd"),
          "trip, about 0.5 V below vdd")
    s.mos(6500, 0, "nfet_01v8", "MAL", p["armed_load_w"], p["armed_load_l"], dict(D="armed", G="dwell_bias", S="vss", B="vss"),
          "load, about 0.6 nA, drawn only while MTP conducts")
    s.mos(6900, 0, "nfet_01v8", "MFB", p["gate_wn"], p["gate_l"], dict(D="dwell", G="armed", S="dwell_feedback", B="vss"),
          "positive feedback: armed empties dwell,\\nso armed snaps and no gate sits at mid supply")
    s.mos(6900, 300, "nfet_01v8", "MFS", p["gate_wn"], p["gate_l"], dict(D="dwell_feedback", G="outside", S="dwell_limit", B="vss"))
    s.mos(6900, 600, "nfet_01v8", "MFL", p["armed_load_w"], p["armed_load_l"], dict(D="dwell_limit", G="dwell_bias", S="vss", B="vss"),
          "limits the feedback to about 0.6 nA, fifty times the sink, so the\\n"
          "snap takes milliseconds and dwell cannot reach vss in one step")
    s.mos(6500, 300, "nfet_01v8", "MAE", p["gate_wn"], p["gate_l"], dict(D="armed", G="en_b", S="vss", B="vss"),
          "holds armed low while en is low")

    # restore gate and overload flag
    gate_pair(s, 7300, -300, p, "MRG", ["armed", "fast"], "restore_b", "nand", "restore only with fast high")
    gate_pair(s, 8100, -300, p, "MRI", ["restore_b"], "restore", "inv")
    gate_pair(s, 8500, -300, p, "MOG", ["outside", "rst"], "ovl_b", "nor",
              "ovl: outside the window or rst high. At ss the ota\\ncompresses short of the high edge, and an overload\\nthat parks ota_out there leaves ovl low")
    gate_pair(s, 9300, -300, p, "MOI", ["ovl_b"], "ovl", "inv")
    s.write(f"{out}/detector.sch")


ota()
bias()
detector()
