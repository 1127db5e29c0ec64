# -----------------------------------------------------------------------------
# gm.py   Cross-coupled pairs, tail and bias of the VCO core
# -----------------------------------------------------------------------------

import math

from fouvo import FouvoError
from fouvo.layout.canvas import Canvas

CELL = "vco_gm"

# -----------------------------------------------------------------------------
# Drawing choices, nm
# -----------------------------------------------------------------------------

ROW_GAP      = 600      # between the Activ of a pair's two rows
HOLE_MARGIN  = 600      # from the devices to a ring's inner edge
WELL_GAP     = 1200     # from the n-well to the p+ ring below it
RING_GAP     = 1000     # between the pair's p+ ring and the bias ring
STRAP_MARGIN = 1000     # from the widest ring to the LA and LB straps
STRAP_WIDTH  = 800      # LA and LB straps on Metal3
BUS_WIDTH    = 400      # Metal3 buses of the bias block
BUS_PITCH    = 800
CHANNEL_GAP  = 800      # from a device row to the nearest bus
DEVICE_GAP   = 1000     # between the bias devices of one row
LINK_ROOM    = 3000     # left of the bias devices, for the links between bus rows
STUB_WIDTH   = 200      # Metal2 stubs from a device to a bus
RAIL_WIDTH   = 1000     # supply rails on Metal2
PIN_LENGTH   = 2000     # bus ends left of the cell that carry EN and IREF

UPPER = ("VSS", "REF", "IREF", "ENB")      # buses under the tail row, top down
LOWER = ("REF", "EN", "ENB", "VSS")        # buses under the bias row, top down

# bias devices left to right, with their source, drain and gate nets
BIAS = (
    ("reference",       "nmos", "VSS", "REF",  "REF"),
    ("enable",          "nmos", "REF", "IREF", "EN"),
    ("enable_pulldown", "nmos", "VSS", "REF",  "ENB"),
    ("inverter_n",      "nmos", "VSS", "ENB",  "EN"),
    ("inverter_p",      "pmos", "VDD", "ENB",  "EN"),
)


def _down(value, grid=5):
    return int(math.floor(value / grid + 1e-9)) * grid


def _finger(device, name, grid=5):
    """Finger width and length in nm; a width off the grid is rounded down."""
    width = _down(device["w_um"] * 1000 / device["ng"], grid)
    length = int(round(device["l_um"] * 1000))
    if length % grid:
        raise FouvoError(f"devices.{name}.l_um = {device['l_um']} is off the kit's {grid} nm grid")
    return width, length


def _tracks(active, names, width, spacing):
    """Centres of Metal2 tracks spread evenly over a row's Activ, bottom up."""
    low, high = active[1], active[3]
    pitch = (high - low) / len(names)
    if pitch - width < spacing:
        raise FouvoError(f"a finger of {(high - low) / 1000:g} um leaves no room for {len(names)} Metal2 tracks")
    return {name: _down(low + pitch * (index + 0.5)) for index, name in enumerate(names)}


def _clear(y, track, width, spacing, what):
    """Refuse a Metal2 line at y whose space to the track at track is short."""
    if abs(y - track) - width < spacing:
        raise FouvoError(f"{what} is {(abs(y - track) - width) / 1000:g} um from a Metal2 track, under the "
                         f"{spacing / 1000:g} um that wide Metal2 needs; the fingers are too narrow")


# -----------------------------------------------------------------------------
# Pairs
# -----------------------------------------------------------------------------

