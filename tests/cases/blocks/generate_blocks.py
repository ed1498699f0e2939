# ---------------------------------------------------------------------------
# generate_blocks.py     writes the wiring files of the test blocks
# ---------------------------------------------------------------------------

import pathlib

HERE = pathlib.Path(__file__).resolve().parent

# Lengths are kept in nm so that every end that must meet another is the same integer.
SITE = 460
ROW = 2720
WIDTH = {"li": 140, "met1": 140, "met2": 140, "met3": 300}

# ---------------------------------------------------------------------------
# Access points
# ---------------------------------------------------------------------------

# For each used pin, a point inside one of its LEF rectangles (nm from the cell origin), the
# layer of that rectangle and the via1 at the far end of a straight met1 stub. Pins on met1
# (fa_1 A and B) take the via1 on one of the pin's own via pads. Each point leaves room for the
# mcon inside the pin, and each stub and via clears the cell's met1 shapes and rails.
ACCESS = {
    "ebufn_8": {
        "A":    (260,  1300, "li",   (260,  1950)),
        "TE_B": (1140, 750,  "li",   (1700, 750)),
        "Z":    (5000, 1585, "li",   (5000, 2100)),
    },
    "o311ai_4": {
        "A1":   (930,  1185, "li",   (930,  1950)),
        "Y":    (7000, 1605, "li",   (7000, 2100)),
    },
    "mux4_1": {
        "A0":   (1020, 1300, "li",   (1020, 1950)),
        "A1":   (320,  1300, "li",   (320,  1950)),
        "S0":   (3415, 1550, "li",   (3415, 2150)),
        "X":    (9445, 1360, "li",   (9445, 1950)),
    },
    "a2bb2o_2": {
        "A1_N": (1510, 1300, "li",   (1510, 1950)),
        "A2_N": (1990, 1185, "li",   (1990, 1950)),
        "B1":   (3860, 1200, "li",   (3860, 1950)),
        "X":    (610,  1170, "li",   (610,  1950)),
    },
    "inv_1": {
        "A":    (485,  1195, "li",   (485,  1950)),
        "Y":    (935,  600,  "li",   (1840, 600)),
    },
    "xnor3_1": {
        "A":    (7250, 1200, "li",   (7250, 1950)),
        "B":    (6310, 1300, "li",   (6310, 1950)),
        "C":    (1900, 1200, "li",   (1900, 1950)),
        "X":    (205,  1180, "li",   (205,  1950)),
    },
    "fa_1": {
        "A":    (2535, 1190, "met1", None),
        "B":    (3475, 1530, "met1", None),
        "CIN":  (5280, 1870, "li",   (5280, 2150)),
        "COUT": (170,  1100, "li",   (170,  2000)),
        "SUM":  (7070, 1100, "li",   (7070, 2000)),
    },
}


def um(value):
    return f"{value // 1000}" if value % 1000 == 0 else f"{value / 1000:.3f}".rstrip("0")


# ---------------------------------------------------------------------------
# Wiring file
# ---------------------------------------------------------------------------

