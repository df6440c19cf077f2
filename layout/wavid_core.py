import sys
import klayout.db as db

HIERARCHICAL = "--hierarchical" in sys.argv
OUTPUT = next((a for a in sys.argv[1:] if a.endswith(".gds")), "build/gds/wavid_core.gds")

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20),
    "licon": (66, 44), "li": (67, 20), "mcon": (67, 44), "met1": (68, 20),
    "via1": (68, 44), "met2": (69, 20), "via2": (69, 44), "met3": (70, 20),
    "via3": (70, 44), "met4": (71, 20), "nsdm": (93, 44), "psdm": (94, 20),
    "npc": (95, 20), "capm": (89, 44),
    "met2.label": (69, 5), "met3.label": (70, 5),
}

# drawn dimensions in um
SD = 0.67          # source/drain strip, wide enough for a gate strap between two source/drain straps
STRAP = 0.26       # met1 strap, encloses via1 by 0.055
TRACK = 0.30       # met2 track
PITCH = 0.60       # track pitch
LINE = 0.40        # met3 riser
LINE_PITCH = 0.80
GAP = 0.60         # diffusion gap between tiles
YN = 0.0           # nmos diffusions rest on this line
YP = 5.0           # pmos diffusions hang from this line
PAD = 0.45         # gate contact centre from the diffusion edge
BITLINE = 40.0     # 16 cell pitches of 2.5 um
CLEAR = 1.5        # bitline spacing to other tracks and risers
SPLIT = 0.8        # a to b bitline track spacing

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("wavid_core")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(cell, layer, x, y, size):
    box(cell, layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def snap(value):
    return round(value / 0.005) * 0.005


# net terminals: (x, row, net, via y hook) gathered while tiles are drawn
terminals = []
tap_boxes = {"n": [], "p": []}
diff_boxes = {"n": [], "p": []}


def contacts_in(cell, x, y1, y2, row):
    count = int((y2 - y1 - 0.29) / 0.34 + 1e-6) + 1
    span = (count - 1) * 0.34 + 0.17
    start = y1 + (y2 - y1 - span) / 2 + 0.085
    ys = [snap(start + k * 0.34) for k in range(count)]
    for y in ys:
        square(cell, "licon", x, y, 0.17)
    box(cell, "li", x - 0.085, ys[0] - 0.165, x + 0.085, ys[-1] + 0.165)
    # mcon spacing is 0.19, so every other licon gets one, starting at the channel side
    order = ys if row == "n" else ys[::-1]
    for y in order[::2]:
        square(cell, "mcon", x, y, 0.17)
    far = order[::2][-1]
    return far + 0.145 if row == "n" else far - 0.145


def tile(name, row, x, w, seq, l=0.15):
    """Draw one device tile from the left edge x: seq alternates diffusion and gate nets."""
    cell = layout.create_cell(name) if HIERARCHICAL else top
    if HIERARCHICAL:
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    lengths = l if isinstance(l, list) else [l] * (len(seq) // 2)
    y1, y2 = (YN, YN + w) if row == "n" else (YP - w, YP)
    edge = y1 if row == "n" else y2
    sign = -1 if row == "n" else 1
    width = SD * (len(seq) // 2 + 1) + sum(lengths)
    box(cell, "diff", x, y1, x + width, y2)
    diff_boxes[row].append((x, y1, x + width, y2))
    cursor = x
    for position, net in enumerate(seq):
        if position % 2 == 0:
            centre = snap(cursor + SD / 2)
            terminals.append((centre, row, net, contacts_in(cell, centre, y1, y2, row), cell))
            cursor += SD
        else:
            gate = lengths[position // 2]
            centre = snap(cursor + gate / 2)
            pad_y = edge + sign * PAD
            box(cell, "poly", cursor, y1 - 0.13 if row == "p" else pad_y - 0.165,
                cursor + gate, y2 + 0.13 if row == "n" else pad_y + 0.165)
            half = max(gate / 2, 0.135)
            box(cell, "poly", centre - half, pad_y - 0.165, centre + half, pad_y + 0.165)
            square(cell, "licon", centre, pad_y, 0.17)
            box(cell, "li", centre - 0.085, pad_y - 0.165, centre + 0.085, pad_y + 0.165)
            square(cell, "mcon", centre, pad_y, 0.17)
            box(cell, "npc", centre - 0.185 - max(0, gate / 2 - 0.135), pad_y - 0.185,
                centre + 0.185 + max(0, gate / 2 - 0.135), pad_y + 0.185)
            terminals.append((centre, row, net, pad_y - sign * 0.145, cell))
            cursor += gate
    return x + width + GAP


def tap(name, row, x, net):
    cell = layout.create_cell(name) if HIERARCHICAL else top
    if HIERARCHICAL:
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    y1, y2 = (YN, YN + 1.0) if row == "n" else (YP - 1.0, YP)
    box(cell, "tap", x, y1, x + SD, y2)
    tap_boxes[row].append((x, y1, x + SD, y2))
    centre = snap(x + SD / 2)
    terminals.append((centre, row, net, contacts_in(cell, centre, y1, y2, row), cell))
    return x + SD + GAP


# placement, outer edge to the axis, drawn for the a half
# the enable drivers sit at the outer edge, away from the sense nets, because sae_n and sae_in switch on the b side only
# the b half is its mirror image with a and b exchanged, and carries the sense enable path in place of the precharge one
def half(side, enable):
    inner, driven, source = enable
    out = "dout" if side == "a" else "qb"
    n_row = [
        (None, None, ["vss"]),
        (0.42, 0.15, [inner, source, "vss"]),
        (1.0, 0.15, [driven, inner, "vss"]),
        (None, None, ["vss"]),
        (0.42, 0.15, ["wbl_a", "wwl", "q_a"]),
        (0.64, 0.15, ["q_a", "qb_a", "vss", "q_a", "qb_a"]),
        (0.42, 0.15, ["wblb_a", "wwl", "qb_a"]),
        (0.42, 0.15, ["win_a", "latch_a", "vss"]),
        (0.42, 0.15, ["hold_a", "win_a", "vss", "hold_b", "hold_a"]),
        (0.42, 0.15, [out, "hold_a", "vss"]),
        (None, None, ["vss"]),
        (0.42, 0.5, ["drain_a", "win_a", "tail"]),
        (2.0, 0.3, ["drain_a", "latch_b", "latch_a", "latch_b", "drain_a"]),
        (2.0, 0.15, ["vss", "sae", "tail"]),
        (None, None, ["vss"]),
        (0.84, 0.15, ["mid_a", "q_a", "vss"]),
        (0.42, 0.3, ["rbl_a", "rwl0", "mid_a"]),
    ]
    p_row = [
        (None, None, ["vvdd"]),
        (0.84, 0.15, [inner, source, "vvdd"]),
        (2.0, 0.15, [driven, inner, "vvdd"]),
        (None, None, ["vvdd"]),
        (0.42, 0.15, ["q_a", "qb_a", "vvdd", "q_a", "qb_a"]),
        (None, None, ["vvdd"]),
        (0.84, 0.15, ["win_a", "latch_a", "vvdd"]),
        (1.26, 0.15, ["vvdd", "win_a", "stack_a", "hold_b", "hold_a"]),
        (0.84, 0.15, [out, "hold_a", "vvdd"]),
        (1.0, 0.5, ["latch_a", "sae", "vvdd"]),
        (1.0, 0.3, ["latch_a", "latch_b", "vvdd"]),
        (0.42, 0.15, ["rbl_a", "pch_n", "vvdd"]),
        (None, None, ["vvdd"]),
    ]
    swap = {"_a": "_" + side, "_b": "_b" if side == "a" else "_a"}
    fix = lambda nets: [n[:-2] + swap[n[-2:]] if n[-2:] in swap else n for n in nets]
    return [(row, [(w, l, fix(nets)) for w, l, nets in devices]) for row, devices in (("n", n_row), ("p", p_row))]


def width_of(w, l, seq):
    if w is None:
        return SD + GAP
    gates = len(seq) // 2
    return SD * (gates + 1) + (l * gates) + GAP


# sense input pair, common centroid ABBA with a shorted dummy at each end
PAIR = ["tail", "tail", "tail", "rbl_a", "drain_a", "rbl_a", "tail", "rbl_b", "drain_b", "rbl_b", "tail",
        "rbl_b", "drain_b", "rbl_b", "tail", "rbl_a", "drain_a", "rbl_a", "tail", "tail", "tail"]
pair_width = width_of(1.5, 0.5, PAIR) - GAP
EQUALISE = ["rbl_a", "pch_n", "rbl_b"]
equalise_width = width_of(0.42, 0.15, EQUALISE) - GAP

tile("input_pair", "n", snap(-pair_width / 2), 1.5, PAIR, 0.5)
tile("equalise", "p", snap(-equalise_width / 2), 0.42, EQUALISE)

for side, enable, mirror in (("a", ("pch", "pch_n", "pch_in"), -1), ("b", ("sae_n", "sae", "sae_in"), 1)):
    for row, devices in half(side, enable):
        centre_width = pair_width if row == "n" else equalise_width
        x = centre_width / 2 + GAP
        for number, (w, l, nets) in enumerate(reversed(devices)):
            size = width_of(w, l, nets)
            left = x if mirror > 0 else -x - size + GAP
            left = snap(left)
            nets_drawn = nets if mirror > 0 else nets[::-1]
            label = f"tile_{row}{number}_{side}"
            if w is None:
                tap(label, row, left, nets[0])
            else:
                tile(label, row, left, w, nets_drawn, l)
            x += size

# implants and well
for row, own, opposite in (("n", "nsdm", "psdm"), ("p", "psdm", "nsdm")):
    devices = db.Region()
    for b in diff_boxes[row] + tap_boxes[row]:
        devices.insert(db.DBox(*b).to_itype(layout.dbu))
    extent = devices.bbox().enlarged(125)
    taps = db.Region()
    for b in tap_boxes[row]:
        taps.insert(db.DBox(*b).to_itype(layout.dbu).enlarged(125))
    top.shapes(index[opposite]).insert(taps)
    top.shapes(index[own]).insert(db.Region(extent) - taps)
    if row == "p":
        top.shapes(index["nwell"]).insert(devices.bbox().enlarged(300))

# routing channels: nmos below, pmos above, met3 risers for nets in both
nets_by_row = {"n": {}, "p": {}}
for x, row, net, hook, cell in terminals:
    nets_by_row[row].setdefault(net, []).append(x)
both = sorted(set(nets_by_row["n"]) & set(nets_by_row["p"]))
SUPPLY = {"n": "vss", "p": "vvdd"}


def mirror_name(net):
    if net.endswith("_a"):
        return net[:-2] + "_b"
    if net.endswith("_b"):
        return net[:-2] + "_a"
    pairs = {"dout": "qb", "pch": "sae_n", "pch_in": "sae_in"}
    pairs.update({b: a for a, b in pairs.items()})
    return pairs.get(net, net)


def mirrored(span):
    return (-span[1], -span[0])


def union(first, second):
    return (min(first[0], second[0]), max(first[1], second[1]))


def apart(first, second):
    return first[1] + 0.4 < second[0] or second[1] + 0.4 < first[0]


# the sae riser carries both lift capacitors, so it runs up the axis
# each bitline riser stands on the outermost bitline terminal, and other risers keep CLEAR from it
# risers are placed on the a side and mirrored, so pch_n gets one on each side
riser = {"sae": [0.0]}
for net in ("rbl_a", "rbl_b"):
    xs = nets_by_row["n"][net] + nets_by_row["p"][net]
    riser[net] = [max(xs, key=abs)]
wanted = {}
for net in both:
    if net in riser:
        continue
    xs = nets_by_row["n"][net] + nets_by_row["p"][net]
    if mirror_name(net) == net:
        wanted[net] = sum(x for x in xs if x < 0) / len([x for x in xs if x < 0])
    elif sum(xs) < 0:
        wanted[net] = sum(xs) / len(xs)
previous = 0.0
for net in sorted(wanted, key=lambda n: abs(wanted[n])):
    place = max(abs(wanted[net]), previous + LINE_PITCH)
    if abs(place - abs(riser["rbl_a"][0])) < CLEAR:
        place = abs(riser["rbl_a"][0]) + CLEAR
    place = snap(place)
    partner = mirror_name(net)
    riser[net] = [-place] + ([place] if partner == net else [])
    if partner != net:
        riser[partner] = [place]
    previous = place

# every track is its own mirror image: a net and its partner share a track where they are apart,
# and pairs that cross the axis take two tracks between supply shields, so both see the same neighbours
spans = {"n": {}, "p": {}}
for row in ("n", "p"):
    for net, xs in nets_by_row[row].items():
        xs = xs + riser.get(net, [])
        spans[row][net] = (min(xs) - 0.2, max(xs) + 0.2)
    for net in list(spans[row]):
        partner = mirror_name(net)
        if partner in spans[row]:
            spans[row][net] = union(spans[row][net], mirrored(spans[row][partner]))

tracks = {"n": [], "p": []}
track_of = {}
deeper = {}
for row in ("n", "p"):
    supply = SUPPLY[row]
    crossing = sorted(net for net in spans[row] if net.endswith("_a") and not net.startswith("rbl")
                      and mirror_name(net) in spans[row]
                      and not apart(spans[row][net], spans[row][mirror_name(net)]))
    track_of[(row, supply)] = []
    for net in crossing:
        partner = mirror_name(net)
        for name in (supply, net, partner):
            tracks[row].append([spans[row][supply if name == supply else name]])
            track_of.setdefault((row, name), []).append(len(tracks[row]) - 1)
        deeper[(row, net)] = deeper[(row, partner)] = len(tracks[row]) - 1
    tracks[row].append([spans[row][supply]])
    track_of[(row, supply)].append(len(tracks[row]) - 1)
    shared = len(tracks[row])

    rest = [n for n in spans[row] if (row, n) not in track_of and not n.startswith("rbl")]
    for net in sorted(rest, key=lambda n: (-(spans[row][n][1] - spans[row][n][0]), n)):
        if (row, net) in track_of:
            continue
        partner = mirror_name(net)
        group = [net] + ([partner] if partner != net and partner in spans[row] else [])
        for number in range(shared, len(tracks[row]) + 1):
            if number == len(tracks[row]):
                tracks[row].append([])
            if all(apart(spans[row][g], taken) for g in group for taken in tracks[row][number]):
                for g in group:
                    tracks[row][number].append(spans[row][g])
                    track_of[(row, g)] = [number]
                break


# the bitlines take the innermost tracks, clear of other tracks, so that the gate straps stay short
# the a and b tracks are mirror images and differ only in depth
def depth_y(row, number):
    if row == "n":
        return YN - 1.0 - SPLIT - CLEAR - PITCH * number
    return YP + 1.0 + CLEAR + PITCH * number


def track_ys(row, net):
    if net in ("rbl_a", "rbl_b"):
        depth = SPLIT if (row, net) == ("n", "rbl_b") else 0.0
        return [YN - 1.0 - depth if row == "n" else YP + 1.0]
    return [depth_y(row, number) for number in track_of[(row, net)]]


def track_y(row, net):
    return track_ys(row, net)[0]


deepest = track_y("n", "rbl_b")
for row in ("n", "p"):
    for net in nets_by_row[row]:
        low, high = spans[row][net]
        for y in track_ys(row, net):
            box(top, "met2", low, y - TRACK / 2, high, y + TRACK / 2)

# straps of a crossing pair, and of both bitlines, all reach the deeper track of the two, so that both carry the same metal
for x, row, net, hook, cell in terminals:
    ys = track_ys(row, net)
    if (row, net) in (("n", "rbl_a"), ("n", "rbl_b")):
        outer = deepest
    elif (row, net) in deeper:
        outer = depth_y(row, deeper[(row, net)])
    else:
        outer = min(ys) if row == "n" else max(ys)
    end = outer - 0.16 if row == "n" else outer + 0.16
    box(cell, "met1", x - STRAP / 2, hook, x + STRAP / 2, end)
    for y in ys:
        square(cell, "via1", x, y, 0.15)

bottom = {net: track_y("n", net) for net in riser}
upper = {net: track_y("p", net) for net in riser}
for net, xs in riser.items():
    for x in xs:
        y1, y2 = bottom[net], upper[net]
        if net in ("rbl_a", "rbl_b"):
            y1 = deepest
            y2 = y1 + BITLINE - 0.2
        box(top, "met3", x - LINE / 2, y1 - 0.2, x + LINE / 2, y2 + 0.2)
        for y in (bottom[net], upper[net]):
            square(top, "via2", x, y, 0.2)

# lift capacitors, bottom plate on sae and top plate to each bitline
channel_top = depth_y("p", len(tracks["p"]) - 1) + TRACK / 2
plate_y = snap(channel_top + 2.0)
box(top, "met3", -2.44, plate_y, 2.44, plate_y + 1.68)
box(top, "met3", -LINE / 2, upper["sae"], LINE / 2, plate_y + 0.5)
for sign, net in ((-1, "rbl_a"), (1, "rbl_b")):
    cx, cy = sign * 1.6, plate_y + 0.84
    box(top, "capm", cx - 0.7, cy - 0.7, cx + 0.7, cy + 0.7)
    for dx in (-0.2, 0.2):
        for dy in (-0.2, 0.2):
            square(top, "via3", cx + dx, cy + dy, 0.2)
    box(top, "met4", cx - 0.5, cy - 0.5, cx + 0.5, cy + 0.5)
    box(top, "met4", min(cx, riser[net][0]), cy - 0.25, max(cx, riser[net][0]), cy + 0.25)
    box(top, "met4", riser[net][0] - 0.25, cy - 0.25, riser[net][0] + 0.25, cy + 0.25)
    square(top, "via3", riser[net][0], cy, 0.2)

# port labels
for net in ("wbl_a", "wblb_a", "wbl_b", "wblb_b", "wwl", "rwl0", "pch_in", "sae_in", "dout", "vss"):
    row = "n"
    xs = nets_by_row[row][net]
    top.shapes(index["met2.label"]).insert(db.DText(net, db.DTrans(db.DVector(min(xs), track_y(row, net)))))
xs = nets_by_row["p"]["vvdd"]
top.shapes(index["met2.label"]).insert(db.DText("vvdd", db.DTrans(db.DVector(min(xs), track_y("p", "vvdd")))))
for net in ("rbl_a", "rbl_b"):
    top.shapes(index["met3.label"]).insert(db.DText(net, db.DTrans(db.DVector(riser[net][0], deepest + BITLINE - 0.5))))

layout.write(OUTPUT)
print(f"wrote {OUTPUT}")
