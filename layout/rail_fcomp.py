import sys
from pathlib import Path

import gdstk

devices, target = Path(sys.argv[1]), Path(sys.argv[2])

library = gdstk.Library("rail_fcomp")
top = library.new_cell("rail_fcomp")
kit = {}

layers = {"activ": 1, "poly": 5, "cont": 6, "m1": 8, "m2": 10, "via1": 19, "via2": 29, "m3": 30,
          "via3": 49, "m4": 50, "via4": 66, "m5": 67, "topvia1": 125, "tm1": 126}


def device(name, x, y):
    if name not in kit:
        kit[name] = gdstk.read_gds(devices / f"{name}.gds").top_level()[0]
        library.add(kit[name])
    top.add(gdstk.Reference(kit[name], (x, y)))


def box(layer, x0, y0, x1, y1):
    top.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)), layer=layers[layer]))


def square(layer, x, y, half):
    box(layer, x - half, y - half, x + half, y + half)


def m3_drop(x, y, net):
    # a metal3 line from a via2 or via3 at y down to the net's bus
    box("m3", x - 0.1, y + 0.15, x + 0.1, bus_y[net] - 0.15)
    square("via2", x, bus_y[net], 0.095)
    taps.setdefault(net, []).append(x)


def m1_to_m3(x, y, net):
    # metal1 pad to a metal3 drop; the lone metal2 is stretched to its minimum area
    square("m1", x, y, 0.15)
    square("via1", x, y, 0.095)
    box("m2", x - 0.1, y - 0.36, x + 0.1, y + 0.36)
    square("via2", x, y, 0.095)
    m3_drop(x, y, net)


# channel buses, top to bottom, all reached from above
# inner, x and half are kept apart by the supplies, the halves' buses stand 1 um apart, and the
# static select lines sit between the two halves
ports = ["inner", "vss", "x", "vdd", "half"]
halves = [f"{net}{h}" for h in "ab" for net in ["bus", "s5", "s4", "s3", "s2", "s1", "s0"]]
selects = [f"sel{bit}" for bit in range(6)] + [f"selb{bit}" for bit in range(6)]
gates = selects + ["tie", "phi1", "phi2"]
bus_y = {}
y = 0.0
for net in ports + halves[:7] + selects + halves[7:] + ["tie", "phi1", "phi2"]:
    y -= 0.5 if net in gates[1:] else 1.0
    bus_y[net] = y
taps = {}

# switch row above the channel, resistors above it, array to the right
switch_y = 2.5
resistor_y = switch_y + 4.5
resistor_x = 0.0

# resistors: strips at 0.85 um so that their implant and block layers merge
pitch = 0.85
strips = []  # (chain, kind, x)
x = resistor_x
for chain, kind, count in [("rx", "rhigh_40000", 10), ("rh", "rhigh_21250", 2), ("rp", "rppd_91600", 40)]:
    for k in range(count):
        strips.append((chain, kind, x))
        x += pitch
    x += 2.0
# the divider's arms interleave in 92.6 um strips, and the lower arm's two short pieces stand apart
for arm in "UL" * 8 + "UUUU" + "LU" * 8:
    strips.append(("ru", "rhigh_92600", x) if arm == "U" else ("rl", "rhigh_92600", x))
    x += pitch
x += 0.5
for k in range(2):
    strips.append(("rl", "rhigh_21800", x))
    x += pitch
resistor_right = x - pitch + 0.7

length = {"rhigh_40000": 40.0, "rhigh_21250": 21.25, "rppd_91600": 91.6, "rhigh_92600": 92.6, "rhigh_21800": 21.8}
chains = {}
for chain, kind, x in strips:
    device(kind, x, resistor_y + 0.28)
    chains.setdefault(chain, []).append((x + 0.25, resistor_y + 0.56 + length[kind]))

