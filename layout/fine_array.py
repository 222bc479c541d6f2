# ==============================================================================
# fine_array.py        Fine comparator array drawn on SG13G2
# ==============================================================================
# Each slice is one column of devices on the left and a field of vertical
# Metal3 tracks on the right, one track per net. Every device pin runs right on
# a Metal2 stub to its net's track. Metal4 carries the averaging nets, the
# rails and the clock spine across the array.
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
EDGE         = 0.5      # track field to slice edge
SLICES       = 16

# Metal4 sheet and Via3 resistance (ohm), typical, from the kit's extraction
# technology
METAL4_SHEET = 0.088
VIA3_OHM     = 9.0
CLOCK_LOAD   = 1.34e-12 # CKP of the whole array, for the printed skew

DEVICE_X = RING_WIDTH + RING_GAP
TRACK_X0 = DEVICE_X + DEVICE_WIDTH + RING_GAP + RING_WIDTH + 1.0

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
# converter take turns. Each pair of master outputs in the votes (own, lower
# and upper master) has its two tracks two slots apart with nothing between,
# and a quiet track or empty slots on either side. A clock, tail or slave output
# two slots from one side of a pair and not the other gave that master an
# offset and hysteresis of up to 2.5 mV on the extraction. The master inputs
# keep their tails and emitters at the far end of the field, which had put
# 17 fF of switching nodes on each ring tap, and HOLD keeps away from LEVEL,
# whose 9 fF beside it let HOLD take 700 ps to fall. CKP and
# CKN stand three slots apart and away from the slave outputs. Side by side
# over the whole row they coupled 570 fF, which the opposite swing doubles,
# and slowed the spine's edges to 340 ps.
SLOTS = [["VSS"], [], ["MASTERP"], ["VDDD"], ["MASTERN"], [], ["VCCA"],
         ["bufferp"], ["INP", "LOWP", "buffern"], ["stail", "buffer"],
         ["INN", "LOWN", "gaten"], ["slatch", "gatep"], ["NBIAS"],
         ["pbias"], ["UPP", "common"], ["level"], ["UPN"], ["loadout"], ["SHIELD"], ["hold"],
         ["slavep"], ["OUT"], ["slaven"], [], ["CKP"], [], [], ["CKN"], [], ["mtail", "lower"],
         ["mtrack", "middle"], ["mlatch", "upper"]]
WIDE = ("VSS", "VCCA")

TRACK_X = {}
x = TRACK_X0
for slot, nets in enumerate(SLOTS):
    width = WIDE_WIDTH if nets and nets[0] in WIDE else TRACK_WIDTH
    x += width / 2
    for net in nets:
        TRACK_X[net] = (x, width, slot)
    x += width / 2 + TRACK_PITCH - TRACK_WIDTH
SLICE_WIDTH = x + EDGE


# ------------------------------------------------------------------------------
# Devices
# ------------------------------------------------------------------------------
def npn(c, b, e):
    return ("npn13G2", {"Nx": 1}, {"C": c, "B": b, "E": e})


def rppd(length, a, b, width="1u"):
    return ("rppd", {"w": width, "l": length, "b": "0"}, {"A": a, "B": b})


def mos(kind, w, l, ng, d, g, s):
    return (kind, {"w": w, "l": l, "ng": str(ng)}, {"D": d, "G": g, "S": s})


def shapes(master, name):
    region = db.Region(master.begin_shapes_rec(LAYER[name]))
    return sorted((p.bbox().to_dtype(layout.dbu) for p in region.merged().each()), key=lambda b: (b.left, b.bottom))


def stub(cell, stubs, net, x_pin, y, via1=True):
    x_pin, y = snap(x_pin), snap(y)
    x_track = TRACK_X[net][0]
    box(cell, "Metal2", x_pin - 0.145, y - 0.1, x_track + 0.145, y + 0.1)
    if via1:
        via(cell, "Via1", x_pin, y)
    via(cell, "Via2", x_track, y)
    stubs.append((net, y))


