import contextlib
import os

import klayout.db as db

LAYERS = {"dnwell": (64, 18), "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "psdm": (94, 20),
          "nsdm": (93, 44), "poly": (66, 20), "lvtn": (125, 44), "licon": (66, 44), "npc": (95, 20),
          "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
          "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "capm": (89, 44),
          "met1.label": (68, 5), "met2.label": (69, 5), "met3.label": (70, 5), "met4.label": (71, 5)}
LEVELS = ["met1", "met2", "met3", "met4"]
CUT = {"met1": ("via", 0.15), "met2": ("via2", 0.2), "met3": ("via3", 0.2)}
PAD = {"met1": 0.32, "met2": 0.4, "met3": 0.4, "met4": 0.4}
THROUGH = {"met2": 0.4, "met3": 0.52}
CONTACT = 0.17
PITCH = 0.36
SD = 0.36

# floorplan in um: u runs outwards from the centre line (x = -u on branch A, +u on branch B)
ROW = 41.0
WINDOW, DNW = 2.55, 3.6
INNER, OUTER = 4.4, 7.4
SWITCH_WELL, KEEPER_WELL = 8.2, 12.3
DOWN, NW4_RISE, VAUX_RISE = 15.6, 16.9, 17.6
BUS = {"B1": 20.4, "B2": 21.0, "B1N": 21.6, "B2N": 22.2}
FLY, FLY_SIDE = 24.0, 38.0
PHASE = {"P1": 63.5, "P2": 64.3}
BOOST_N, BOOST_P, DECAP, REPLICA = 5.33, 9.85, 12.1, 6.92
TOP = 4 * ROW - 2.0


