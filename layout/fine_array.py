# ==============================================================================
# fine_array.py        Fine comparator array drawn on SG13G2
# ==============================================================================
# Each slice is two columns of devices facing one field of vertical Metal3
# tracks between them, one track per net. Every device pin runs on a Metal2
# stub to its net's track. The slice stands in sections, master, votes, slave
# and converter, so that a track reaches only the sections of its net. Metal4
# carries the averaging nets, the rails and the clock spine across the array.
import klayout.db as db

OUTPUT = globals().get("output", "build/layout/fine_array.gds")
WRAPPER = globals().get("wrapper", "circuits/fine_array.spice")

# ------------------------------------------------------------------------------
# Pitches (um)
# ------------------------------------------------------------------------------
RING_WIDTH   = 0.78     # tap bar, as the kit's ptap1
RING_GAP     = 0.6      # tap bar to device
ROW_GAP      = 0.6      # device to device in a column
GROUP_GAP    = 0.6      # ring to ring
DEVICE_WIDTH = 6.7      # npn13G2, the widest device
TRACK_PITCH  = 0.7
TRACK_WIDTH  = 0.3
WIDE_WIDTH   = 1.0      # VSS and VCCA tracks
BAND_PITCH   = 1.0      # Metal4 averaging tracks
BAND_WIDTH   = 0.4
RAIL_WIDTH   = 2.0
RAIL_GAP     = 0.6
CLOCK_WIDTH  = 1.0      # PD rail
SPINE_WIDTH  = 8.0      # CKP and CKN spine
SPINE_GAP    = 1.0      # spine cut between columns
FIELD_GAP    = 1.0      # device ring to track field
STUB_SPACE   = 0.45     # Metal2 stubs of the two columns, centre to centre
SHIFT_STEP   = 0.25     # right column's shift while its stubs meet the left's
SLICES       = 16

# Metal4 sheet and Via3 resistance (ohm), typical, from the kit's extraction
# technology
METAL4_SHEET = 0.088
VIA3_OHM     = 9.0
CLOCK_LOAD   = 1.34e-12 # CKP of the whole array, for the printed skew

DEVICE_X   = RING_WIDTH + RING_GAP
RING_RIGHT = DEVICE_X + DEVICE_WIDTH + RING_GAP + RING_WIDTH
TRACK_X0   = RING_RIGHT + FIELD_GAP

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0),
          "Metal2": (10, 0), "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0),
          "Metal3": (30, 0), "NWell": (31, 0), "ThickGateOx": (44, 0),
          "Via3": (49, 0), "Metal4": (50, 0)}
LAYER = {name: layout.layer(*number) for name, number in LAYERS.items()}
LABEL = {"Metal3": layout.layer(30, 25), "Metal4": layout.layer(50, 25)}


def snap(value):
    return round(value / 0.005) * 0.005