def place(cell, stubs, entry, y):
    """Draw one device with its bottom at y and its stubs, and return its top."""
    kind, params, pins = entry
    master = layout.create_cell(kind, "SG13_dev", params)
    frame = master.dbbox()
    shift = db.DVector(DEVICE_X - frame.left, y - frame.bottom)
    cell.insert(db.DCellInstArray(master.cell_index(), db.DTrans(shift)))
    top = frame.top + shift.y

    if kind == "npn13G2":
        bars = [b.moved(shift) for b in shapes(master, "Metal1")]
        bars.sort(key=lambda b: b.bottom)
        emitter = shapes(master, "Metal2")[0].moved(shift)
        stub(cell, stubs, pins["B"], bars[0].center().x, bars[0].center().y)
        stub(cell, stubs, pins["C"], bars[-1].center().x, bars[-1].center().y)

        # join a neutralising device's emitter to its base inside the device, so
        # that its wiring couples to the slave as the voting device's does
        if pins["E"] == pins["B"]:
            x = bars[0].center().x
            box(cell, "Metal2", x - 0.1, bars[0].center().y, x + 0.1, emitter.bottom + 0.1)
        else:
            stub(cell, stubs, pins["E"], emitter.center().x, emitter.center().y, via1=False)
    elif kind == "rppd":
        pads = sorted((b.moved(shift) for b in shapes(master, "Metal1")), key=lambda b: b.bottom)
        stub(cell, stubs, pins["A"], pads[0].center().x, pads[0].center().y)
        stub(cell, stubs, pins["B"], pads[1].center().x, pads[1].center().y)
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
            stub(cell, stubs, pins[role], xs[0], y_stub, via1=False)

        # gate bar above the fingers
        poly_top = gates[0].top
        x0 = min(gates[0].left, gates[0].center().x - 0.2)
        x1 = max(gates[-1].right, gates[-1].center().x + 0.2)
        box(cell, "GatPoly", x0, poly_top - 0.1, x1, poly_top + 0.36)
        for g in gates:
            box(cell, "Cont", g.center().x - 0.08, poly_top + 0.1, g.center().x + 0.08, poly_top + 0.26)
        box(cell, "Metal1", x0, poly_top + 0.05, x1, poly_top + 0.31)
        x_gate = (x0 + x1) / 2
        stub(cell, stubs, pins["G"], x_gate, poly_top + 0.18)
        top = max(top, poly_top + 0.8)
    return top


def ring(cell, stubs, y0, y1, tap, net):
    """Tap ring around a group, tied to its net's track at both ends."""
    x0, x1 = 0.0, DEVICE_X + DEVICE_WIDTH + RING_GAP + RING_WIDTH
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
        stub(cell, stubs, net, x1 - w / 2, y)


def group(cell, stubs, y, devices, tap="p", net="VSS"):
    """A column of devices in one tap ring. A row of fixed height may stay empty."""
    if tap == "n":
        y += RING_WIDTH + 0.8
    y_device = y + RING_WIDTH + RING_GAP
    for entry in devices:
        if entry[0] == "row":
            height, entry = entry[1:]
            if entry:
                assert place(cell, stubs, entry, y_device) <= y_device + height
            y_device += height + ROW_GAP
        else:
            y_device = place(cell, stubs, entry, y_device) + ROW_GAP
    y_top = y_device - ROW_GAP + RING_GAP + RING_WIDTH
    ring(cell, stubs, y, y_top, tap, net)
    if any(entry[0].endswith("HV") for entry in devices):
        x_ring = DEVICE_X + DEVICE_WIDTH + RING_GAP + RING_WIDTH
        box(cell, "ThickGateOx", -0.3, y - 0.3, x_ring + 0.3, y_top + 0.3)
    return y_top + (RING_WIDTH + 0.8 if tap == "n" else 0.0) + GROUP_GAP


# ------------------------------------------------------------------------------
# Master latch
# ------------------------------------------------------------------------------
# Inputs and latch pair each in a common-centroid column, P N N P P N N P
# about its middle
def master_groups():
    inputs = [npn("MASTERN", "INP", "mtrack") if side == "P" else npn("MASTERP", "INN", "mtrack")
              for side in "PNNPPNNP"]
    latch = [npn("MASTERP", "MASTERN", "mlatch") if side == "P" else npn("MASTERN", "MASTERP", "mlatch")
             for side in "PNNPPNNP"]
    tail = [mos("nmosHV", "60u", "0.5u", 6, "mtail", "NBIAS", "VSS")]
    core = ([npn("mtrack", "CKN", "mtail"), npn("mlatch", "CKP", "mtail")] + inputs + latch +
            [rppd("1.66u", "VCCA", "MASTERP"), rppd("1.66u", "VCCA", "MASTERN")])
    return [(tail, "p", "VSS"), (core, "p", "VSS")]


# ------------------------------------------------------------------------------
# Averaging slave
# ------------------------------------------------------------------------------
# Votes next to the averaging band keep the master outputs short
def slave_groups():
    votes = []
    for p, n, tail in (("LOWP", "LOWN", "lower"), ("MASTERP", "MASTERN", "middle"), ("UPP", "UPN", "upper")):
        votes += [npn("slaven", p, tail), npn("slavep", p, p),
                  npn("slavep", n, tail), npn("slaven", n, n)]
    tail = [mos("nmosHV", "30u", "0.5u", 3, "stail", "NBIAS", "VSS")]
    core = [npn("lower", "CKP", "stail"), npn("middle", "CKP", "stail"),
            npn("upper", "CKP", "stail"), npn("slatch", "CKN", "stail"),
            npn("slavep", "slaven", "slatch"), npn("slaven", "slavep", "slatch"),
            rppd("9.4u", "VCCA", "slavep"), rppd("9.4u", "VCCA", "slaven")]
    return [(votes, "p", "VSS")], [(core, "p", "VSS"), (tail, "p", "VSS")]