class Wiring:
    def __init__(self, name, description, outline):
        self.name = name
        self.description = description
        self.outline = outline
        self.cells = {}
        self.places = []
        self.ports = []
        self.pins = []
        self.nets = {}

    def place(self, instance, cell, sites, row):
        origin = (sites * SITE, row * ROW)
        self.cells[instance] = (cell, origin)
        self.places.append(["# place", instance, "sky130_fd_sc_hd__" + cell,
                            um(origin[0]), um(origin[1])])

    def net(self, net, label):
        self.nets[net] = {"label": label, "records": []}

    def port(self, logical, physical, direction, layer, point):
        self.ports.append(["port", logical, physical, direction, layer,
                           um(point[0]), um(point[1])])

    def wire(self, net, layer, start, end):
        assert start[0] == end[0] or start[1] == end[1], (net, start, end)
        self.nets[net]["records"].append(["wire", net, layer, um(start[0]), um(start[1]),
                                          um(end[0]), um(end[1]), um(WIDTH[layer])])

    def via(self, net, cut, point):
        self.nets[net]["records"].append(["via", net, cut, um(point[0]), um(point[1])])

    def path(self, net, layer, points):
        for start, end in zip(points, points[1:]):
            self.wire(net, layer, start, end)

    # Pin record, then mcon and a met1 stub to a via1 for a pin on li. Returns the via1's
    # point, where the net's met2 starts.
    def rise(self, net, instance, pin):
        cell, origin = self.cells[instance]
        dx, dy, layer, via = ACCESS[cell][pin]
        point = (origin[0] + dx, origin[1] + dy)
        self.pins.append(["pin", instance, pin, layer, um(point[0]), um(point[1])])
        if layer == "met1":
            self.via(net, "via1", point)
            return point
        end = (origin[0] + via[0], origin[1] + via[1])
        self.via(net, "mcon", point)
        self.wire(net, "met1", point, end)
        self.via(net, "via1", end)
        return end

    # A met1 track at height Y joining met2 columns at each of XS, split at every column.
    def track(self, net, y, xs):
        xs = sorted(xs)
        for x in xs:
            self.via(net, "via1", (x, y))
        self.path(net, "met1", [(x, y) for x in xs])

    # Pins of an inner net joined by met2 columns up to one met1 track.
    def channel(self, net, ends, y):
        columns = []
        for instance, pin in ends:
            point = self.rise(net, instance, pin)
            self.wire(net, "met2", point, (point[0], y))
            columns.append(point[0])
        self.track(net, y, columns)

    # A met2 trunk at height Y between ports on the west and east edges, with one branch down to
    # TAP. PORTS are the west and east physical ports of the logical port NET.
    def trunk(self, net, ports, direction, tap, y, west, east):
        self.port(net, ports[0], direction, "met2", (west, y))
        self.port(net, ports[1], direction, "met2", (east, y))
        self.wire(net, "met2", tap, (tap[0], y))
        self.wire(net, "met2", (west, y), (tap[0], y))
        self.wire(net, "met2", (tap[0], y), (east, y))

    # A pin taken up in met2 to a via2 at JUMPER and on in met3 to a port on the north edge TOP.
    def north_port(self, net, instance, pin, direction, jumper, top):
        self.net(net, f"Net {net}, met3 from the north edge")
        tap = self.rise(net, instance, pin)
        self.wire(net, "met2", tap, (tap[0], jumper))
        self.via(net, "via2", (tap[0], jumper))
        self.wire(net, "met3", (tap[0], jumper), (tap[0], top))
        self.port(net, net, direction, "met3", (tap[0], top))

    def write(self):
        lines = ["# " + "-" * 75,
                 f"# {(self.name + '.wires').ljust(18)} {self.description}",
                 "# " + "-" * 75,
                 "",
                 "# Placement, rows of 2.72 um on the 0.46 um site grid, orientation N"]
        lines += table(self.places)
        lines += ["", "outline " + " ".join(um(value) for value in self.outline),
                  "", "# Ports"]
        lines += table(sorted(self.ports, key=lambda port: port[3] != "input"))
        lines += ["", "# Instance pins"]
        lines += table(sorted(self.pins, key=lambda pin: (int(pin[1][1:]), pin[2])))
        for net in self.nets.values():
            lines += ["", "# " + net["label"]]
            lines += table(net["records"])
        path = HERE / self.name / f"{self.name}.wires"
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text("\n".join(lines) + "\n")


# Fields padded to the widest of their column, so each record group reads as a table.
def table(rows):
    widths = {}
    for row in rows:
        for index, field in enumerate(row):
            widths[index] = max(widths.get(index, 0), len(field))
    return [" ".join(field.ljust(widths[index]) for index, field in enumerate(row)).rstrip()
            for row in rows]


# ---------------------------------------------------------------------------
# Pair block
# ---------------------------------------------------------------------------