def box(cell, name, x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    cell.shapes(LAYER[name]).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def via(cell, name, x, y):
    x, y = snap(x), snap(y)
    box(cell, name, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# ------------------------------------------------------------------------------
# Tracks of a slice
# ------------------------------------------------------------------------------
# Nets that never meet in height share a slot: master, votes, slave and
# converter take turns. The field is symmetric about its middle slot, the
# master's latch emitter, with P devices on the left and N devices on the
# right. The three pairs of master outputs in the votes (own, lower and upper
# master) and the master inputs stand mirrored about it, with an empty slot
# beside each track. A clock, tail or slave output two slots from one side of
# a pair and not the other gave that master an offset and hysteresis of up to
# 2.5 mV on the extraction, and slave outputs two slots from the vote tracks
# moved every master's level away from its last decision. Tails, emitters,
# clocks and slave outputs stand at the two ends behind a VSS track, where
# every stub that reaches them crosses both tracks of each pair. CKP and CKN
# stand at opposite ends, because side by side over the whole row they
# coupled 570 fF, which the opposite swing doubles. The slave outputs, LEVEL
# and OUT keep an empty slot on each side, and HOLD keeps three slots from
# LEVEL, whose 9 fF beside it let HOLD take 700 ps to fall. The two ends have
# equal widths, so that the middle of the field is the middle of the slice.
LEFT_END  = [["NBIAS"], [], [], ["CKN"], [], ["slavep"], [], ["mtrack", "lower"], ["upper"],
             ["mtail", "stail"], ["VSS"]]
MIDDLE    = [["bufferp"], ["INP", "UPP", "buffern"], ["buffer"], ["LOWP", "gatep"], ["gaten"],
             ["MASTERP", "pbias"], [], ["mlatch", "level"], [], ["MASTERN"], ["hold"],
             ["LOWN", "common"], [], ["INN", "UPN", "OUT"], ["loadout"]]
RIGHT_END = [["VSS_RIGHT"], ["VDDD"], ["slatch"], ["middle"], [], ["slaven"], [], ["CKP"], [], ["VCCA"]]
SLOTS = LEFT_END + MIDDLE + RIGHT_END
WIDE = ("VSS", "VCCA", "VSS_RIGHT")
TWIN = {"VSS": "VSS_RIGHT"}

TRACK_X = {}
x = TRACK_X0
for slot, nets in enumerate(SLOTS):
    width = WIDE_WIDTH if nets and nets[0] in WIDE else TRACK_WIDTH
    x += width / 2
    for net in nets:
        TRACK_X[net] = (x, width, slot)
    x += width / 2 + TRACK_PITCH - TRACK_WIDTH
SLICE_WIDTH = x - TRACK_PITCH + TRACK_WIDTH + FIELD_GAP + RING_RIGHT
assert abs(2 * TRACK_X["mlatch"][0] - SLICE_WIDTH) < 0.01, "field off the middle"
for pair in (("slavep", "slaven"), ("CKN", "CKP")):
    assert abs(TRACK_X[pair[0]][0] + TRACK_X[pair[1]][0] - SLICE_WIDTH) < 0.01, f"{pair} off the mirror"


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
# A column is drawn with its track field to its right. The right column of a
# slice is drawn so and placed mirrored, so its stubs aim at the mirrored
# tracks.
class Column:
    def __init__(self, cell, mirrored):
        self.cell = cell
        self.mirrored = mirrored
        self.stubs = []

    def net(self, net):
        return TWIN.get(net, net) if self.mirrored else net

    def track_x(self, net):
        x = TRACK_X[self.net(net)][0]
        return SLICE_WIDTH - x if self.mirrored else x

    def slice_x(self, x):
        return SLICE_WIDTH - x if self.mirrored else x


def npn(c, b, e):
    return ("npn13G2", {"Nx": 1}, {"C": c, "B": b, "E": e})


def rppd(length, a, b, width="1u"):
    return ("rppd", {"w": width, "l": length, "b": "0"}, {"A": a, "B": b})


def mos(kind, w, l, ng, d, g, s):
    return (kind, {"w": w, "l": l, "ng": str(ng)}, {"D": d, "G": g, "S": s})


def shapes(master, name):
    region = db.Region(master.begin_shapes_rec(LAYER[name]))
    return sorted((p.bbox().to_dtype(layout.dbu) for p in region.merged().each()), key=lambda b: (b.left, b.bottom))


def stub(column, net, x_pin, y, via1=True):
    x_pin, y = snap(x_pin), snap(y)
    x_track = column.track_x(net)
    box(column.cell, "Metal2", x_pin - 0.145, y - 0.1, x_track + 0.145, y + 0.1)
    if via1:
        via(column.cell, "Via1", x_pin, y)
    via(column.cell, "Via2", x_track, y)
    ends = sorted((column.slice_x(x_pin - 0.145), column.slice_x(x_track + 0.145)))
    column.stubs.append((column.net(net), y, ends[0], ends[1]))


def place(column, entry, y, flipped=False):
    """Draw one device with its bottom at y and its stubs, and return its top."""
    cell = column.cell
    kind, params, pins = entry
    master = layout.create_cell(kind, "SG13_dev", params)
    frame = master.dbbox()
    shift = db.DVector(DEVICE_X - frame.left, y - frame.bottom)
    trans = db.DTrans(shift)
    if flipped:
        assert kind == "npn13G2"
        trans = db.DTrans(db.DTrans.M0, db.DVector(DEVICE_X - frame.left, y + frame.top))
    cell.insert(db.DCellInstArray(master.cell_index(), trans))
    top = y + frame.height()

    if kind == "npn13G2":
        bars = sorted(shapes(master, "Metal1"), key=lambda b: b.bottom)
        base, collector = bars[0], bars[-1]
        emitter = shapes(master, "Metal2")[0]
        for pin, bar in (("B", base), ("C", collector)):
            centre = trans * bar.center()
            stub(column, pins[pin], centre.x, centre.y)

        # join a neutralising device's emitter to its base inside the device, so
        # that its wiring couples to the slave as the voting device's does
        if pins["E"] == pins["B"]:
            x = base.center().x
            strap = db.DBox(x - 0.1, base.center().y, x + 0.1, emitter.bottom + 0.1).transformed(trans)
            box(cell, "Metal2", strap.left, strap.bottom, strap.right, strap.top)
        else:
            centre = trans * emitter.center()
            stub(column, pins["E"], centre.x, centre.y, via1=False)
    elif kind == "rppd":
        pads = sorted((b.moved(shift) for b in shapes(master, "Metal1")), key=lambda b: b.bottom)
        stub(column, pins["A"], pads[0].center().x, pads[0].center().y)
        stub(column, pins["B"], pads[1].center().x, pads[1].center().y)
    else:
        active = shapes(master, "Activ")[0].moved(shift)
        strips = [b.moved(shift) for b in shapes(master, "Metal1")]
        gates = [b.moved(shift) for b in shapes(master, "GatPoly")]
        # short devices take the source below their active
        y_source, y_drain = active.bottom + 0.4, active.top - 0.4
        if active.height() < 1.4:
            y_source, y_drain = active.bottom - 0.35, max(active.center().y, active.bottom + 0.1)
        for role, y_stub in (("S", y_source), ("D", y_drain)):
            xs = [s.center().x for i, s in enumerate(strips) if (i % 2 == 0) == (role == "S")]
            for x_strip in xs:
                box(cell, "Metal1", x_strip - 0.105, y_stub - 0.145, x_strip + 0.105, y_stub + 0.145)
                if y_stub < active.bottom:
                    box(cell, "Metal1", x_strip - 0.08, y_stub, x_strip + 0.08, active.bottom + 0.1)
                via(cell, "Via1", x_strip, y_stub)
            stub(column, pins[role], xs[0], y_stub, via1=False)

        # gate bar above the fingers
        poly_top = gates[0].top
        x0 = min(gates[0].left, gates[0].center().x - 0.2)
        x1 = max(gates[-1].right, gates[-1].center().x + 0.2)
        box(cell, "GatPoly", x0, poly_top - 0.1, x1, poly_top + 0.36)
        for g in gates:
            box(cell, "Cont", g.center().x - 0.08, poly_top + 0.1, g.center().x + 0.08, poly_top + 0.26)
        box(cell, "Metal1", x0, poly_top + 0.05, x1, poly_top + 0.31)
        x_gate = (x0 + x1) / 2
        stub(column, pins["G"], x_gate, poly_top + 0.18)
        top = max(top, poly_top + 0.8)
    return top


def ring(column, y0, y1, tap, net):
    """Tap ring around a group, tied to its net's track at both ends."""
    cell = column.cell
    x0, x1 = 0.0, RING_RIGHT
    w = RING_WIDTH
    bars = [(x0, y0, x1, y0 + w), (x0, y1 - w, x1, y1), (x0, y0, x0 + w, y1), (x1 - w, y0, x1, y1)]
    for bx0, by0, bx1, by1 in bars:
        box(cell, "Activ", bx0, by0, bx1, by1)
        box(cell, "Metal1", bx0, by0, bx1, by1)
        if tap == "p":
            box(cell, "pSD", bx0 - 0.03, by0 - 0.03, bx1 + 0.03, by1 + 0.03)
    for horizontal, (bx0, by0, bx1, by1) in zip((1, 1, 0, 0), bars):
        if horizontal:
            count = int((bx1 - bx0 - 0.3) / 0.36)
            ys = [(by0 + by1) / 2] * count
            xs = [bx0 + 0.23 + 0.36 * i for i in range(count)]
        else:
            count = int((by1 - by0 - 2 * w - 0.4) / 0.36)
            xs = [(bx0 + bx1) / 2] * count
            ys = [by0 + w + 0.28 + 0.36 * i for i in range(count)]
        for cx, cy in zip(xs, ys):
            box(cell, "Cont", cx - 0.08, cy - 0.08, cx + 0.08, cy + 0.08)
    if tap == "n":
        box(cell, "NWell", x0 - 0.65, y0 - 0.65, x1 + 0.65, y1 + 0.65)
    for y in (y0 + w / 2, y1 - w / 2):
        stub(column, net, x1 - w / 2, y)


def group(column, y, devices, tap="p", net="VSS"):
    """A column of devices in one tap ring. A row of fixed height may stay empty."""
    if tap == "n":
        y += RING_WIDTH + 0.8
    y_device = y + RING_WIDTH + RING_GAP
    for entry in devices:
        if entry[0] == "row":
            height, entry = entry[1:]
            if entry:
                assert place(column, entry, y_device) <= y_device + height
            y_device += height + ROW_GAP
        elif entry[0] == "flipped":
            y_device = place(column, entry[1], y_device, flipped=True) + ROW_GAP
        else:
            y_device = place(column, entry, y_device) + ROW_GAP
    y_top = y_device - ROW_GAP + RING_GAP + RING_WIDTH
    ring(column, y, y_top, tap, net)
    if any(entry[0].endswith("HV") for entry in devices):
        box(column.cell, "ThickGateOx", -0.3, y - 0.3, RING_RIGHT + 0.3, y_top + 0.3)
    return y_top + (RING_WIDTH + 0.8 if tap == "n" else 0.0) + GROUP_GAP


# ------------------------------------------------------------------------------
# Master latch
# ------------------------------------------------------------------------------
# Each side of the field holds half the tail and one clock device, and the
# input devices stand in a common centroid across the two columns, P N N P on
# the left and N P P N on the right. The latch devices stand four to a side,
# P on the left and N on the right. Every list below runs bottom up, one
# entry per instance, so a group of more instances is a longer list.
MASTER = {
    "tail":   mos("nmosHV", "30u", "0.5u", 3, "mtail", "NBIAS", "VSS"),
    "track":  npn("mtrack", "CKN", "mtail"),
    "hold":   npn("mlatch", "CKP", "mtail"),
    "inp":    npn("MASTERN", "INP", "mtrack"),
    "inn":    npn("MASTERP", "INN", "mtrack"),
    "latchp": npn("MASTERP", "MASTERN", "mlatch"),
    "latchn": npn("MASTERN", "MASTERP", "mlatch"),
    "loadp":  rppd("3.57u", "VCCA", "MASTERP", width="2u"),
    "loadn":  rppd("3.57u", "VCCA", "MASTERN", width="2u"),
}
MASTER_LEFT  = [["tail"], ["track", "inp", "inn", "inn", "inp"] + ["latchp"] * 4 + ["loadp"]]
MASTER_RIGHT = [["tail"], ["hold", "inn", "inp", "inp", "inn"] + ["latchn"] * 4 + ["loadn"]]


# ------------------------------------------------------------------------------
# Averaging slave
# ------------------------------------------------------------------------------
# Votes of the P outputs on the left and of the N outputs on the right, each
# neutralising device beside its voting device, next to the averaging band
SLAVE = {
    "clock_lower":  npn("lower", "CKP", "stail"),
    "clock_middle": npn("middle", "CKP", "stail"),
    "clock_upper":  npn("upper", "CKP", "stail"),
    "clock_hold":   npn("slatch", "CKN", "stail"),
    "latchp":       npn("slavep", "slaven", "slatch"),
    "latchn":       npn("slaven", "slavep", "slatch"),
    "loadp":        rppd("9.4u", "VCCA", "slavep"),
    "loadn":        rppd("9.4u", "VCCA", "slaven"),
    "tail":         mos("nmosHV", "30u", "0.5u", 3, "stail", "NBIAS", "VSS"),
}
for vote, p, n, tail in (("low", "LOWP", "LOWN", "lower"), ("mid", "MASTERP", "MASTERN", "middle"),
                         ("up", "UPP", "UPN", "upper")):
    SLAVE[vote + "p"] = npn("slaven", p, tail)
    SLAVE[vote + "p_neutral"] = npn("slavep", p, p)
    SLAVE[vote + "n"] = npn("slavep", n, tail)
    SLAVE[vote + "n_neutral"] = npn("slaven", n, n)
VOTES_LEFT  = [["lowp", "lowp_neutral", "midp", "midp_neutral", "upp", "upp_neutral"]]
VOTES_RIGHT = [["lown", "lown_neutral", "midn", "midn_neutral", "upn", "upn_neutral"]]
SLAVE_LEFT  = [["tail"], ["clock_lower", "clock_middle", "clock_upper", "clock_hold"]]
SLAVE_RIGHT = [["latchp", "latchn", "loadp", "loadn"]]


# ------------------------------------------------------------------------------
# CML-to-CMOS converter
# ------------------------------------------------------------------------------
# The output load rows stay empty in a real slice and hold the register load
# in a dummy. The NMOS group tops the left column and the logic the right, so
# that HOLD runs only from the level NMOS at its top across the field.
LOAD_PMOS = mos("pmos", "1u", "0.13u", 1, "loadout", "OUT", "VDDD")
LOAD_NMOS = mos("nmos", "0.5u", "0.13u", 1, "loadout", "OUT", "VSS")

CONVERTER = {
    "loadp":      rppd("10.2u", "VCCA", "bufferp"),
    "loadn":      rppd("10.2u", "VCCA", "buffern"),
    "bufferp":    npn("buffern", "slavep", "buffer"),
    "buffern":    npn("bufferp", "slaven", "buffer"),
    "followerp":  npn("VCCA", "bufferp", "gatep"),
    "followern":  npn("VCCA", "buffern", "gaten"),
    "tail":       mos("nmosHV", "30u", "0.5u", 3, "buffer", "NBIAS", "VSS"),
    "sinkp":      mos("nmosHV", "20u", "0.5u", 2, "gatep", "NBIAS", "VSS"),
    "sinkn":      mos("nmosHV", "20u", "0.5u", 2, "gaten", "NBIAS", "VSS"),
    "bias":       mos("nmosHV", "10u", "0.5u", 1, "pbias", "NBIAS", "VSS"),
    "diode":      mos("nmosHV", "2u", "0.45u", 1, "level", "level", "VSS"),
    "bleed":      mos("nmosHV", "2u", "0.5u", 1, "level", "NBIAS", "VSS"),
    "down":       mos("nmosHV", "4u", "0.45u", 2, "hold", "level", "VSS"),
    "mirror":     mos("pmosHV", "40u", "0.5u", 2, "pbias", "pbias", "VCCA"),
    "source":     mos("pmosHV", "120u", "0.5u", 6, "common", "pbias", "VCCA"),
    "pairp":      mos("pmosHV", "16u", "0.45u", 2, "VSS", "gatep", "common"),
    "pairn":      mos("pmosHV", "16u", "0.45u", 2, "level", "gaten", "common"),
    "up":         mos("pmos", "0.9u", "0.25u", 1, "hold", "VSS", "VDDD"),
    "outp":       mos("pmos", "4u", "0.13u", 2, "OUT", "hold", "VDDD"),
    "outn":       mos("nmos", "2u", "0.13u", 2, "OUT", "hold", "VSS"),
}
CONVERTER_LEFT  = [(["loadp", "loadn", "bufferp", "buffern", "followerp", "followern"], "p", "VSS"),
                   (["tail", "sinkp", "sinkn", "bias", "diode", "bleed", "down"], "p", "VSS")]
CONVERTER_RIGHT = [(["mirror", "source", "pairp", "pairn"], "n", "VCCA"),
                   (["up", "outp", "load_pmos"], "n", "VDDD"),
                   (["outn", "load_nmos"], "p", "VSS")]


def converter_devices(load):
    rows = {"load_pmos": ("row", 2.6, LOAD_PMOS if load else None),
            "load_nmos": ("row", 2.0, LOAD_NMOS if load else None)}
    return dict(CONVERTER, **rows)


def sections(load):
    """Groups of each section, left and right of the field, as (devices, tap, net)."""
    def ringed(devices, names):
        return [([devices[name] for name in group], "p", "VSS") for group in names]

    # every second vote upside down, so that collector faces collector and
    # base faces base, and no slave output runs beside a master output
    def alternating(devices, names):
        return [([("flipped", devices[name]) if row % 2 else devices[name] for row, name in enumerate(group)],
                 "p", "VSS") for group in names]

    def listed(devices, groups):
        return [([devices[name] for name in names], tap, net) for names, tap, net in groups]

    converter = converter_devices(load)
    return {"master":    (ringed(MASTER, MASTER_LEFT), ringed(MASTER, MASTER_RIGHT)),
            "votes":     (alternating(SLAVE, VOTES_LEFT), alternating(SLAVE, VOTES_RIGHT)),
            "slave":     (ringed(SLAVE, SLAVE_LEFT), ringed(SLAVE, SLAVE_RIGHT)),
            "converter": (listed(converter, CONVERTER_LEFT), listed(converter, CONVERTER_RIGHT))}


# ------------------------------------------------------------------------------
# Slice
# ------------------------------------------------------------------------------
# Shield every averaging row from the next with a VSS row, an empty row away.
# Each master output otherwise couples to the other side of its own master or
# to a neighbour. A master's wire spans five columns, so rows repeat every
# five columns.
ROWS         = [f"R{row}{side}" for row in range(5) for side in "PN"]
BAND_NAMES   = [name for row in ROWS for name in (None, row, None, "VSS")][:-1]
BOTTOM_RAILS = [("VSS", RAIL_WIDTH), ("VCCA", RAIL_WIDTH)]
SPINE_RAILS  = [("VSS", RAIL_WIDTH), ("CKP", SPINE_WIDTH), ("CKN", SPINE_WIDTH), ("VSS", RAIL_WIDTH)]
TOP_RAILS    = [("VSS", RAIL_WIDTH), ("VCCA", RAIL_WIDTH), ("NBIAS", RAIL_WIDTH),
                ("VDDD", RAIL_WIDTH), ("PD", CLOCK_WIDTH)]
PIN_SPACE    = 2.8      # input pins under the bottom rails


def rails(placed, names, y):
    """Stack Metal4 rails upward from y and return the next free height."""
    for net, width in names:
        placed.append((net, y + width / 2, width))
        y += width + RAIL_GAP
    return y + 0.4




def tracks(cell, stubs, reach):
    """Draw each net's Metal3 track over its stubs and reach, one net per slot at a time."""
    spans = {}
    for net, y, *_ in stubs:
        lo, hi = spans.get(net, (y, y))
        spans[net] = (min(lo, y), max(hi, y))
    for net, (lo, hi) in reach.items():
        if net in spans:
            spans[net] = (min(spans[net][0], lo), max(spans[net][1], hi))
    taken = {}
    for net, (lo, hi) in spans.items():
        x, width, slot = TRACK_X[net]
        lo, hi = lo - 0.15, hi + 0.15
        for other_lo, other_hi, other in taken.get(slot, []):
            if lo < other_hi + 0.5 and other_lo < hi + 0.5:
                raise ValueError(f"{net} meets {other} on slot {slot}")
        taken.setdefault(slot, []).append((lo, hi, net))
        box(cell, "Metal3", x - width / 2, lo, x + width / 2, hi)


def meeting(left, right):
    """Stubs of the two columns that come too close in the field."""
    for net, y, x0, x1 in left:
        for other, y_other, u0, u1 in right:
            if (net != other or y != y_other) and abs(y - y_other) < STUB_SPACE and x1 > u0 - 0.21:
                yield net, other, y, y_other


def section(cell, name, left_groups, right_groups, y):
    """Draw both columns of a section from y, and return its top and stubs.

    Shift the right column up in small steps until no stub of it meets a stub
    of the left column."""
    left = Column(layout.create_cell(f"{cell.name}_{name}_left"), False)
    y_left = y
    for devices, tap, net in left_groups:
        y_left = group(left, y_left, devices, tap, net)

    shift = 0.0
    while True:
        right = Column(layout.create_cell(f"{cell.name}_{name}_right"), True)
        y_right = y + shift
        for devices, tap, net in right_groups:
            y_right = group(right, y_right, devices, tap, net)
        if not any(meeting(left.stubs, right.stubs)):
            break
        layout.delete_cell(right.cell.cell_index())
        shift += SHIFT_STEP
        assert shift < 3.0, f"stubs of section {name} still meet: {list(meeting(left.stubs, right.stubs))[:6]}"

    cell.insert(db.DCellInstArray(left.cell.cell_index(), db.DTrans()))
    cell.insert(db.DCellInstArray(right.cell.cell_index(), db.DTrans(db.DTrans.M90, db.DVector(SLICE_WIDTH, 0))))
    return max(y_left, y_right), left.stubs, right.stubs


def slice_cell(name, load):
    cell = layout.create_cell(name)
    parts = sections(load)
    left, right = [], []
    placed = []

    def draw(part, y):
        y, left_stubs, right_stubs = section(cell, part, *parts[part], y)
        left.extend(left_stubs)
        right.extend(right_stubs)
        return y

    y = rails(placed, BOTTOM_RAILS, PIN_SPACE)
    y = draw("master", y)
    band_y = y + 0.4
    band_top = band_y + BAND_PITCH * len(BAND_NAMES)
    y = draw("votes", band_top + 0.4)
    y = rails(placed, SPINE_RAILS, y)
    y = draw("slave", y)
    y = draw("converter", y)
    y = rails(placed, TOP_RAILS, y)
    top = y + 0.6
    clash = next(meeting(left, right), None)
    assert clash is None, f"stubs meet across sections: {clash}"

    # tracks reach their rails, master tracks cross the whole band
    # The array takes each neighbour track down to its own row.
    stubs = left + right
    reach = {}
    for net, y_rail, width in placed:
        lo, hi = reach.get(net, (y_rail, y_rail))
        reach[net] = (min(lo, y_rail - width / 2 + 0.5), max(hi, y_rail + width / 2 - 0.5))
    reach.update({twin: reach[net] for net, twin in TWIN.items()})
    reach.update({net: (band_y, band_y) for net in ("MASTERP", "MASTERN")})
    reach.update({net: (band_top, band_top) for net in ("LOWP", "LOWN", "UPP", "UPN")})
    reach.update({"INP": (0.0, 0.0), "INN": (0.0, 0.0), "OUT": (top, top)})
    tracks(cell, stubs, reach)
    return cell, band_y, placed, top


# ------------------------------------------------------------------------------
# Array
# ------------------------------------------------------------------------------
# Fold the ring of comparators into the row, 0 15 1 14 ... 7 8, so that every
# averaging neighbour, the wrap from 15 to 0 included, lies at most two columns
# away. In order, the wrap rows crossed the whole array and loaded masters 0
# and 15 with twice the wiring of the others.
ORDER  = [k // 2 if k % 2 == 0 else SLICES - 1 - k // 2 for k in range(SLICES)]
COLUMN = {comparator: position + 1 for position, comparator in enumerate(ORDER)}

def averaging_net(p, net):
    """Array net of a slice track: slave 0 takes master 15 and slave 15 takes master 0 crossed."""
    side = net[-1]
    cross = {"P": "N", "N": "P"}
    if net.startswith("MASTER"):
        return f"M{p}{side}"
    if net.startswith("LOW"):
        return f"M15{cross[side]}" if p == 0 else f"M{p - 1}{side}"
    return f"M0{cross[side]}" if p == SLICES - 1 else f"M{p + 1}{side}"


def band_row(column, side):
    return BAND_NAMES.index(f"R{(column - 1) % 5}{side}")


def label(cell, metal, text, x, y):
    cell.shapes(LABEL[metal]).insert(db.DText(text, db.DTrans(db.DVector(x, y))))


def array():
    top_cell = layout.create_cell("fine_columns")
    real, band_y, placed, top = slice_cell("fine_slice", False)
    dummy = slice_cell("fine_slice_dummy", True)
    assert dummy[1:] == (band_y, placed, top)
    dummy = dummy[0]
    width = SLICE_WIDTH * (SLICES + 2)

    # slices, every other one mirrored, dummies at the ends
    places = []
    for column in range(SLICES + 2):
        x = column * SLICE_WIDTH
        trans = db.DTrans(db.DTrans.M90, db.DVector(x + SLICE_WIDTH, 0)) if column % 2 else db.DTrans(db.DVector(x, 0))
        master = dummy if column in (0, SLICES + 1) else real
        top_cell.insert(db.DCellInstArray(master.cell_index(), trans))
        places.append(trans)

    def track_x(column, net):
        return (places[column] * db.DPoint(TRACK_X[net][0], 0)).x

    # averaging band, one Metal4 row per array net
    wires = {}
    band_top = band_y + BAND_PITCH * len(BAND_NAMES)
    for p in range(SLICES):
        for net in ("LOWP", "LOWN", "MASTERP", "MASTERN", "UPP", "UPN"):
            array_net = averaging_net(p, net)
            row = band_row(COLUMN[int(array_net[1:-1])], array_net[-1])
            x = track_x(COLUMN[p], net)
            wires.setdefault(array_net, (row, []))[1].append(x)
            if not net.startswith("MASTER"):
                box(top_cell, "Metal3", x - 0.15, band_y + BAND_PITCH * (row + 0.5) - 0.15, x + 0.15, band_top)

    # dummies vote on their own master
    for column in (0, SLICES + 1):
        for side in "PN":
            row = band_row(column, side)
            xs = [track_x(column, net + side) for net in ("LOW", "MASTER", "UP")]
            wires[f"dummy{column}{side}"] = (row, xs)
            for x in xs[::2]:
                box(top_cell, "Metal3", x - 0.15, band_y + BAND_PITCH * (row + 0.5) - 0.15, x + 0.15, band_top)

    spans = sorted((row, min(xs), max(xs)) for row, xs in wires.values())
    for (row, _, right), (next_row, left, _) in zip(spans, spans[1:]):
        assert row != next_row or left - right > 2.0, f"averaging wires meet on row {row}"
    for name, (row, xs) in wires.items():
        y = band_y + BAND_PITCH * (row + 0.5)
        box(top_cell, "Metal4", min(xs) - 0.2, y - BAND_WIDTH / 2, max(xs) + 0.2, y + BAND_WIDTH / 2)
        for x in xs:
            via(top_cell, "Via3", x, y)

    # shield rows on every VSS track
    for row, name in enumerate(BAND_NAMES):
        if name == "VSS":
            y = band_y + BAND_PITCH * (row + 0.5)
            box(top_cell, "Metal4", 0, y - BAND_WIDTH / 2, width, y + BAND_WIDTH / 2)
            for column in range(SLICES + 2):
                for track in ("VSS", "VSS_RIGHT"):
                    via(top_cell, "Via3", track_x(column, track), y)

    # rails, PD joins nothing inside
    # The spine is cut into one labelled segment per column. The level above
    # joins the segments, and fine_array models the joints.
    spine = {}
    for net, y, rail_width in placed:
        count = int((rail_width / 2 - 0.2) / 0.5)
        if net in ("CKP", "CKN"):
            for column in range(SLICES + 2):
                x0, x1 = column * SLICE_WIDTH + SPINE_GAP / 2, (column + 1) * SLICE_WIDTH - SPINE_GAP / 2
                box(top_cell, "Metal4", x0, y - rail_width / 2, x1, y + rail_width / 2)
                label(top_cell, "Metal4", f"{net}{column}", (x0 + x1) / 2, y)
            spine[net] = (rail_width, 2 * count + 1)
        else:
            box(top_cell, "Metal4", 0, y - rail_width / 2, width, y + rail_width / 2)
            label(top_cell, "Metal4", net, 1.0, y)
        if net != "PD":
            for column in range(1, SLICES + 1) if net == "NBIAS" else range(SLICES + 2):
                for row in range(-count, count + 1):
                    for track in (net, TWIN[net]) if net in TWIN else (net,):
                        via(top_cell, "Via3", track_x(column, track), y + 0.5 * row)

    # dummies unbiased, inputs on VCCA
    # A dummy's NBIAS track drops to the VSS rail under the NBIAS rail, and its
    # input tracks rise to the bottom VCCA rail that they cross.
    rail_y = {}
    for net, y, rail_width in placed:
        rail_y.setdefault(net, []).append((y, rail_width))
    nbias_y = rail_y["NBIAS"][0][0]
    ties = [("INP",   min(rail_y["VCCA"])),
            ("INN",   min(rail_y["VCCA"])),
            ("NBIAS", max(rail for rail in rail_y["VSS"] if rail[0] < nbias_y))]
    for column in (0, SLICES + 1):
        for track, (y, rail_width) in ties:
            count = int((rail_width / 2 - 0.2) / 0.5)
            for row in range(-count, count + 1):
                via(top_cell, "Via3", track_x(column, track), y + 0.5 * row)

    # input and output pins
    for p in range(SLICES):
        for net, port in (("INP", f"SP{p}"), ("INN", f"SN{p}")):
            x = track_x(COLUMN[p], net)
            box(top_cell, "Metal3", x - 0.15, 0.0, x + 0.15, 0.6)
            label(top_cell, "Metal3", port, x, 0.3)
        x = track_x(COLUMN[p], "OUT")
        box(top_cell, "Metal3", x - 0.15, top - 0.6, x + 0.15, top)
        label(top_cell, "Metal3", f"FINE{p}", x, top - 0.3)
    return top_cell, spine


# ------------------------------------------------------------------------------
# Register load of the benches
# ------------------------------------------------------------------------------
# Drawn as its own cell, as the dummies draw it, so that the benches simulate
# every cell extracted.
def output_load():
    cell = layout.create_cell("fine_output_load")
    column = Column(cell, False)
    y = group(column, 0.0, [LOAD_PMOS], "n", "VDDD")
    group(column, y, [LOAD_NMOS], "p", "VSS")
    tracks(cell, column.stubs, {})
    for net, port in (("VDDD", "VDDD"), ("VSS", "VSS"), ("OUT", "IN")):
        label(cell, "Metal3", port, TRACK_X[net][0], min(y for name, y, *_ in column.stubs if name == net))


# ------------------------------------------------------------------------------
# Array wrapper with the clock spine's resistance
# ------------------------------------------------------------------------------
# The extraction keeps capacitance only, and the spine is drawn cut into one
# segment per column so that it keeps a node per column. fine_array joins the
# columns through a ladder of the same Metal4 width: a column pitch between
# neighbouring segment centres, half a pitch from the feed in the middle to
# each of the two middle columns, and the column's Via3 array from each centre
# to its port.
PORTS = ["VCCA VDDD VSS NBIAS PD",
         " ".join(f"SP{p} SN{p}" for p in range(SLICES // 2)),
         " ".join(f"SP{p} SN{p}" for p in range(SLICES // 2, SLICES)),
         " ".join(f"FINE{p}" for p in range(SLICES // 2)),
         " ".join(f"FINE{p}" for p in range(SLICES // 2, SLICES))]


def array_wrapper(spine, path):
    columns = SLICES + 2
    middle = columns // 2
    pitch_ohm = {net: METAL4_SHEET * SLICE_WIDTH / rail_width for net, (rail_width, _) in spine.items()}
    clocks = [" ".join(f"{net}{k}" for k in range(columns)) for net in ("CKP", "CKN")]
    lines = ["* " + "=" * 78,
             "* fine_array.spice        Drawn fine columns joined by the clock spine",
             "* " + "=" * 78,
             "* Generated by layout/fine_array.py from the drawn spine, do not edit.",
             f"* Metal4 at {METAL4_SHEET * 1000:.0f} mohm/sq and {VIA3_OHM:.0f} ohm per Via3, typical.",
             "",
             f".subckt fine_array {PORTS[0]} CKP CKN"] + [f"+ {ports}" for ports in PORTS[1:]]
    lines += ["", "* columns", f"xcolumns    {PORTS[0]}"] + [f"+ {ports}" for ports in clocks + PORTS[1:]]
    lines[-1] += " fine_columns"
    for net, (rail_width, vias) in spine.items():
        node = f"{net.lower()}_centre"
        lower = net.lower()
        lines += ["", f"* {net}, {rail_width:g} um wide, {SLICE_WIDTH:.2f} um column pitch, {vias} Via3 per column"]
        lines.append(f"r_{lower}_feed_{middle - 1:<4d} {net} {node}{middle - 1} {pitch_ohm[net] / 2:.4f}")
        lines.append(f"r_{lower}_feed_{middle:<4d} {net} {node}{middle} {pitch_ohm[net] / 2:.4f}")
        for k in range(columns - 1):
            if k != middle - 1:
                lines.append(f"r_{lower}_{k}_{k + 1:<6d} {node}{k} {node}{k + 1} {pitch_ohm[net]:.4f}")
        for k in range(columns):
            lines.append(f"r_{lower}_tap_{k:<5d} {node}{k} {net}{k} {VIA3_OHM / vias:.4f}")
    lines += [".ends fine_array", ""]
    with open(path, "w") as wrapper:
        wrapper.write("\n".join(lines))

    # Elmore delay from the feed to each column, equal loads
    load = CLOCK_LOAD / columns
    for net, (rail_width, vias) in spine.items():
        delays = []
        for k in range(columns):
            side = range(middle, columns) if k >= middle else range(middle - 1, -1, -1)
            steps = list(side)
            delay = 0.0
            for i, node in enumerate(steps[:steps.index(k) + 1]):
                ohm = pitch_ohm[net] / 2 if i == 0 else pitch_ohm[net]
                delay += ohm * load * len(steps[i:])
            delays.append(delay)
        print(f"{net}: {pitch_ohm[net]:.3f} ohm per column, {VIA3_OHM / vias:.2f} ohm of Via3 per column, "
              f"{(max(delays) - min(delays)) * 1e12:.2f} ps from the middle to the ends at {CLOCK_LOAD * 1e12:.2f} pF")


top_cell, spine = array()
output_load()
layout.write(OUTPUT)
array_wrapper(spine, WRAPPER)