class Pair:
    """Two rows of a cross-coupled pair, ABBA and BAAB, inside their ring.

    The second row is the first turned half a turn about the block's centre,
    with A and B swapped, and its wiring is the first row's wiring turned the
    same way, so LA and LB see the same shapes.
    """

    def __init__(self, canvas, kind, device, name, centre_y):
        width, length = _finger(device, name)
        if device["ng"] % 8 or device["ng"] < 16:
            raise FouvoError(f"devices.{name}.ng is {device['ng']}, but two ABBA rows that share their sources "
                             f"need a multiple of 8, at least 16")
        quarter = device["ng"] // 4
        self.kind, self.canvas = kind, canvas
        self.first = {"w": width, "l": length, "units": [["A", quarter], ["B", 2 * quarter], ["A", quarter]]}
        second = {**self.first, "units": [["B", quarter], ["A", 2 * quarter], ["B", quarter]]}

        bbox, info = canvas.row_size(kind, self.first)
        row_width, row_height = bbox[1][0] - bbox[0][0], bbox[1][1] - bbox[0][1]
        active_low = info["active"][0][1] - bbox[0][1]
        x0 = -row_width // 2
        y0 = centre_y + ROW_GAP // 2 - active_low
        self.turn = (2 * x0 + row_width, 2 * centre_y)
        self.top = canvas.row(kind, self.first, x0, y0, "R0", f"{name}_1")
        canvas.place(kind, second, self.turn[0] - x0 - row_width, self.turn[1] - y0 - row_height, "R180", f"{name}_2")
        if self.top.straps[len(self.top.straps) // 2][0] * 2 != self.turn[0]:
            raise FouvoError(f"the middle diffusion of {name} does not lie on the block's axis")

        # ring
        top_edge = self.top.bbox[3] + HOLE_MARGIN
        self.hole = (x0 - HOLE_MARGIN, self.turn[1] - top_edge, x0 + row_width + HOLE_MARGIN, top_edge)
        kind_ring = "ring_p" if kind == "nmos" else "ring_n"
        self.ring_kind = kind_ring
        width_hole, height_hole = self.hole[2] - self.hole[0], self.hole[3] - self.hole[1]
        low = canvas.templates[kind_ring].bbox({"width": width_hole, "height": height_hole})[0]
        canvas.place(kind_ring, {"width": width_hole, "height": height_hole},
                     self.hole[0] + int(low[0]), self.hole[1] + int(low[1]), "R0", f"{name}_ring")
        self.outer = (self.hole[0] + int(low[0]), self.hole[1] + int(low[1]),
                      self.hole[2] - int(low[0]), self.hole[3] - int(low[1]))

        wire = canvas.width("routing_23", "horizontal")
        self.tracks = _tracks(self.top.active, ["S", "D_B", "D_A"], wire, canvas.rules.nm("Mn_e"))

        # the gates' Metal2 segment runs beside the D_A track over the whole row
        self.gate_y = (self.top.gate_span[0] + self.top.gate_span[1]) // 2
        _clear(self.gate_y, self.tracks["D_A"], wire, canvas.rules.nm("Mn_e"), f"the gate segment of {name}")

    def wire(self, source, strap_x):
        """Row wiring, drawn for the first row and again turned for the second.

        source is the source net's rail, or None when the sources only join
        each other (the NMOS pair's TAIL); strap_x the centres of the LA and
        LB straps.
        """
        band = self.canvas.band
        for canvas in (self.canvas, self.canvas.turned(self.turn)):
            self._row(canvas, source, strap_x, band)

    def _row(self, canvas, source, strap_x, band):
        top, tracks = self.top, self.tracks
        straps = [x for x, _ in top.straps]

        # diffusions to their tracks
        for x, role in top.straps:
            canvas.via("via_1_2", x, tracks[role], endcaps=("y", "x"))
        canvas.route("routing_23", strap_x[0], tracks["D_A"], straps[-1], tracks["D_A"])
        canvas.route("routing_23", straps[0], tracks["D_B"], strap_x[1], tracks["D_B"])
        if source is None:
            canvas.route("routing_23", straps[0], tracks["S"], straps[-1], tracks["S"])
        else:
            left, right = self.hole[0] - band // 2, self.hole[2] + band // 2
            canvas.route("routing_23", left, tracks["S"], right, tracks["S"])
            for x in (left, right):
                canvas.via("via_1_2", x, tracks["S"])

        # gates: vias up to a Metal2 segment, a Metal3 strap to the other half's drain track
        middle = self.gate_y
        for index, unit in enumerate(top.units):
            other = "D_B" if unit.owner == "A" else "D_A"
            vias = unit.fingers[1:-1:2] or [unit.fingers[len(unit.fingers) // 2]]
            for x in vias:
                canvas.via("via_1_2", x, middle)
            canvas.route("routing_23", vias[0], middle, vias[-1], middle)
            sources = [x for x, role in top.straps if role == "S" and unit.fingers[0] < x < unit.fingers[-1]]
            middle_unit = 0 < index < len(top.units) - 1
            # The middle unit's straps stay off the axis, where TAIL runs down on Metal3.
            picks = [sources[len(sources) // 4], sources[(3 * len(sources)) // 4]] if middle_unit \
                else [sources[len(sources) // 2]]
            for x in picks:
                canvas.route("routing_23", x, middle, x, tracks[other])
                canvas.via("via_2_3", x, middle, endcaps=("x", "y"))
                canvas.via("via_2_3", x, tracks[other], endcaps=("x", "y"))

        # dummy gates out to the ring's sides
        for dummy in top.dummies:
            left, bottom, right, high = dummy.metal
            if dummy.fingers[0] < straps[len(straps) // 2]:
                canvas.rect("Metal1", self.hole[0], bottom, right, high)
            else:
                canvas.rect("Metal1", left, bottom, self.hole[2], high)

    def drain_levels(self):
        """y of the LA tracks and of the LB tracks of both rows."""
        turn_y, tracks = self.turn[1], self.tracks
        return ([tracks["D_A"], turn_y - tracks["D_B"]], [tracks["D_B"], turn_y - tracks["D_A"]])


# -----------------------------------------------------------------------------
# Bias block
# -----------------------------------------------------------------------------

class Bias:
    """Tail row, bus channels and bias devices inside a p+ ring that shares
    its top side with the NMOS pair's ring."""

    def __init__(self, canvas, devices, ring_bottom):
        self.canvas = canvas
        band = canvas.band

        # tail row, gates facing down
        width, length = _finger(devices["tail"], "tail")
        tail = {"w": width, "l": length, "units": [["T", devices["tail"]["ng"]]]}
        bbox, _ = canvas.row_size("nmos", tail)
        tail_width, tail_height = bbox[1][0] - bbox[0][0], bbox[1][1] - bbox[0][1]
        self.hole_top = hole_top = ring_bottom - RING_GAP - band - canvas.rules.nm("pSD_c1")
        tail_y = hole_top - HOLE_MARGIN - tail_height
        self.tail = canvas.row("nmos", tail, -tail_width // 2, tail_y, "MX", "tail")

        # upper buses
        level = self.tail.bbox[1] - CHANNEL_GAP - BUS_WIDTH // 2
        self.upper = {net: level - index * BUS_PITCH for index, net in enumerate(UPPER)}
        row_top = self.upper[UPPER[-1]] - BUS_WIDTH // 2 - CHANNEL_GAP

        # Bias devices face down with their gates on one line, so that the
        # dummy gates of neighbours meet between them.
        self.devices, shapes = [], []
        for name, kind, source, drain, gate in BIAS:
            width, length = _finger(devices[name], name)
            if devices[name]["ng"] != 1:
                raise FouvoError(f"devices.{name}.ng is {devices[name]['ng']}; the bias row draws one finger")
            params = {"w": width, "l": length, "units": [["X", 1]]}
            bbox, _ = canvas.row_size(kind, params)
            shapes.append((name, kind, params, bbox[1][0] - bbox[0][0], bbox[1][1] - bbox[0][1],
                           source, drain, gate))
        self.shapes = shapes
        self.row_top = row_top
        self.row_bottom = row_top - max(height for _, kind, _, _, height, *_ in shapes if kind == "nmos")
        self.tail_width = tail_width

    def place(self, hole_left):
        canvas = self.canvas
        x = hole_left + LINK_ROOM
        lowest = self.row_top
        for name, kind, params, width, height, source, drain, gate in self.shapes:
            if kind == "pmos":
                # the PMOS sits in an n-well ring of its own
                ring_low = canvas.templates["ring_n"].bbox({"width": width + 2 * HOLE_MARGIN,
                                                            "height": height + 2 * HOLE_MARGIN})[0]
                x += DEVICE_GAP - int(ring_low[0])
                hole = (x, self.row_top - height - 2 * HOLE_MARGIN, x + width + 2 * HOLE_MARGIN, self.row_top)
                row = canvas.row(kind, params, x + HOLE_MARGIN, self.row_top - HOLE_MARGIN - height, "MX", name)
                canvas.place("ring_n", {"width": hole[2] - hole[0], "height": hole[3] - hole[1]},
                             hole[0] + int(ring_low[0]), hole[1] + int(ring_low[1]), "R0", f"{name}_ring")
                self.pmos_hole = hole
                lowest = min(lowest, hole[1] + int(ring_low[1]))
                x = hole[2] - int(ring_low[0])
            else:
                row = canvas.row(kind, params, x, self.row_bottom, "MX", name)
                lowest = min(lowest, row.bbox[1])
                x += width + DEVICE_GAP
            self.devices.append((name, kind, row, source, drain, gate))
        self.right = x
        self.lower = {net: lowest - CHANNEL_GAP - BUS_WIDTH // 2 - index * BUS_PITCH for index, net in enumerate(LOWER)}
        self.hole_bottom = self.lower[LOWER[-1]] - BUS_WIDTH // 2 - HOLE_MARGIN

    def wire(self, hole, pin_x):
        canvas, band, tail = self.canvas, self.canvas.band, self.tail
        left_band, right_band = hole[0] - band // 2, hole[2] + band // 2

        # tail tracks, sources out to the ring's sides
        wire = canvas.width("routing_23", "horizontal")
        tracks = _tracks(tail.active, ["S", "D_T"], wire, canvas.rules.nm("Mn_e"))
        self.tail_tracks = tracks
        gate = tail.units[0]
        gate_y = (gate.metal[1] + gate.metal[3]) // 2
        _clear(gate_y, tracks["S"], wire, canvas.rules.nm("Mn_e"), "the tail's gate contact row")
        for x, role in tail.straps:
            canvas.via("via_1_2", x, tracks[role], endcaps=("y", "x"))
        canvas.route("routing_23", left_band, tracks["S"], right_band, tracks["S"])
        for x in (left_band, right_band):
            canvas.via("via_1_2", x, tracks["S"])
        straps = [x for x, role in tail.straps if role == "D_T"]
        canvas.route("routing_23", straps[0], tracks["D_T"], straps[-1], tracks["D_T"])
        for dummy in tail.dummies:
            low, bottom, high, top = dummy.metal
            if dummy.fingers[0] < 0:
                canvas.rect("Metal1", hole[0], bottom, high, top)
            else:
                canvas.rect("Metal1", low, bottom, hole[2], top)

        # buses
        for buses in (self.upper, self.lower):
            for net, y in buses.items():
                start = pin_x if net in ("EN", "IREF") and (buses is self.lower) == (net == "EN") else left_band
                end = right_band if net == "VSS" else right_band - band
                canvas.wire("Metal3", start, y, end, y, BUS_WIDTH)
                if net == "VSS":
                    for x in (left_band, right_band):
                        canvas.via("via_1_3", x, y)

        # tail gate down to the REF bus, right of the bias devices
        picks = [x for x in gate.fingers if x > self.right + DEVICE_GAP][1::4][:3]
        if not picks:
            raise FouvoError("the tail row is too short to reach the REF bus right of the bias devices")
        for x in picks:
            canvas.via("via_1_2", x, gate_y, endcaps=("x", "y"))
            canvas.wire("Metal2", x, gate_y, x, self.upper["REF"], STUB_WIDTH)
            canvas.via("via_2_3", x, self.upper["REF"], endcaps=("y", "x"))

        # links between the two bus rows, left of the devices
        for index, net in enumerate(("REF", "ENB")):
            x = hole[0] + 800 + index * 1000
            canvas.wire("Metal2", x, self.upper[net], x, self.lower[net], STUB_WIDTH)
            canvas.via("via_2_3", x, self.upper[net], endcaps=("y", "x"))
            canvas.via("via_2_3", x, self.lower[net], endcaps=("y", "x"))

        # bias devices
        for name, kind, row, source, drain, gate_net in self.devices:
            by_role = {"S": source, "D_X": drain}
            for x, role in row.straps[1:-1]:
                net = by_role[role]
                if net == "VDD":
                    continue
                y = row.strap_span[1] - 150
                canvas.via("via_1_2", x, y, endcaps=("y", "y"))
                canvas.wire("Metal2", x, y, x, self.upper[net], STUB_WIDTH)
                canvas.via("via_2_3", x, self.upper[net], endcaps=("y", "x"))
            unit = row.units[0]
            gate_y = (row.gate_span[0] + row.gate_span[1]) // 2
            x = unit.fingers[0]
            canvas.via("via_1_2", x, gate_y, endcaps=("x", "y"))
            canvas.wire("Metal2", x, gate_y, x, self.lower[gate_net], STUB_WIDTH)
            canvas.via("via_2_3", x, self.lower[gate_net], endcaps=("y", "x"))
            if kind == "pmos":
                self._pmos(row)
                continue

            # dummy gates on VSS, through the gap beside the device
            for dummy in row.dummies:
                low, bottom, high, top = dummy.metal
                if dummy.fingers[0] < unit.fingers[0]:
                    x = row.active[0] - DEVICE_GAP // 2
                    canvas.rect("Metal1", x - 150, bottom, high, top)
                else:
                    x = row.active[2] + DEVICE_GAP // 2
                    canvas.rect("Metal1", low, bottom, x + 150, top)
                canvas.via("via_1_2", x, gate_y, endcaps=("x", "y"))
                canvas.wire("Metal2", x, gate_y, x, self.lower["VSS"], STUB_WIDTH)
                canvas.via("via_2_3", x, self.lower["VSS"], endcaps=("y", "x"))

    def _pmos(self, row):
        canvas, hole = self.canvas, self.pmos_hole
        for dummy in row.dummies:
            low, bottom, high, top = dummy.metal
            if dummy.fingers[0] < row.units[0].fingers[0]:
                canvas.rect("Metal1", hole[0], bottom, high, top)
            else:
                canvas.rect("Metal1", low, bottom, hole[2], top)

        # source to the ring's left side
        x = row.straps[0][0]
        middle = (row.strap_span[0] + row.strap_span[1]) // 2
        canvas.rect("Metal1", hole[0], middle - 105, x, middle + 105)


# -----------------------------------------------------------------------------
# Cell
# -----------------------------------------------------------------------------

def draw(devices, name=CELL):
    """Draw vco_gm from the checked devices of sizes.json."""
    canvas = Canvas(name)
    band = canvas.band

    nmos = Pair(canvas, "nmos", devices["pair_n"], "pair_n", 0)

    # PMOS pair above, its n-well clear of the p+ ring
    width, length = _finger(devices["pair_p"], "pair_p")
    quarter = devices["pair_p"]["ng"] // 4
    bbox, _ = canvas.row_size("pmos", {"w": width, "l": length,
                                       "units": [["A", quarter], ["B", 2 * quarter], ["A", quarter]]})
    half_height = (bbox[1][1] - bbox[0][1]) + ROW_GAP // 2 + HOLE_MARGIN
    well = canvas.rules.nm("NW_e")
    centre = _down(nmos.outer[3] + WELL_GAP + well + band + half_height)
    pmos = Pair(canvas, "pmos", devices["pair_p"], "pair_p", centre)

    # LA and LB straps beyond the widest ring
    bias = Bias(canvas, devices, nmos.outer[1])
    half = max(-nmos.outer[0], -pmos.outer[0], bias.tail_width // 2 + HOLE_MARGIN + band) + STRAP_MARGIN
    strap_x = (-_down(half + STRAP_WIDTH // 2), _down(half + STRAP_WIDTH // 2))
    nmos.wire(None, strap_x)
    pmos.wire("VDD", strap_x)
    levels = [nmos.drain_levels(), pmos.drain_levels()]
    for side, x in enumerate(strap_x):
        ys = [y for pair in levels for y in pair[side]]
        canvas.wire("Metal3", x, min(ys), x, max(ys), STRAP_WIDTH)
        for y in ys:
            canvas.via("via_2_3", x, y, columns=2, endcaps=("x", "y"))
        net = ("LA", "LB")[side]
        canvas.pin(net, "Metal3", x - STRAP_WIDTH // 2, max(ys) - 2000, x + STRAP_WIDTH // 2, max(ys))

    # bias block, its ring sharing a side with the NMOS ring
    hole_half = max(bias.tail_width // 2 + HOLE_MARGIN, -nmos.hole[0])
    bias.place(-hole_half)
    if bias.right + DEVICE_GAP > hole_half:
        raise FouvoError("the bias devices do not fit beside the tail row")
    hole = (-hole_half, bias.hole_bottom, hole_half, bias.hole_top)
    low = canvas.templates["ring_p"].bbox({"width": hole[2] - hole[0], "height": hole[3] - hole[1]})[0]
    canvas.place("ring_p", {"width": hole[2] - hole[0], "height": hole[3] - hole[1]},
                 hole[0] + int(low[0]), hole[1] + int(low[1]), "R0", "bias_ring")
    pin_x = hole[0] + int(low[0]) - PIN_LENGTH
    bias.wire(hole, pin_x)

    # the pair's ring joins VSS through the bias ring, on Metal1
    for x in (nmos.hole[0] - band, nmos.hole[2]):
        canvas.rect("Metal1", x, hole[3], x + band, nmos.hole[1])

    # TAIL from the pair's sources down to the tail's drains
    tail_track = bias.tail_tracks["D_T"]
    top_track = nmos.tracks["S"]
    canvas.route("routing_23", 0, top_track, 0, tail_track)
    for y in (top_track, nmos.turn[1] - top_track, tail_track):
        canvas.via("via_2_3", 0, y, endcaps=("x", "y"))

    # VDD down to the inverter's ring
    pmos_hole = bias.pmos_hole
    x = pmos_hole[0] - band // 2
    low_y = pmos_hole[3] + band // 2
    high_y = pmos.hole[1] - band // 2
    if not pmos.hole[0] < x < pmos.hole[2]:
        raise FouvoError("the inverter's ring lies outside the PMOS ring, so VDD cannot drop to it")
    canvas.wire("Metal4", x, low_y, x, high_y, 1000)
    canvas.via("via_1_4", x, low_y)
    canvas.via("via_1_4", x, high_y)

    # supply rails and pins
    for net, y, span in (("VDD", pmos.hole[3] + band // 2, pmos.hole),
                         ("VSS", hole[1] - band // 2, hole)):
        left, right = span[0] - band, span[2] + band
        canvas.pin(net, "Metal2", left, y - RAIL_WIDTH // 2, right, y + RAIL_WIDTH // 2)
        for x in range(left + 500, right - 400, 1000):
            canvas.via("via_1_2", x, y)
    for net, buses in (("EN", bias.lower), ("IREF", bias.upper)):
        y = buses[net]
        canvas.pin(net, "Metal3", pin_x - BUS_WIDTH // 2, y - BUS_WIDTH // 2, pin_x + 1000, y + BUS_WIDTH // 2)
    return canvas


def write(sizes_path, path):
    from fouvo import netlist
    devices = netlist.read_sizes(sizes_path)["checked"]
    return draw(devices).write(path)