def pair_block():
    block = Wiring("pair_block", "pair block wiring, generated by generate_blocks.py",
                   (0, 0, 400000, 20000))
    row = 3
    block.place("u1", "a2bb2o_2", 60, row)
    block.place("u2", "ebufn_8",  22, row)

    west, east, top = 0, 400000, 20000
    z_trunk, oe_track = 3000, 5000
    x_track, jumper, a_trunk = 12500, 16000, 18000

    # Output Z, asymmetric trunk
    block.net("Z", "Net Z, trunk with a short west branch and a long east branch")
    block.trunk("Z", ("Z_W", "Z_E"), "output", block.rise("Z", "u2", "Z"), z_trunk, west, east)

    # Input A, T-shaped trunk
    block.net("A", "Net A, trunk from west to east with one branch down")
    block.trunk("A", ("A_W", "A_E"), "input", block.rise("A", "u1", "A1_N"), a_trunk, west, east)

    # Output X, met3 to the north edge, and a met1 track from the driver's column to u2 A. The
    # receiver leaves the column above the driver's via, so the cut at the driver has one node.
    block.net("X", "Net X, met3 from the north edge, branch to u2 A")
    driver = block.rise("X", "u1", "X")
    block.wire("X", "met2", driver, (driver[0], x_track))
    block.wire("X", "met2", (driver[0], x_track), (driver[0], jumper))
    block.via("X", "via2", (driver[0], jumper))
    block.wire("X", "met3", (driver[0], jumper), (driver[0], top))
    block.port("X", "X", "output", "met3", (driver[0], top))
    sink = block.rise("X", "u2", "A")
    block.wire("X", "met2", sink, (sink[0], x_track))
    block.track("X", x_track, [sink[0], driver[0]])

    # Inputs B and C, met3 from the north edge over the A trunk
    for net, pin in (("B", "A2_N"), ("C", "B1")):
        block.north_port(net, "u1", pin, "input", jumper, top)

    # Input OE_B, met1 from the west edge
    block.net("OE_B", "Net OE_B, met1 from the west edge")
    block.port("OE_B", "OE_B", "input", "met1", (west, oe_track))
    tap = block.rise("OE_B", "u2", "TE_B")
    block.wire("OE_B", "met2", tap, (tap[0], oe_track))
    block.via("OE_B", "via1", (tap[0], oe_track))
    block.wire("OE_B", "met1", (west, oe_track), (tap[0], oe_track))

    block.write()


# ---------------------------------------------------------------------------
# CI block
# ---------------------------------------------------------------------------

def ci_block():
    block = Wiring("ci_block", "CI block wiring, generated by generate_blocks.py",
                   (0, 0, 360000, 30000))
    row = 5
    block.place("u1", "fa_1",     225, row)
    block.place("u2", "xnor3_1",  195, row)
    block.place("u3", "a2bb2o_2", 170, row)
    block.place("u4", "mux4_1",   140, row)
    block.place("u5", "o311ai_4", 44,  row)
    block.place("u6", "ebufn_8",  22,  row)

    west, east, top = 0, 360000, 30000
    z_trunk, d_run = 4000, 4640            # 0.5 um between the met2 shapes
    a_trunk, beside = 26000, 25360         # 0.5 um between the met2 shapes
    low_tracks = (6000, 6600)
    high_tracks = (18000, 18600)
    jumper = 24000                         # met3 down to met2, below the A trunk

    # Output Z, asymmetric trunk
    block.net("Z", "Net Z, trunk with a short west branch and a long east branch")
    block.trunk("Z", ("Z_W", "Z_E"), "output", block.rise("Z", "u6", "Z"), z_trunk, west, east)

    # Input D, beside the east branch of Z
    block.net("D", "Net D, from the east edge beside the Z trunk")
    block.port("D", "D", "input", "met2", (east, d_run))
    tap = block.rise("D", "u2", "B")
    block.path("D", "met2", [tap, (tap[0], d_run), (east, d_run)])

    # Input A, T-shaped trunk
    block.net("A", "Net A, trunk from west to east with one branch down")
    block.trunk("A", ("A_W", "A_E"), "input", block.rise("A", "u1", "A"), a_trunk, west, east)

    # Inputs B and CI and output CO, met3 from the north edge over the A trunk
    for net, instance, pin, direction in (("B", "u1", "B", "input"),
                                          ("CI", "u1", "CIN", "input"),
                                          ("CO", "u1", "COUT", "output")):
        block.north_port(net, instance, pin, direction, jumper, top)

    # Inputs OE_B and S, met1 from the west edge
    for net, instance, pin, y in (("OE_B", "u6", "TE_B", low_tracks[0]),
                                  ("S", "u4", "S0", low_tracks[1])):
        block.net(net, f"Net {net}, met1 from the west edge")
        block.port(net, net, "input", "met1", (west, y))
        tap = block.rise(net, instance, pin)
        block.wire(net, "met2", tap, (tap[0], y))
        block.via(net, "via1", (tap[0], y))
        block.wire(net, "met1", (west, y), (tap[0], y))

    # Inner nets
    block.net("sum", "Net sum")
    block.channel("sum", [("u1", "SUM"), ("u2", "A")], high_tracks[0])
    block.net("parity", "Net parity")
    block.channel("parity", [("u2", "X"), ("u3", "A1_N")], high_tracks[1])
    block.net("product", "Net product")
    block.channel("product", [("u3", "X"), ("u4", "A0")], high_tracks[0])
    block.net("data", "Net data")
    block.channel("data", [("u5", "Y"), ("u6", "A")], high_tracks[0])

    # Inner net selected, driven by the weak mux4_1, runs on met2 beside the A trunk, which the
    # cut promotes, so that the separated coupling shows in its delay.
    block.net("selected", "Net selected, beside the A trunk")
    source = block.rise("selected", "u4", "X")
    sink = block.rise("selected", "u5", "A1")
    block.path("selected", "met2", [source, (source[0], beside), (sink[0], beside), sink])

    block.write()