# serpentines, joined at the top after an even piece and at the bottom after an odd one
for chain, heads in chains.items():
    for k in range(len(heads) - 1):
        (x0, top0), (x1, top1) = heads[k], heads[k + 1]
        y = top0 if k % 2 == 0 else resistor_y
        if chain == "ru":
            # the upper arm jumps on metal2 outside the heads
            out = y + (0.6 if k % 2 == 0 else -0.6)
            for xh in (x0, x1):
                square("via1", xh, y, 0.095)
                box("m2", xh - 0.1, y - (out - y) / 4, xh + 0.1, out)
            box("m2", x0 - 0.1, out - 0.1, x1 + 0.1, out + 0.1)
        elif chain == "rl":
            # and the lower arm on metal4, clear of the metal3 drops from the heads
            for xh in (x0, x1):
                square("via1", xh, y, 0.095)
                square("m2", xh, y, 0.19)
                square("via2", xh, y, 0.095)
                square("m3", xh, y, 0.19)
                square("via3", xh, y, 0.095)
            box("m4", x0 - 0.15, y - 0.1, x1 + 0.15, y + 0.1)
        else:
            box("m1", x0 - 0.23, y - 0.13, x1 + 0.23, y + 0.13)

# r0 joins the rhigh part of R_REF to its rppd part across the gap between the groups
box("m1", chains["rh"][1][0] - 0.23, resistor_y - 0.13, chains["rp"][0][0] + 0.23, resistor_y + 0.13)

resistor_ends = [(chains["rx"][0][0], "inner"), (chains["rx"][-1][0], "x"), (chains["rh"][0][0], "vdd"),
                 (chains["rp"][-1][0], "inner"), (chains["ru"][0][0], "vdd"), (chains["rl"][0][0], "half"),
                 (chains["ru"][-1][0], "half"), (chains["rl"][-1][0], "vss")]
for x, net in resistor_ends:
    square("via1", x, resistor_y, 0.095)
    box("m2", x - 0.19, resistor_y - 0.19, x + 0.19, resistor_y + 0.19)
    square("via2", x, resistor_y, 0.095)
    m3_drop(x, resistor_y, net)

# switches: (instance, variant, drain, gate, source)
switches = [("MT", "nmos_500", "inner", "tie", "half"),
            ("MXA", "nmos_150", "inner", "phi1", "busa"), ("MGA", "nmos_500", "busa", "phi2", "vss"),
            ("MXB", "nmos_150", "inner", "phi2", "busb"), ("MGB", "nmos_500", "busb", "phi1", "vss")]
for bit in range(5, -1, -1):
    for h in "ab":
        switches += [(f"MS{bit}{h.upper()}", "nmos_150", f"bus{h}", f"sel{bit}", f"s{bit}{h}"),
                     (f"MH{bit}{h.upper()}", "nmos_150", f"s{bit}{h}", f"selb{bit}", "vss")]
shape = {"nmos_150": (0.15, 0.72, 0.435, 0.3), "nmos_500": (0.15, 0.66, 0.405, 0.5)}

# lanes of metal3 drops, kept clear of the resistor ends that pass the row, with a tap after every third switch
items = []
for k, item in enumerate(switches):
    items += [item, None] if k % 3 == 2 else [item]
lanes = []
x = resistor_x + 22.0
for item in items + [None]:
    width = 1.6 if item else 1.2
    while any(x - 0.5 < end < x + width + 0.3 for end, _ in resistor_ends):
        x += 0.5
    lanes.append((x, item))
    x += width
for x, item in lanes:
    if item is None:
        continue
    name, variant, drain, gate, source = item
    d, s, g, height = shape[variant]
    device(variant, x, switch_y)
    for xt, net in ((d, drain), (s, source)):
        box("m1", x + xt - 0.08, switch_y + 0.02, x + xt + 0.08, switch_y + height + 0.6)
        m1_to_m3(x + xt, switch_y + height + 0.6, net)

    # gate contact below the device, jogged on metal2 to the lane's third drop
    gy = switch_y - 0.38
    box("poly", x + g - 0.065, switch_y - 0.1, x + g + 0.065, gy)
    square("poly", x + g, gy, 0.15)
    square("cont", x + g, gy, 0.08)
    square("m1", x + g, gy, 0.15)
    square("via1", x + g, gy, 0.095)
    box("m2", x + g - 0.15, gy - 0.1, x + 1.35, gy + 0.1)
    square("via2", x + 1.2, gy, 0.095)
    m3_drop(x + 1.2, gy, gate)