class Drawing:
    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)
        self.index = {key: self.layout.layer(*value) for key, value in LAYERS.items()}
        self.frames = [db.DCplxTrans()]

    @contextlib.contextmanager
    def frame(self, trans):
        self.frames.append(self.frames[-1] * trans)
        try:
            yield
        finally:
            self.frames.pop()

    def box(self, layer, x1, y1, x2, y2):
        shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
        self.cell.shapes(self.index[layer]).insert(shape.transformed(self.frames[-1]))

    def label(self, layer, x, y, text):
        point = self.frames[-1] * db.DPoint(x, y)
        self.cell.shapes(self.index[layer + ".label"]).insert(db.DText(text, db.DTrans(point.x, point.y)))

    def wire(self, layer, points, width=0.3):
        half = width / 2
        for (x1, y1), (x2, y2) in zip(points, points[1:]):
            self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def stack(self, x, y, low, high):
        # a pad that only joins two cuts has no wire to give it area
        for level in LEVELS[LEVELS.index(low):LEVELS.index(high)]:
            upper = LEVELS[LEVELS.index(level) + 1]
            cut, size = CUT[level]
            self.box(cut, x - size / 2, y - size / 2, x + size / 2, y + size / 2)
            for layer in (level, upper):
                pad = THROUGH[layer] if low != layer != high else PAD[layer]
                self.box(layer, x - pad / 2, y - pad / 2, x + pad / 2, y + pad / 2)

    def cuts(self, layer, x, y1, y2, margin=0.0):
        count = max(1, int((y2 - y1 - 2 * margin - CONTACT) // PITCH) + 1)
        first = (y1 + y2) / 2 - ((count - 1) * PITCH + CONTACT) / 2
        for k in range(count):
            self.box(layer, x - CONTACT / 2, first + k * PITCH, x + CONTACT / 2, first + k * PITCH + CONTACT)
        return first, first + (count - 1) * PITCH + CONTACT

    def column(self, x, y1, y2, tap=False):
        low, high = self.cuts("licon", x, y1, y2, margin=0.12 if tap else 0.06)
        middle = (low + high) / 2
        reach = max((high - low) / 2 + 0.08, 0.19)
        self.box("li", x - 0.085, middle - reach, x + 0.085, middle + reach)
        self.cuts("mcon", x, low, high)
        self.box("met1", x - 0.145, low - 0.06, x + 0.145, high + 0.06)

    def mos(self, x, y, width, length, fingers, kind, below=False, shift=0.0):
        """fingers from x along +x, diffusion from y to y + width; returns the column x and the gate contact"""
        if below:
            with self.frame(db.DCplxTrans(1, 0, True, 0, 2 * y + width)):
                columns, (u, v) = self.mos(x, y, width, length, fingers, kind, shift=shift)
            return columns, (u, 2 * y + width - v)
        span = fingers * length + (fingers + 1) * SD
        self.box("diff", x, y, x + span, y + width)
        self.box("nsdm" if kind == "n" else "psdm", x - 0.125, y - 0.125, x + span + 0.125, y + width + 0.125)
        columns = [x + SD / 2 + k * (SD + length) for k in range(fingers + 1)]
        for column in columns:
            self.column(column, y, y + width)
        gates = [x + SD + k * (SD + length) for k in range(fingers)]
        for gate in gates:
            self.box("poly", gate, y - 0.13, gate + length, y + width + 0.43)
        self.box("lvtn", gates[0] - 0.18, y - 0.18, gates[-1] + length + 0.18, y + width + 0.18)
        bar = y + width + 0.43
        middle = (gates[0] + gates[-1] + length) / 2 + shift
        self.box("poly", min(gates[0], middle - 0.25), bar - 0.1, max(gates[-1] + length, middle + 0.25), bar + 0.37)
        self.box("licon", middle - 0.085, bar + 0.05, middle + 0.085, bar + 0.22)
        self.box("npc", middle - 0.2, bar - 0.05, middle + 0.2, bar + 0.32)
        self.box("li", middle - 0.085, bar - 0.03, middle + 0.085, bar + 0.30)
        self.box("mcon", middle - 0.085, bar + 0.05, middle + 0.085, bar + 0.22)
        self.box("met1", middle - 0.16, bar - 0.025, middle + 0.16, bar + 0.295)
        return columns, (middle, bar + 0.135)

    def tap(self, x, y1, y2, kind):
        self.box("tap", x - 0.18, y1, x + 0.18, y2)
        self.box("psdm" if kind == "p" else "nsdm", x - 0.305, y1 - 0.125, x + 0.305, y2 + 0.125)
        self.column(x, y1, y2, tap=True)

    def mim(self, x, y, side, top, edge, reach=None):
        """cap_mim_m3_1 with its lower left capm corner at x, y: bottom plate met3, top plate contacted
        along one edge over reach um from its start"""
        # met4 over the capm only where the contacts are: Magic counts met4 over the capm as met4 to met3
        # overlap on top of the device, which would add about 4% to every capacitor
        reach = reach or side - 0.4
        self.box("met3", x - 0.5, y - 0.5, x + side + 0.5, y + side + 0.5)
        self.box("capm", x, y, x + side, y + side)
        for k in range(int((reach - 0.4) // 0.8) + 1):
            along = 0.3 + k * 0.8
            u, v = {"left": (0.3, along), "bottom": (along, 0.3), "top": (along, side - 0.5)}[edge]
            self.box("via3", x + u, y + v, x + u + 0.2, y + v + 0.2)
        strip = {"left": (0.2, 0.2, 0.8, 0.2 + reach), "bottom": (0.2, 0.2, 0.2 + reach, 0.8),
                 "top": (0.2, side - 0.8, 0.2 + reach, side - 0.2)}[edge]
        self.box("met4", x + strip[0], y + strip[1], x + strip[2], y + strip[3])
        self.label("met4", x + (strip[0] + strip[2]) / 2, y + (strip[1] + strip[3]) / 2, top)


def row(stage):
    """local to absolute: stage 4 is drawn upside down so that its switches face the sink"""
    base = (stage - 1) * ROW
    if stage == 4:
        return db.DCplxTrans(1, 0, True, 0, base + FLY_SIDE + 1.0)
    return db.DCplxTrans(0, base)


def at(stage, y):
    return (row(stage) * db.DPoint(0, y)).y


def side(branch):
    return db.DCplxTrans(1, 180, True, 0, 0) if branch == "A" else db.DCplxTrans()


def nets(stage, branch):
    first = (stage % 2 == 1) == (branch == "A")
    return {"x": f"X{stage}{branch}", "gn": f"GN{stage}{branch}", "gp": f"GP{stage}{branch}",
            "xaux": f"XAUX{branch}", "phase": "P1" if first else "P2",
            "boost_n": "B2" if first else "B1", "boost_p": "B1N" if first else "B2N"}


def to_track(d, u, y, track):
    """met1 from a via at u to a met2 track, passing under the tracks between"""
    d.stack(u, y, "met1", "met2")
    d.wire("met1", [(u, y), (track, y)])
    d.stack(track, y, "met1", "met2")


def bottom_plate(d, u, y, track):
    d.box("via2", u - 0.1, y - 0.1, u + 0.1, y + 0.1)
    to_track(d, u, y, track)


def stage_branch(d, stage, branch):
    """one branch of one stage in local coordinates"""
    names = nets(stage, branch)
    last = stage == 4

    # recharge switch and its keeper in the stage's p-well
    d.tap(0.48, 1.9, 6.92 if last else 5.1, "p")
    d.box("psdm", 0.0, 1.775, 0.785, 7.045 if last else 5.225)
    d.mos(0.93, 1.9, 0.42, 0.5, 1, "n", below=True, shift=-0.25)
    d.mos(0.93, 3.1, 2.0, 0.5, 1, "n")
    d.box("met1", 0.965, 1.965, 1.255, 4.965)
    d.wire("met1", [(0.48, 2.71), (INNER, 2.71)], 0.2)
    d.stack(INNER, 2.71, "met1", "met2")
    d.stack(1.97, 2.11, "met1", "met2")
    d.wire("met2", [(1.97, 2.11), (1.97, 5.665)])
    d.wire("met2", [(1.97, 5.665), (1.54, 5.665)], 0.4)
    d.stack(1.54, 5.665, "met1", "met4")
    d.wire("met1", [(1.97, 4.1), (SWITCH_WELL + 0.36, 4.1)])

    # transfer switch; stage 4 has two fingers on a shared drain
    if last:
        columns, gate = d.mos(SWITCH_WELL + 0.18, 2.6, 2.0, 0.35, 2, "p")
        body = columns[-1] + 0.63
        d.tap(body, 1.3, 4.6, "n")
        d.box("nwell", SWITCH_WELL, 1.0, body + 0.39, 5.6)
        d.stack(columns[1], 2.9, "met1", "met2")
        d.wire("met2", [(columns[1], 2.9), (OUTER, 2.9)])
        d.stack(body, 1.6, "met1", "met2")
        d.wire("met2", [(body, 1.6), (NW4_RISE, 1.6)])
    else:
        columns, gate = d.mos(SWITCH_WELL + 0.18, 1.5, 4.0, 0.35, 1, "p")
        body = columns[-1] + 0.63
        d.tap(body, 1.5, 5.5, "n")
        d.box("nwell", SWITCH_WELL, 1.0, body + 0.4, 6.6)
        d.box("met1", columns[1], 4.9, body, 5.2)
        d.stack(columns[1], 1.8, "met1", "met2")
        d.wire("met2", [(columns[1], 1.8), (OUTER, 1.8)])
    for column in columns[::2]:
        d.stack(column, 4.1, "met1", "met4")
    d.wire("met4", [(columns[0], 4.1), (FLY + 0.8, 4.1)], 0.6)
    d.stack(*gate, "met1", "met4")

    # transfer gate keeper; in stage 4 it shares its well, gate and VAUX column with the replica pfet
    if last:
        keeper, keeper_gate = d.mos(KEEPER_WELL + 0.18, 2.0, 0.42, 1.0, 2, "p")
        well_tap = keeper[-1] + 0.63
        d.tap(well_tap, 1.3, 3.2, "n")
        d.box("nwell", KEEPER_WELL, 1.0, well_tap + 0.39, 3.6)
        d.box("met1", keeper[1] - 0.145, 1.3, keeper[1] + 0.145, 2.3)
        d.box("met1", keeper[1] - 0.145, 1.3, well_tap, 1.6)
        d.stack(well_tap, 2.6, "met1", "met2")
        d.wire("met2", [(well_tap, 2.6), (VAUX_RISE, 2.6)])
        d.stack(keeper[2], 2.21, "met1", "met2")
        d.wire("met2", [(keeper[2], 2.21), (keeper[2], gate[1]), gate])
    else:
        keeper, keeper_gate = d.mos(KEEPER_WELL + 0.18, 2.0, 0.42, 1.0, 1, "p")
        well_tap = keeper[-1] + 0.63
        d.tap(well_tap, 1.5, 3.2, "n")
        d.box("nwell", KEEPER_WELL, 1.0, well_tap + 0.4, 3.6)
        d.box("met1", keeper[1], 2.06, well_tap, 2.36)
        d.stack(well_tap, 2.8, "met1", "met2")
        d.wire("met2", [(well_tap, 2.8), (DOWN, 2.8), (DOWN, 35.0)])
        to_track(d, DOWN, 35.0, OUTER)
        d.stack(keeper[0], 2.21, "met1", "met2")
        d.wire("met2", [(keeper[0], 2.21), (keeper[0], gate[1]), gate])

    # boost capacitors over the channel, flying capacitor outside
    d.mim(1.17, 11.0, BOOST_N, names["gn"], "bottom")
    d.wire("met4", [(1.54, 5.665), (1.54, 11.6)])
    bottom_plate(d, 3.0, 10.75, BUS[names["boost_n"]])
    d.mim(8.5, 11.0, BOOST_P, names["gp"], "bottom")
    d.wire("met4", [gate, (gate[0], 11.6)])
    bottom_plate(d, 18.6, 12.0, BUS[names["boost_p"]])
    d.mim(FLY, 0.5, FLY_SIDE, names["x"], "left", 10.0)
    bottom_plate(d, FLY + FLY_SIDE + 0.25, 2.0, PHASE[names["phase"]])

    if last:
        # replica nmos over the switch, replica capacitor over the boost capacitors
        d.mos(0.93, 6.5, 0.42, 0.5, 1, "n", shift=-0.25)
        d.wire("met1", [(0.48, 6.71), (1.11, 6.71)], 0.2)
        d.box("met1", keeper[0] - 0.145, 2.05, keeper[0] + 0.145, 6.86)
        d.wire("met1", [(1.97, 6.71), (keeper[0], 6.71)])
        d.mim(1.17, 23.3, REPLICA, names["xaux"], "bottom")
        d.wire("met4", [(7.5, 23.8), (7.5, 9.5), (5.9, 9.5), (5.9, 6.71)])
        d.stack(5.9, 6.71, "met1", "met4")
        bottom_plate(d, 8.34, 29.0, PHASE["P1" if branch == "A" else "P2"])
        # VOUT tap of the n-well over the deep n-well
        d.tap(3.1, 4.6, 6.2, "n")
        to_track(d, 3.1, 5.4, OUTER)
    else:
        # stage output decoupling tab
        d.wire("met4", [(5.5, 30.5), (5.5, 33.0)])
        d.stack(5.5, 33.0, "met3", "met4")
        d.stack(OUTER, 33.0, "met2", "met3")
        d.wire("met3", [(OUTER, 33.0), (INNER, 33.0)])
        d.stack(INNER, 33.0, "met2", "met3")
    return keeper_gate


def crossings(d, stage, keeper_gate):
    """cross-coupled keeper gates; the two directions take different layers"""
    with d.frame(row(stage)):
        d.wire("met2", [(-1.97, 2.11), (-1.97, 0.5), (1.29, 0.5), (1.29, 1.335)])
        d.stack(1.29, 1.335, "met1", "met2")
        d.wire("met2", [(1.97, 2.11), (1.97, 1.335)])
        d.stack(1.97, 1.335, "met2", "met3")
        d.wire("met3", [(1.97, 1.335), (-1.29, 1.335)])
        d.stack(-1.29, 1.335, "met1", "met3")

        u, v = keeper_gate
        low, high = (8.2, 9.4) if stage == 4 else (6.9, 8.6)
        gate = (9.27, 5.165) if stage == 4 else (8.915, 6.065)
        d.wire("met3", [(-gate[0], gate[1]), (-gate[0], low), (u, low), (u, v)])
        d.stack(u, v, "met1", "met3")
        d.stack(gate[0], high, "met3", "met4")
        d.wire("met3", [(gate[0], high), (-u, high), (-u, v)])
        d.stack(-u, v, "met1", "met3")

        if stage == 4:
            d.stack(-1.97, 6.71, "met1", "met2")
            d.wire("met2", [(-1.97, 6.71), (-1.97, 8.3), (1.29, 8.3), (1.29, 7.485)])
            d.stack(1.29, 7.485, "met1", "met2")
            d.stack(1.97, 6.71, "met1", "met2")
            d.wire("met2", [(1.97, 6.71), (1.97, 7.485)])
            d.stack(1.97, 7.485, "met2", "met3")
            d.wire("met3", [(1.97, 7.485), (-1.29, 7.485)])
            d.stack(-1.29, 7.485, "met1", "met3")


def tracks(d):
    """vertical nets of one side in absolute coordinates"""
    bottom = {name: -2.5 - 1.2 * k for k, name in enumerate(["VIN", "P1", "P2", "B1", "B2", "B1N", "B2N"])}
    d.wire("met2", [(INNER, bottom["VIN"]), (INNER, at(1, 2.71))])
    d.stack(INNER, bottom["VIN"], "met2", "met3")
    for stage in (1, 2, 3):
        d.wire("met2", [(OUTER, at(stage - 1, 35.0) if stage > 1 else at(stage, 1.8)), (OUTER, at(stage, 33.0))])
        d.wire("met2", [(INNER, at(stage, 33.0)), (INNER, at(stage + 1, 2.71))])
    d.wire("met2", [(OUTER, at(3, 35.0)), (OUTER, TOP + 4.0)])
    d.stack(OUTER, TOP + 4.0, "met2", "met3")
    d.wire("met2", [(NW4_RISE, at(4, 1.6)), (NW4_RISE, TOP + 5.5)])
    d.stack(NW4_RISE, TOP + 5.5, "met2", "met3")
    d.wire("met2", [(VAUX_RISE, at(4, 2.6)), (VAUX_RISE, TOP + 2.5)])
    d.stack(VAUX_RISE, TOP + 2.5, "met2", "met3")
    for name, u in [*BUS.items(), *PHASE.items()]:
        d.wire("met2", [(u, bottom[name]), (u, at(4, 2.0) + 0.5)])
        d.stack(u, bottom[name], "met2", "met3")
    return bottom


def draw():
    d = Drawing("wk_pump")
    for stage in (1, 2, 3, 4):
        for branch in "AB":
            with d.frame(side(branch)):
                with d.frame(row(stage)):
                    keeper_gate = stage_branch(d, stage, branch)
        crossings(d, stage, keeper_gate)
    for branch in "AB":
        with d.frame(side(branch)):
            bottom = tracks(d)

    # deep n-well with one p-well window a stage, tied to VOUT in stage 4
    windows = db.Region()
    for stage in (1, 2, 3, 4):
        a, b = sorted((at(stage, 0.7), at(stage, 8.0 if stage == 4 else 6.3)))
        windows.insert(db.DBox(-WINDOW, a, WINDOW, b).to_itype(d.layout.dbu))
    deep = db.DBox(-DNW, -0.4, DNW, at(4, 0.7) + 1.1)
    d.box("dnwell", deep.left, deep.bottom, deep.right, deep.top)
    ring = db.Region(deep.enlarged(0.4, 0.4).to_itype(d.layout.dbu)) - windows
    d.cell.shapes(d.index["nwell"]).insert(ring)

    # stage output decoupling over the centre, on VSS
    for stage, name in ((1, "V1"), (2, "V2"), (3, "V3")):
        with d.frame(row(stage)):
            d.mim(-DECAP / 2, 18.8, DECAP, name, "top")
            d.box("via2", -0.1, 18.45, 0.1, 18.65)
            d.stack(0.0, 18.55, "met1", "met2")
    d.wire("met1", [(0.0, at(1, 18.55)), (0.0, TOP + 7.0)])

    # sink with its substrate tap, the only tie of VSS
    columns, gate = d.mos(-0.18, TOP + 7.0, 4.0, 2.0, 1, "n")
    d.tap(-0.63, TOP + 7.0, TOP + 11.0, "p")
    d.box("met1", -0.63, TOP + 7.8, 0.0, TOP + 8.1)
    d.stack(columns[1], TOP + 5.5, "met1", "met3")
    d.box("met1", columns[1] - 0.145, TOP + 5.3, columns[1] + 0.145, TOP + 7.5)
    d.label("met1", 0.0, TOP + 8.0, "VSS")
    d.label("met1", *gate, "GATE")

    # joins and ports
    d.wire("met3", [(-OUTER, TOP + 4.0), (OUTER, TOP + 4.0)])
    d.label("met3", 0.0, TOP + 4.0, "VOUT")
    d.wire("met3", [(-NW4_RISE, TOP + 5.5), (NW4_RISE, TOP + 5.5)])
    d.label("met3", -NW4_RISE + 1.0, TOP + 5.5, "NW4")
    d.wire("met3", [(-VAUX_RISE, TOP + 2.5), (VAUX_RISE, TOP + 2.5)])
    d.label("met3", -VAUX_RISE + 1.0, TOP + 2.5, "VAUX")
    reach = {"VIN": INNER, **BUS, **PHASE}
    for name, y in bottom.items():
        d.wire("met3", [(-reach[name], y), (reach[name], y)], 0.6)
        d.label("met3", 0.0, y, name)
    return d


if __name__ == "__main__":
    os.makedirs("build/gds", exist_ok=True)
    draw().layout.write("build/gds/wk_pump.gds")