# ---------------------------------------------------------------------------
# Large block
# ---------------------------------------------------------------------------

def large_block():
    block = Wiring("large_block", "large block wiring, generated by generate_blocks.py",
                   (0, 0, 90000, 16000))
    row = 3
    block.place("u1", "fa_1",     147, row)
    block.place("u2", "fa_1",     167, row)
    block.place("u3", "fa_1",     127, row)
    block.place("u4", "xnor3_1",  105, row)
    block.place("u5", "inv_1",    98,  row)
    block.place("u6", "a2bb2o_2", 85,  row)
    block.place("u7", "mux4_1",   60,  row)
    block.place("u8", "o311ai_4", 35,  row)
    block.place("u9", "ebufn_8",  10,  row)

    west, east, south = 0, 90000, 0
    p_trunk = 15000
    tracks = (11800, 12400, 13000, 13600)
    p_branch = 64200

    # Input P, T-shaped trunk with a branch to two pins
    block.net("P", "Net P, trunk from west to east, branch to a met1 track")
    block.port("P", "P_W", "input", "met2", (west, p_trunk))
    block.port("P", "P_E", "input", "met2", (east, p_trunk))
    columns = []
    for instance, pin in (("u4", "A"), ("u1", "A")):
        tap = block.rise("P", instance, pin)
        block.wire("P", "met2", tap, (tap[0], tracks[2]))
        columns.append(tap[0])
    block.track("P", tracks[2], columns + [p_branch])
    block.wire("P", "met2", (p_branch, tracks[2]), (p_branch, p_trunk))
    block.wire("P", "met2", (west, p_trunk), (p_branch, p_trunk))
    block.wire("P", "met2", (p_branch, p_trunk), (east, p_trunk))

    # Output CO, to the south edge and to the CIN of u2
    block.net("CO", "Net CO, south to its port and north to u2 CIN")
    driver = block.rise("CO", "u1", "COUT")
    block.wire("CO", "met2", driver, (driver[0], south))
    block.port("CO", "CO", "output", "met2", (driver[0], south))
    block.wire("CO", "met2", driver, (driver[0], tracks[0]))
    sink = block.rise("CO", "u2", "CIN")
    block.wire("CO", "met2", sink, (sink[0], tracks[0]))
    block.track("CO", tracks[0], [driver[0], sink[0]])

    # Single ports, met2 straight down to the south edge
    for net, instance, pin, direction in (("Q", "u1", "B", "input"),
                                          ("CI", "u1", "CIN", "input"),
                                          ("T", "u2", "A", "input"),
                                          ("U", "u2", "B", "input"),
                                          ("S1", "u2", "SUM", "output"),
                                          ("R", "u3", "B", "input"),
                                          ("V", "u4", "C", "input"),
                                          ("W", "u6", "A2_N", "input"),
                                          ("M0", "u7", "S0", "input"),
                                          ("OE_B", "u9", "TE_B", "input"),
                                          ("Z", "u9", "Z", "output")):
        block.net(net, f"Net {net}, south edge")
        tap = block.rise(net, instance, pin)
        block.wire(net, "met2", tap, (tap[0], south))
        block.port(net, net, direction, "met2", (tap[0], south))

    # Inner nets
    for net, ends, track in (("sum0",       [("u1", "SUM"), ("u3", "A")],     1),
                             ("sum2",       [("u3", "SUM"), ("u4", "B")],     0),
                             ("carry1",     [("u2", "COUT"), ("u6", "B1")],   3),
                             ("carry2",     [("u3", "COUT"), ("u5", "A")],    1),
                             ("not_carry2", [("u5", "Y"), ("u6", "A1_N")],    0),
                             ("parity",     [("u4", "X"), ("u7", "A0")],      2),
                             ("product",    [("u6", "X"), ("u7", "A1")],      0),
                             ("selected",   [("u7", "X"), ("u8", "A1")],      1),
                             ("data",       [("u8", "Y"), ("u9", "A")],       0)):
        block.net(net, f"Net {net}")
        block.channel(net, ends, tracks[track])

    block.write()