# ------------------------------------------------------------------------------
# CML-to-CMOS converter
# ------------------------------------------------------------------------------
# The output load rows stay empty in a real slice and hold the register load
# in a dummy. The NMOS group stands above the PMOS pair, so that HOLD runs
# only from the level NMOS at its top to the logic above it.
LOAD_PMOS = mos("pmos", "1u", "0.13u", 1, "loadout", "OUT", "VDDD")
LOAD_NMOS = mos("nmos", "0.5u", "0.13u", 1, "loadout", "OUT", "VSS")


def converter_groups(load):
    bipolar = [rppd("10.2u", "VCCA", "bufferp"), rppd("10.2u", "VCCA", "buffern"),
               npn("buffern", "slavep", "buffer"), npn("bufferp", "slaven", "buffer"),
               npn("VCCA", "bufferp", "gatep"), npn("VCCA", "buffern", "gaten")]
    nmos = [mos("nmosHV", "30u", "0.5u", 3, "buffer", "NBIAS", "VSS"),
            mos("nmosHV", "20u", "0.5u", 2, "gatep", "NBIAS", "VSS"),
            mos("nmosHV", "20u", "0.5u", 2, "gaten", "NBIAS", "VSS"),
            mos("nmosHV", "10u", "0.5u", 1, "pbias", "NBIAS", "VSS"),
            mos("nmosHV", "2u", "0.45u", 1, "level", "level", "VSS"),
            mos("nmosHV", "2u", "0.5u", 1, "level", "NBIAS", "VSS"),
            mos("nmosHV", "4u", "0.45u", 2, "hold", "level", "VSS")]
    pmos = [mos("pmosHV", "40u", "0.5u", 2, "pbias", "pbias", "VCCA"),
            mos("pmosHV", "120u", "0.5u", 6, "common", "pbias", "VCCA"),
            mos("pmosHV", "16u", "0.45u", 2, "VSS", "gatep", "common"),
            mos("pmosHV", "16u", "0.45u", 2, "level", "gaten", "common")]
    logic_p = [mos("pmos", "0.9u", "0.25u", 1, "hold", "VSS", "VDDD"),
               mos("pmos", "4u", "0.13u", 2, "OUT", "hold", "VDDD"),
               ("row", 2.6, LOAD_PMOS if load else None)]
    logic_n = [mos("nmos", "2u", "0.13u", 2, "OUT", "hold", "VSS"),
               ("row", 2.0, LOAD_NMOS if load else None)]
    return [(bipolar, "p", "VSS"), (pmos, "n", "VCCA"), (nmos, "p", "VSS"),
            (logic_p, "n", "VDDD"), (logic_n, "p", "VSS")]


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
    for net, y in stubs:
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


def slice_cell(name, load):
    cell = layout.create_cell(name)
    stubs = []
    placed = []
    y = rails(placed, BOTTOM_RAILS, PIN_SPACE)
    for devices, tap, net in master_groups():
        y = group(cell, stubs, y, devices, tap, net)
    band_y = y + 0.4
    band_top = band_y + BAND_PITCH * len(BAND_NAMES)
    y = band_top + 0.4
    votes, slave = slave_groups()
    for devices, tap, net in votes:
        y = group(cell, stubs, y, devices, tap, net)
    y = rails(placed, SPINE_RAILS, y)
    for devices, tap, net in slave + converter_groups(load):
        y = group(cell, stubs, y, devices, tap, net)
    y = rails(placed, TOP_RAILS, y)
    top = y + 0.6

    # tracks reach their rails, master tracks cross the whole band
    # The array takes each neighbour track down to its own row.
    reach = {}
    for net, y_rail, width in placed:
        lo, hi = reach.get(net, (y_rail, y_rail))
        reach[net] = (min(lo, y_rail - width / 2 + 0.5), max(hi, y_rail + width / 2 - 0.5))
    stubs += [("SHIELD", y) for y in reach["VSS"]]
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
                via(top_cell, "Via3", track_x(column, "VSS"), y)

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
                    for track in (net, "SHIELD") if net == "VSS" else (net,):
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
    stubs = []
    y = group(cell, stubs, 0.0, [LOAD_PMOS], "n", "VDDD")
    group(cell, stubs, y, [LOAD_NMOS], "p", "VSS")
    tracks(cell, stubs, {})
    for net, port in (("VDDD", "VDDD"), ("VSS", "VSS"), ("OUT", "IN")):
        label(cell, "Metal3", port, TRACK_X[net][0], min(y for name, y in stubs if name == net))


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
