import sys
import klayout.db as db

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
TRACK = 0.28       # met2 track
PITCH = 0.60       # track pitch
LINE = 0.40        # met3 riser
LINE_PITCH = 0.80
GAP = 0.60         # diffusion gap between tiles
PAD = 0.45         # gate contact centre from the diffusion edge
EDGE = 1.0         # outer track centre from the diffusion edge
BACK = 0.60        # gap between rows that stand back to back
BITLINE = 40.0     # 16 cell pitches of 2.5 um
PLATE = 2.44       # half width of the lift capacitor plate

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("wavid_core")
index = {name: layout.layer(*pair) for name, pair in LAYERS.items()}


def box(layer, x1, y1, x2, y2):
    top.shapes(index[layer]).insert(db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def snap(value):
    return round(value / 0.005) * 0.005


# placement, axis outward, drawn for the a half
# each band is an nmos and a pmos row facing one channel, and the b half mirrors the a half with a and b exchanged
# a tile is (w, l, nets) with diffusion and gate nets alternating, None a tap and "" an uncontacted series node
CENTRE = {
    "nl": (0.42, 0.15, ["pch", "pch_in", "vss", "sae_in", "sae_n"]),
    "pl": (0.42, 0.15, ["vvdd", "pch_n", "rbl_a", "pch_n", "rbl_b", "pch_n", "vvdd"]),
    # sense input pair, common centroid with a shorted dummy at each end
    "ns": (1.5, 0.5, ["tail", "tail", "tail", "rbl_a", "drain_a", "rbl_a", "tail", "rbl_b", "drain_b", "rbl_b", "tail",
                      "rbl_b", "drain_b", "rbl_b", "tail", "rbl_a", "drain_a", "rbl_a", "tail", "tail", "tail"]),
}
HALF = {
    # the second enable stages are split into two halves, one on each side, so that both paths load the two sides alike
    "nl": [(0.5, 0.15, ["pch_n", "pch", "vss", "sae_n", "sae"]),
           (0.42, 0.15, ["vss", "hold_b", "hold_a", "win_a", "vss", "hold_a", "dout"]),
           None],
    "pl": [(0.84, 0.15, ["pch", "pch_in", "vvdd"], ["sae_n", "sae_in", "vvdd"]),
           (1.0, 0.15, ["pch_n", "pch", "vvdd", "sae_n", "sae"]),
           (1.26, 0.15, ["hold_a", "hold_b", "", "win_a", "vvdd"]),
           (0.84, 0.15, ["vvdd", "hold_a", "dout"]),
           None],
    "ps": [(1.0, [0.3, 0.5], ["vvdd", "latch_b", "latch_a", "sae", "vvdd"]),
           (0.84, 0.15, ["vvdd", "latch_a", "win_a"]),
           (0.42, 0.15, ["drain_a", "sae", "drain_b"]),
           None],
    "ns": [(2.0, 0.15, ["tail", "sae", "vss"]),
           (0.42, 0.5, ["tail", "win_a", "drain_a"]),
           (4.0, 0.3, ["drain_a", "latch_b", "latch_a"]),
           (0.42, 0.15, ["vss", "latch_a", "win_a"]),
           None],
    "nc": [(0.42, 0.3, ["rbl_a", "rwl0", "mid_a"]),
           (0.84, 0.15, ["mid_a", "q_a", "vss"]),
           (0.42, 0.15, ["wbl_a", "wwl", "q_a"]),
           (0.64, 0.15, ["q_a", "qb_a", "vss", "q_a", "qb_a"]),
           (0.42, 0.15, ["qb_a", "wwl", "wblb_a"]),
           None],
    "pc": [("skip", 4.3),
           (0.42, 0.15, ["q_a", "qb_a", "vvdd", "q_a", "qb_a"]),
           None],
}
BANDS = [("nl", "pl", "enable"), ("ps", "ns", "sense"), ("nc", "pc", "cell")]

# channel tracks, bottom row to top row, with the nets of one entry sharing a track
# pairs that cross the axis take two adjacent tracks between supply tracks, so that both see the same neighbours
TRACKS = {
    "enable": [["vss"], ["dout", "qb"], ["vss"], ["hold_a"], ["hold_b"], ["vvdd"], ["win_a", "win_b"],
               ["pch_in", "sae_in"], ["pch"], ["sae_n"], ["sae"], ["pch_n"], ["rbl_a", "rbl_b"], ["vvdd"]],
    "sense": [["sae"], ["vvdd"], ["latch_a"], ["latch_b"], ["vss"], ["win_a", "win_b"], ["rbl_a"], ["rbl_b"], ["vss"],
              ["drain_a"], ["drain_b"], ["vss"], ["tail"]],
    "cell": [["vss"], ["rbl_a", "rbl_b"], ["rwl0"], ["mid_a", "mid_b"], ["wwl"], ["wbl_a", "wbl_b"],
             ["wblb_a", "wblb_b"], ["q_a", "q_b"], ["qb_a", "qb_b"], ["vvdd"]],
}


def mirror_name(net):
    if net.endswith("_a"):
        return net[:-2] + "_b"
    if net.endswith("_b"):
        return net[:-2] + "_a"
    pairs = {"dout": "qb", "pch_in": "sae_in"}
    pairs.update({b: a for a, b in pairs.items()})
    return pairs.get(net, net)


def strip(net):
    return net if isinstance(net, tuple) else (net, SD)


def width_of(w, l, nets):
    gates = len(nets) // 2
    lengths = l if isinstance(l, list) else [l] * gates
    return sum(strip(n)[1] for n in nets[::2]) + sum(lengths)


# rows and channels from the bottom up: a bottom row hangs from its top edge, a top row rests on its bottom edge
rows = {}
track_ys = {}
tallest = {}
y = 0.0
for low, high, channel in BANDS:
    for row in (low, high):
        tallest[row] = max(t[0] for t in HALF[row] + [CENTRE.get(row)] if t and t[0] != "skip")
    rows[low] = {"base": y + tallest[low], "up": False, "channel": channel}
    first = y + tallest[low] + EDGE
    for number, entry in enumerate(TRACKS[channel]):
        for net in entry:
            track_ys.setdefault((channel, net), []).append(first + PITCH * number)
    base = first + PITCH * (len(TRACKS[channel]) - 1) + EDGE
    rows[high] = {"base": base, "up": True, "channel": channel}
    y = base + tallest[high] + BACK

terminals = []
diff_boxes = {}
tap_boxes = {}


def contacts(x, y1, y2, up):
    count = int((y2 - y1 - 0.29) / 0.34 + 1e-6) + 1
    span = (count - 1) * 0.34 + 0.17
    start = y1 + (y2 - y1 - span) / 2 + 0.085
    ys = [snap(start + k * 0.34) for k in range(count)]
    for yc in ys:
        square("licon", x, yc, 0.17)
    box("li", x - 0.085, ys[0] - 0.165, x + 0.085, ys[-1] + 0.165)
    # mcon spacing is 0.19, so every other licon gets one, starting at the channel side
    order = ys if up else ys[::-1]
    for yc in order[::2]:
        square("mcon", x, yc, 0.17)
    far = order[::2][-1]
    return far + 0.145 if up else far - 0.145


def tile(row, x, w, l, seq):
    r = rows[row]
    lengths = l if isinstance(l, list) else [l] * (len(seq) // 2)
    y1, y2 = (r["base"], r["base"] + w) if r["up"] else (r["base"] - w, r["base"])
    sign = -1 if r["up"] else 1
    pad_y = r["base"] + sign * PAD
    width = width_of(w, lengths, seq)
    box("diff", x, y1, x + width, y2)
    diff_boxes.setdefault(row, []).append((x, y1, x + width, y2))
    cursor = x
    for position, net in enumerate(seq):
        if position % 2 == 0:
            net, size = strip(net)
            centre = snap(cursor + size / 2)
            if net:
                terminals.append((centre, row, net, contacts(centre, y1, y2, r["up"])))
            cursor += size
            continue
        gate = lengths[position // 2]
        centre = snap(cursor + gate / 2)
        box("poly", cursor, min(pad_y - 0.165, y1 - 0.13), cursor + gate, max(pad_y + 0.165, y2 + 0.13))
        half = max(gate / 2, 0.135)
        box("poly", centre - half, pad_y - 0.165, centre + half, pad_y + 0.165)
        square("licon", centre, pad_y, 0.17)
        box("li", centre - 0.085, pad_y - 0.165, centre + 0.085, pad_y + 0.165)
        square("mcon", centre, pad_y, 0.17)
        box("npc", centre - 0.185 - max(0, gate / 2 - 0.135), pad_y - 0.185,
            centre + 0.185 + max(0, gate / 2 - 0.135), pad_y + 0.185)
        terminals.append((centre, row, net, pad_y - sign * 0.145))
        cursor += gate


def tap(row, x, net):
    r = rows[row]
    y1, y2 = (r["base"], r["base"] + 1.0) if r["up"] else (r["base"] - 1.0, r["base"])
    box("tap", x, y1, x + SD, y2)
    tap_boxes.setdefault(row, []).append((x, y1, x + SD, y2))
    terminals.append((snap(x + SD / 2), row, net, contacts(snap(x + SD / 2), y1, y2, r["up"])))


SUPPLY = {"nl": "vss", "ns": "vss", "nc": "vss", "pl": "vvdd", "ps": "vvdd", "pc": "vvdd"}
for row in rows:
    start = GAP / 2
    if row in CENTRE:
        w, l, nets = CENTRE[row]
        start = width_of(w, l, nets) / 2
        tile(row, snap(-start), w, l, nets)
        start += GAP
    for side in ("a", "b"):
        x = start
        for entry in HALF[row]:
            if entry and entry[0] == "skip":
                x += entry[1]
                continue
            size = SD if entry is None else width_of(entry[0], entry[1], entry[2])
            left = snap(x if side == "b" else -x - size)
            if entry is None:
                tap(row, left, SUPPLY[row])
            else:
                w, l, nets = entry[:3]
                if side == "b":
                    nets = entry[3] if len(entry) > 3 else [mirror_name(n) if n else n for n in nets]
                if side == "a":
                    nets, l = nets[::-1], (l[::-1] if isinstance(l, list) else l)
                tile(row, left, w, l, nets)
            x += size + GAP

# implants and wells: rows back to back share them
implants = {"nsdm": db.Region(), "psdm": db.Region()}
for row in rows:
    own, opposite = ("nsdm", "psdm") if row[0] == "n" else ("psdm", "nsdm")
    for b in diff_boxes.get(row, []):
        implants[own].insert(db.DBox(*b).to_itype(layout.dbu).enlarged(125))
    for b in tap_boxes.get(row, []):
        implants[opposite].insert(db.DBox(*b).to_itype(layout.dbu).enlarged(125))
for own, opposite in (("nsdm", "psdm"), ("psdm", "nsdm")):
    taps = db.Region([db.DBox(*b).to_itype(layout.dbu).enlarged(125) for row in rows if row[0] == own[0]
                      for b in tap_boxes.get(row, [])])
    top.shapes(index[own]).insert((implants[own].sized(200).sized(-200) - taps).merged())
for group in (("pl", "ps"), ("pc",)):
    devices = db.Region()
    for row in group:
        for b in diff_boxes[row] + tap_boxes[row]:
            devices.insert(db.DBox(*b).to_itype(layout.dbu))
    top.shapes(index["nwell"]).insert(devices.bbox().enlarged(300))

# routing
by_channel = {}
for x, row, net, hook in terminals:
    by_channel.setdefault(rows[row]["channel"], {}).setdefault(net, []).append(x)
assert {(c, n) for c, nets in by_channel.items() for n in nets} == set(track_ys)

# the lift capacitors sit on the axis where the two middle pmos rows stand back to back
cap_y = snap((rows["pl"]["base"] + tallest["pl"] + rows["ps"]["base"] - tallest["ps"]) / 2)

# riser placement, axis outward, clear of the capacitor plate
wanted = {"sae": 0.0}
for net in sorted({n for c, n in track_ys}):
    channels = [c for c in by_channel if net in by_channel[c]]
    xs = [x for c in channels for x in by_channel[c][net]]
    if net in ("vss", "vvdd"):
        wanted[net] = -max(abs(x) for x in xs) - 1.0
    elif net.startswith("rbl") and net.endswith("_a"):
        wanted[net] = -max(abs(x) for x in by_channel["sense"][net])
    elif len(channels) > 1 and net.endswith("_a"):
        wanted[net] = sum(xs) / len(xs)
    elif len(channels) > 1 and mirror_name(net) == net and net != "sae":
        wanted[net] = sum(x for x in xs if x < 0) / len([x for x in xs if x < 0])
riser = {"sae": [0.0]}
previous = PLATE + 1.2 + LINE / 2 - LINE_PITCH
for net in sorted(wanted, key=lambda n: abs(wanted[n])):
    if net == "sae":
        continue
    place = snap(max(abs(wanted[net]), previous + LINE_PITCH))
    partner = mirror_name(net)
    riser[net] = [-place] + ([place] if partner == net else [])
    if partner != net:
        riser[partner] = [place]
    previous = place

spans = {}
for channel, nets in by_channel.items():
    for net, xs in nets.items():
        xs = xs + riser.get(net, [])
        spans[(channel, net)] = (min(xs) - 0.2, max(xs) + 0.2)
for (channel, net), span in list(spans.items()):
    other = spans.get((channel, mirror_name(net)), span)
    spans[(channel, net)] = (min(span[0], -other[1]), max(span[1], -other[0]))
for key, ys in track_ys.items():
    for yt in ys:
        box("met2", spans[key][0], yt - TRACK / 2, spans[key][1], yt + TRACK / 2)


def apart(first, second):
    return first[1] + 0.4 < second[0] or second[1] + 0.4 < first[0]


for channel, entries in TRACKS.items():
    for entry in entries:
        for first in entry:
            for second in entry:
                assert first == second or apart(spans[(channel, first)], spans[(channel, second)]), (first, second)

# straps of a crossing pair reach both tracks of the pair, so that both carry the same metal
straps = []
for x, row, net, hook in terminals:
    channel = rows[row]["channel"]
    ys = track_ys[(channel, net)]
    up = rows[row]["up"]
    near = max(ys) if up else min(ys)
    partner = track_ys.get((channel, mirror_name(net)))
    reach = ys
    if partner and partner != ys and not apart(spans[(channel, net)], spans[(channel, mirror_name(net))]):
        reach = ys + partner
    if net in ("vss", "vvdd"):
        near = max(ys) if up else min(ys)
        reach = [near]
        ys = [near]
    end = min(reach) - 0.16 if up else max(reach) + 0.16
    box("met1", x - STRAP / 2, hook, x + STRAP / 2, end)
    straps.append((x, row, net, min(hook, end), max(hook, end)))
    for yt in ys:
        square("via1", x, yt, 0.15)
# straps that meet from the two rows of a channel
for first in straps:
    for second in straps:
        if first[1] < second[1] and abs(first[0] - second[0]) < STRAP + 0.14:
            low, high = max(first[3], second[3]), min(first[4], second[4])
            assert first[2] == second[2] or high + 0.14 < low, (first, second)
            if high > low:
                box("met1", min(first[0], second[0]) - STRAP / 2, low, max(first[0], second[0]) + STRAP / 2, high)

# risers
for net, xs in riser.items():
    ys = [yt for (c, n), tys in track_ys.items() if n == net for yt in tys]
    low, high = min(ys), max(ys)
    if net.startswith("rbl"):
        high = low + BITLINE - 0.4
        bitline_top = high
    for x in xs:
        box("met3", x - LINE / 2, low - 0.2, x + LINE / 2, high + 0.2)
        for yt in ys:
            square("via2", x, yt, 0.2)

# lift capacitors, bottom plate on sae and top plate to each bitline
box("met3", -PLATE, cap_y - 0.84, PLATE, cap_y + 0.84)
for sign, net in ((-1, "rbl_a"), (1, "rbl_b")):
    cx = sign * 1.6
    box("capm", cx - 0.7, cap_y - 0.7, cx + 0.7, cap_y + 0.7)
    for dx in (-0.2, 0.2):
        for dy in (-0.2, 0.2):
            square("via3", cx + dx, cap_y + dy, 0.2)
    box("met4", cx - 0.5, cap_y - 0.5, cx + 0.5, cap_y + 0.5)
    box("met4", min(cx, riser[net][0]), cap_y - 0.25, max(cx, riser[net][0]), cap_y + 0.25)
    box("met4", riser[net][0] - 0.25, cap_y - 0.25, riser[net][0] + 0.25, cap_y + 0.25)
    square("via3", riser[net][0], cap_y, 0.2)

# port labels
for channel, net in (("cell", "wbl_a"), ("cell", "wblb_a"), ("cell", "wbl_b"), ("cell", "wblb_b"), ("cell", "wwl"),
                     ("cell", "rwl0"), ("enable", "pch_in"), ("enable", "sae_in"), ("enable", "dout"),
                     ("sense", "vss"), ("sense", "vvdd")):
    x = min(by_channel[channel][net])
    top.shapes(index["met2.label"]).insert(db.DText(net, db.DTrans(db.DVector(x, track_ys[(channel, net)][0]))))
for net in ("rbl_a", "rbl_b"):
    top.shapes(index["met3.label"]).insert(db.DText(net, db.DTrans(db.DVector(riser[net][0], bitline_top))))

layout.write(OUTPUT)
print(f"wrote {OUTPUT}")