# ---------------------------------------------------------------------------
# Pulse block
# ---------------------------------------------------------------------------

def pulse_block():
    block = Wiring("pulse_block", "pulse block wiring, generated by generate_blocks.py",
                   (0, 0, 60000, 20000))
    row = 3
    block.place("u1", "fa_1",    77, row)
    block.place("u2", "fa_1",    57, row)
    block.place("u3", "xnor3_1", 35, row)

    top = 20000
    tracks = (11800, 12400, 13000)
    jumper, branch = 16000, 30000

    # Input P, met3 from the north edge down to a met1 track between u3 A and u1 A
    block.net("P", "Net P, met3 from the north edge, branch to a met1 track")
    block.channel("P", [("u3", "A"), ("u1", "A")], tracks[2])
    block.via("P", "via1", (branch, tracks[2]))
    block.wire("P", "met2", (branch, tracks[2]), (branch, jumper))
    block.via("P", "via2", (branch, jumper))
    block.wire("P", "met3", (branch, jumper), (branch, top))
    block.port("P", "P", "input", "met3", (branch, top))

    # Input Q and output X, met3 from the north edge
    for net, instance, pin, direction in (("Q", "u1", "B", "input"),
                                          ("X", "u3", "X", "output")):
        block.north_port(net, instance, pin, direction, jumper, top)

    # Inner nets
    for net, ends, track in (("sum0", [("u1", "SUM"), ("u2", "A")], 1),
                             ("sum2", [("u2", "SUM"), ("u3", "B")], 0)):
        block.net(net, f"Net {net}")
        block.channel(net, ends, tracks[track])

    # Leave carry0 and carry1 without wiring. The reader joins each COUT at a node of its own,
    # and no cell reads either net.
    block.write()


# ---------------------------------------------------------------------------
# Feedthrough
# ---------------------------------------------------------------------------

def feedthrough():
    block = Wiring("feedthrough", "refused feedthrough, generated by generate_blocks.py",
                   (0, 0, 120000, 15000))
    row = 2
    block.place("u1", "inv_1", 64,  row)
    block.place("u2", "inv_1", 195, row)

    west, east, south = 0, 120000, 0
    trunk = 14000
    origin_y = row * ROW

    # Input IN, one straight trunk tapped twice between its ports
    block.net("IN", "Net IN, straight trunk tapped at x = 30 and x = 90")
    block.port("IN", "IN_W", "input", "met2", (west, trunk))
    block.port("IN", "IN_E", "input", "met2", (east, trunk))
    block.wire("IN", "met2", (west, trunk), (east, trunk))
    for instance, tap_x, pin_x in (("u1", 30000, 30000), ("u2", 90000, 90180)):
        pin = (pin_x, origin_y + 1200)
        bend = (tap_x, origin_y + 1760)
        block.pins.append(["pin", instance, "A", "li", um(pin[0]), um(pin[1])])
        block.wire("IN", "met2", (tap_x, trunk), bend)
        block.via("IN", "via1", bend)
        block.path("IN", "met1", [bend, (pin_x, bend[1]), pin] if pin_x != tap_x
                   else [bend, pin])
        block.via("IN", "mcon", pin)

    # Outputs, met2 down to the south edge
    for net, instance in (("OUT1", "u1"), ("OUT2", "u2")):
        block.net(net, f"Net {net}, south edge")
        tap = block.rise(net, instance, "Y")
        block.wire(net, "met2", tap, (tap[0], south))
        block.port(net, net, "output", "met2", (tap[0], south))

    block.write()


if __name__ == "__main__":
    pair_block()
    ci_block()
    large_block()
    pulse_block()
    feedthrough()