# substrate taps in the spare lanes
for x, item in lanes:
    if item is None:
        device("ptap", x, switch_y)
        m1_to_m3(x + 0.39, switch_y + 0.39, "vss")

# C_S array: the unit pitch is set by the 1.64 um rules of TopMetal1
PX, PY = 4.0, 5.1
n = 12
array_x = max(resistor_right, lanes[-1][0] + 1.6) + 4.0
array_y = resistor_y - 3.0


def cell_at(r, c):
    return array_x + (c + 1) * PX, array_y + (r + 1) * PY


# the active 12 x 12 units, top row first: A and B are the fixed units of each half, t the trim unit,
# 5a to 0a and 5b to 0b the bits, - a dummy. A column belongs to one half, half B is the mirror image
# of half A, and each column holds a few runs of one net joined on TopMetal1. The fixed units and bits
# 5 and 4 are balanced about the centre, and the small bits sit at the foot of the middle columns, so
# that their drops are short.
plan = """
A  5b -  -  4a B  A  4b -  -  5a B
A  5b -  tb 4a B  A  4b ta -  5a B
A  5b A  B  4a B  A  4b A  B  5a B
A  5b A  B  4a B  A  4b A  B  5a B
A  5b A  B  A  3b 3a B  A  B  5a B
A  5b 5a 5b A  3b 3a B  5a 5b 5a B
5a B  5a 5b A  3b 3a B  5a 5b A  5b
5a B  A  B  A  3b 3a B  A  B  A  5b
5a B  A  B  2a 4b 4a 2b A  B  A  5b
5a B  A  B  2a 4b 4a 2b A  B  A  5b
5a B  -  -  1a 4b 4a 1b -  -  A  5b
5a B  -  -  0a 4b 4a 0b -  -  A  5b
"""
units = {}
rows = [line.split() for line in plan.strip().splitlines()]
for r, line in enumerate(reversed(rows)):
    for c, token in enumerate(line):
        units[r, c] = token
for r in range(-1, n + 1):
    for c in range(-1, n + 1):
        units.setdefault((r, c), "-")


def net_of(token):
    if token == "-":
        return "vss"
    if token in ("A", "B", "ta", "tb"):
        return "bus" + token[-1].lower()
    return "s" + token


# the trim unit is 1.91 um, bit 0 a half unit, and the last unit of each other bit 1.77 um
size = {}
last = {}
for (r, c), token in sorted(units.items()):
    size[r, c] = "cmim_1910" if token[0] == "t" else "cmim_1180" if token[0] == "0" else "cmim_1850"
    if token[0] in "12345":
        last[token] = (r, c)
for cell in last.values():
    size[cell] = "cmim_1770"

holes = []
columns = {}
for (r, c), token in units.items():
    xc, yc = cell_at(r, c)
    unit = size[r, c]
    half_side = {"cmim_1850": 0.925, "cmim_1910": 0.955, "cmim_1770": 0.885, "cmim_1180": 0.59}[unit]
    device(unit, xc - half_side, yc - half_side)
    box("tm1", xc - 0.82, yc - 0.66, xc + 0.82, yc + 2.735)
    if token != "-" and units[r + 1, c] == token:
        box("tm1", xc - 0.82, yc + 2.735, xc + 0.82, yc + PY - 0.66)
    if token != "-" and units[r - 1, c] == token:
        continue

    # one via island for each run, under its lowest unit
    square("topvia1", xc, yc + 2.105, 0.21)
    if token != "-":
        holes.append(gdstk.rectangle((xc - 0.55, yc + 1.555), (xc + 0.55, yc + 2.655)))
        square("m5", xc, yc + 2.105, 0.31)
        square("via4", xc, yc + 2.105, 0.095)
        columns.setdefault(c, {}).setdefault(net_of(token), []).append(r)

# drops under each column: half A's nets at the left, a vss shield, half B's at the right
for c, nets in columns.items():
    xc = cell_at(0, c)[0]
    order = sorted(nets, key=halves.index)
    order.insert(sum(net.endswith("a") for net in order), "vss")
    step = min(1.3, 3.0 / (len(order) - 1))
    top_row = max(max(found) for found in nets.values())
    for j, net in enumerate(order):
        xt = xc + (j - (len(order) - 1) / 2) * step
        for r in nets.get(net, []):
            y = cell_at(r, c)[1] + 2.105
            box("m4", min(xc - 0.15, xt - 0.36), y - 0.1, max(xc + 0.15, xt + 0.36), y + 0.1)
            square("via3", xt, y, 0.095)
        m3_drop(xt, cell_at(max(nets.get(net, [top_row])), c)[1] + 2.105, net)

# filter and half caps above the array, reached by drops right of it
left = array_x + PX
cap_y = cell_at(n, 0)[1] + 4.6
drop_x = cell_at(0, n)[0] + PX / 2 + 1.0
for k, (name, side, net) in enumerate([("cmim_11000", 11.0, "inner"), ("cmim_10000", 10.0, "half"),
                                       ("cmim_5800", 5.8, "x")]):
    device(name, left, cap_y)
    xc, yt = left + side / 2, cap_y + side
    box("tm1", xc - 0.82, yt - 1.0, xc + 0.82, yt + 1.78)
    holes.append(gdstk.rectangle((xc - 0.55, yt + 0.6), (xc + 0.55, yt + 1.7)))
    square("topvia1", xc, yt + 1.15, 0.21)
    square("m5", xc, yt + 1.15, 0.31)
    square("via4", xc, yt + 1.15, 0.095)
    xd = drop_x + 1.5 * k
    box("m4", xc - 0.15, yt + 1.05, xd + 0.15, yt + 1.25)
    square("via3", xd, yt + 1.15, 0.095)
    m3_drop(xd, yt + 1.15, net)
    left += side + 2.0

# the vss sheet: bottom plates of every unit and cap, tied down at its left edge
sheet_top = cap_y + 11.0 + 2.2
x0, y0 = cell_at(-1, -1)
x1 = cell_at(0, n)[0] + PX / 2
sheet = gdstk.rectangle((x0 - PX / 2, y0 - PY / 2), (x1, sheet_top))
top.add(*gdstk.boolean(sheet, holes, "not", layer=layers["m5"]))
box("m4", x0 - 1.0, y0 - PY / 2 + 0.3, x0 + 1.0, sheet_top - 0.3)
for k in range(int((sheet_top - y0) / 2)):
    square("via4", x0, y0 - PY / 2 + 1.0 + 2.0 * k, 0.095)
square("via3", x0 - 0.6, y0 - PY / 2 + 0.5, 0.095)
m3_drop(x0 - 0.6, y0 - PY / 2 + 0.5, "vss")

# buses over the span of their drops, labelled at the left for the ports
for net, xs in taps.items():
    y = bus_y[net]
    start = min(xs) - 0.3 if net not in ports + gates else resistor_x - 2.0
    box("m2", start, y - 0.12, max(xs) + 0.3, y + 0.12)
    if net in ports + gates:
        top.add(gdstk.rectangle((start, y - 0.12), (start + 0.4, y + 0.12), layer=10, datatype=2))
        top.add(gdstk.Label(net, (start + 0.2, y), layer=10, texttype=25))

target.parent.mkdir(parents=True, exist_ok=True)
library.write_gds(target)
