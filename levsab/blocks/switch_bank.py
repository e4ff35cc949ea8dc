import bisect
import math
from dataclasses import dataclass

from levsab import magic
from levsab.blocks import biquad as biquad_block
from levsab.blocks.opamp import IMPLANT_SURROUND, strip_problems
from levsab.primitives import guard_ring, render, switch_pair, write_test_cell
from levsab.primitives.guard_ring import TAP_WIDTH, GuardRing
from levsab.primitives.kit import DEVICE_OVERHANG, PAD_OFFSET
from levsab.primitives.switch_pair import TRUNK_HALF, TRUNK_OFFSET, VIA_HALF, SwitchPair

CELL = "biquad_switches"
TEMPLATE = "switch_bank.spice.j2"
SWITCHED = ("sum", "vcm", "vout", "a_sum", "a_out", "b_sum", "b_out", "d_sum", "v1", "f_sum", "f_out", "xy")
GATES = ("e", "e_b", "ea", "o", "o_b", "oa")
SUPPLIES = ("vdd", "vss")

# FLOORPLAN, um
PAIR_SPACE = 0.2                # outer metal of one pair to the next
RING_CLEARANCE = 0.3
PIN_WIDTH = 1.0
PIN_HEIGHT = 1.0
PIN_PITCH = 3.2
PIN_SPACE = 0.3                 # ring to the pin row
PIN_GRID = 0.1
DROP_STEP = 0.05
SWAP_ROUNDS = 20
PIN_SLIDE = 0.3                 # a pin's drop may sit this far off the pin's centre
GATE_OFFSET = 0.5               # NMOS gate tap of a transmission gate, off its axis

# WIRES
TRACK = 0.4                     # metal3
TRACK_PITCH = 0.7
TRACK_MIN = 0.7                 # metal3 minimum area
RISER = 0.3                     # metal2
GATE_RISER = 0.26               # fits between a transmission gate's node trunks
PAD = 0.4                       # metal2 under a via2
VIA1 = 0.26
VIA1_PAD = 0.32
VIA2 = 0.28
METAL2_SPACE = 0.14
METAL3_SPACE = 0.3
CLEAR = PAD + METAL2_SPACE      # least distance between two metal2 verticals with pads


# PARAMETERS

@dataclass(frozen=True)
class SwitchBank:
    """The biquad's switch pairs outside its PCT cells, every device w by l."""

    pairs: tuple = biquad_block.PAIRS
    w: float = 2.0
    l: float = 0.35

    def __post_init__(self):
        if not isinstance(self.pairs, tuple) or not self.pairs:
            raise ValueError("switch_bank: pairs must be a tuple of one or more switch pairs")
        names = [pair.name for pair in self.pairs]
        if len(set(names)) != len(names):
            raise ValueError(f"switch_bank: pair names repeat in {', '.join(names)}")
        for pair in self.pairs:
            self._check(pair)

    def _check(self, pair):
        owner = f"switch_bank: {pair.name}"
        try:
            SwitchPair(pair.form, self.w, self.l, pair.fingers)
        except ValueError as error:
            raise ValueError(f"{owner}: {error}") from error
        if not pair.halves:
            raise ValueError(f"{owner} has no halves")
        if len(pair.halves) != 2 or any(len(half) != 2 for half in pair.halves):
            raise ValueError(f"{owner}: halves must be two (node, terminal) pairs, got {pair.halves!r}")
        for node, terminal in pair.halves:
            for net in (node, terminal):
                if net not in SWITCHED:
                    raise ValueError(f"{owner}: {net!r} is not a switched net")
            if node == terminal:
                raise ValueError(f"{owner}: a half joins {node} to itself")
        if pair.gate not in GATES:
            raise ValueError(f"{owner}: gate {pair.gate!r} is not a phase")
        if pair.form == "tgate" and pair.gate_b not in GATES:
            raise ValueError(f"{owner}: gate_b {pair.gate_b!r} is not a phase")
        if pair.form == "nmos" and pair.gate_b is not None:
            raise ValueError(f"{owner}: an NMOS pair has no gate_b, got {pair.gate_b!r}")

    @classmethod
    def from_biquad(cls, biquad):
        return cls(tuple(biquad.pairs), biquad.w, biquad.l)

    def switch_pair(self, pair):
        return SwitchPair(pair.form, self.w, self.l, pair.fingers)

    @property
    def switched(self):
        used = {net for pair in self.pairs for half in pair.halves for net in half}
        return tuple(net for net in SWITCHED if net in used)

    @property
    def gates(self):
        used = {pair.gate for pair in self.pairs} | {pair.gate_b for pair in self.pairs if pair.form == "tgate"}
        return tuple(net for net in GATES if net in used)

    @property
    def supplies(self):
        if any(pair.form == "tgate" for pair in self.pairs):
            return SUPPLIES
        return ("vss",)

    @property
    def ports(self):
        return self.switched + self.gates + self.supplies

    def devices(self):
        """(instance, drain, gate, source, bulk, device) of every device, as
        Biquad.devices() names them."""
        return biquad_block.pair_devices(self.pairs)


def netlist(bank, cell=CELL):
    return render(TEMPLATE, cell=cell, bank=bank)


# CHANNELS

@dataclass(frozen=True)
class Riser:
    """A metal2 vertical of net from start (y) out to its track.  floor is the
    least distance from the row at which its via2 pad clears the pair."""

    net: str
    x: float
    start: float
    floor: float
    width: float = RISER


@dataclass(frozen=True)
class Obstacle:
    """Metal2 of a pair that no pin drop may pass, reaching reach from the row."""

    x1: float
    x2: float
    reach: float


class Channel:
    """Metal3 tracks beside the pair row, joined to the pairs by metal2 risers
    and to the pins on the cell's edge by metal2 drops.  direction is 1 above
    the row and -1 below it.  Depths are distances from y = base, and the
    first track lies at depth first."""

    def __init__(self, direction, base, risers, nets, limits, obstacles=(), ring_edge=0.0):
        self.direction = direction
        self.base = base
        self.risers = list(risers)
        self.obstacles = list(obstacles)
        self.nets = list(nets)
        self.limits = limits
        missing = [net for net in self.nets if not any(riser.net == net for riser in self.risers)]
        if missing:
            raise RuntimeError(f"switch_bank: nothing in the row reaches {', '.join(missing)}")
        self.floor = {net: max(riser.floor for riser in self.risers if riser.net == net) for net in self.nets}
        self.by_x = sorted(self.risers, key=lambda riser: riser.x)
        self.riser_xs = [riser.x for riser in self.by_x]

        # Rows step out from the shallowest floor so that one lands on the deepest.
        shallow = min(riser.floor for riser in self.risers)
        deep = max(self.floor.values())
        self.first = magic.snap(deep - math.floor((deep - shallow) / TRACK_PITCH + 1e-9) * TRACK_PITCH)

        self.pin_xs = self._place_pins()
        self.drop_xs = {net: self._drop_x(net, x) for net, x in self.pin_xs.items()}
        self.rows, self.left, self.right, self.below = self._rows(self.drop_xs)
        last = max(self.depth(row) for row in self.rows.values())
        self.pin_depth = magic.snap(max(ring_edge + PIN_SPACE, last + TRACK / 2 + METAL3_SPACE))

    def y(self, depth):
        return magic.snap(self.base + self.direction * depth)

    def depth(self, row):
        return magic.snap(self.first + row * TRACK_PITCH)

    # DROPS

    def conflicts(self, net, x):
        """Nets whose risers pass too close to a drop of net at x."""
        low = bisect.bisect_left(self.riser_xs, x - CLEAR + 1e-9)
        high = bisect.bisect_right(self.riser_xs, x + CLEAR - 1e-9)
        return {riser.net for riser in self.by_x[low:high] if riser.net != net}

    def obstacle_floor(self, x):
        reach = 0.0
        for obstacle in self.obstacles:
            if obstacle.x1 - CLEAR / 2 < x < obstacle.x2 + CLEAR / 2:
                reach = max(reach, obstacle.reach + METAL2_SPACE + PAD / 2)
        return reach

    def beside_own(self, net, x):
        """Whether a drop at x would pass one of its own net's risers too close
        to merge with it."""
        low = bisect.bisect_left(self.riser_xs, x - CLEAR + 1e-9)
        high = bisect.bisect_right(self.riser_xs, x + CLEAR - 1e-9)
        return any(riser.net == net and abs(riser.x - x) > 1e-9 for riser in self.by_x[low:high])

    def cost(self, net, x):
        """Whether an obstacle pushes net past its floor or the drop crowds a
        riser of its own net, then how many nets would have to lie deeper
        than their own floors need."""
        raised = self.obstacle_floor(x) > self.floor[net] + 1e-9 or self.beside_own(net, x)
        crowded = [other for other in self.conflicts(net, x) if self.floor[other] >= self.floor[net] - 1e-9]
        return (int(raised), len(crowded))

    def _drop_x(self, net, centre):
        steps = round(PIN_SLIDE / DROP_STEP)
        candidates = [magic.snap(centre + k * DROP_STEP) for k in range(-steps, steps + 1)]
        candidates += [riser.x for riser in self.risers
                       if riser.net == net and abs(riser.x - centre) <= PIN_SLIDE + 1e-9]
        return min(candidates, key=lambda x: (self.cost(net, x), len(self.conflicts(net, x)),
                                              self.beside_own(net, x), abs(x - centre)))

    # PINS

    def _place_pins(self):
        """Pins at least PIN_PITCH apart.  For an order of the nets, a dynamic
        programme finds the places of least cost (clear drops first, then
        nearness to the net's risers).  Adjacent nets are swapped while that
        saves a track row or lowers the cost."""
        low, high = self.limits
        places = [magic.snap(k * PIN_GRID)
                  for k in range(math.ceil(low / PIN_GRID - 1e-6), math.floor(high / PIN_GRID + 1e-6) + 1)]
        if len(self.nets) > 1 and places[-1] - places[0] < (len(self.nets) - 1) * PIN_PITCH - 1e-9:
            raise RuntimeError(f"switch_bank: {len(self.nets)} pins do not fit along the "
                               f"{high - low + PIN_WIDTH:.2f} um edge")
        table = {}
        for net in self.nets:
            xs = [riser.x for riser in self.risers if riser.net == net]
            low_x, high_x = min(xs), max(xs)
            table[net] = []
            for x in places:
                raised, crowded = self.cost(net, self._drop_x(net, x))
                outside = max(low_x - x, x - high_x, 0.0)
                table[net].append(1000.0 * raised + 100.0 * crowded + outside + 0.01 * abs(x - (low_x + high_x) / 2))
        reach = [bisect.bisect_right(places, x - PIN_PITCH + 1e-9) for x in places]

        def solve(order):
            best = list(table[order[0]])
            choices = []
            for net in order[1:]:
                prefix, index = [], []
                for j, value in enumerate(best):
                    if not prefix or value < prefix[-1]:
                        prefix.append(value)
                        index.append(j)
                    else:
                        prefix.append(prefix[-1])
                        index.append(index[-1])
                step = [math.inf] * len(places)
                back = [None] * len(places)
                for j, cost in enumerate(table[net]):
                    if reach[j]:
                        step[j] = cost + prefix[reach[j] - 1]
                        back[j] = index[reach[j] - 1]
                best = step
                choices.append(back)
            j = min(range(len(places)), key=lambda k: best[k])
            total, found = best[j], [j]
            for back in reversed(choices):
                j = back[j]
                found.append(j)
            return total, {net: places[j] for net, j in zip(order, reversed(found))}

        middles = {net: sum(riser.x for riser in self.risers if riser.net == net)
                   / sum(1 for riser in self.risers if riser.net == net) for net in self.nets}

        def score(order):
            total, pins = solve(order)
            if not math.isfinite(total):
                return (math.inf, total), pins
            try:
                rows = self._rows({net: self._drop_x(net, x) for net, x in pins.items()})[0]
            except RuntimeError:
                return (math.inf, total), pins
            return (max(rows.values()), total), pins

        order = sorted(self.nets, key=lambda net: (middles[net], net))
        best, pins = score(order)
        for _ in range(SWAP_ROUNDS):
            improved = False
            for index in range(len(order) - 1):
                trial = order[:index] + [order[index + 1], order[index]] + order[index + 2:]
                trial_best, trial_pins = score(trial)
                if trial_best < best:
                    order, best, pins, improved = trial, trial_best, trial_pins, True
            if not improved:
                break
        if not math.isfinite(best[0]):
            raise RuntimeError("switch_bank: no place for the pins")
        return pins

    # ROWS

    def _rows(self, drop_xs):
        """Constrained left-edge: a net goes on the first row at or past its
        floor where the nets already there leave room, and below every net
        whose drop passes one of its risers.  Gives the rows, the track ends
        and the nets that each net must lie below."""
        floor, left, right, below = {}, {}, {}, {}
        for net in self.nets:
            drop = drop_xs[net]
            xs = [riser.x for riser in self.risers if riser.net == net] + [drop]
            middle = (min(xs) + max(xs)) / 2
            left[net] = min(min(xs) - PAD / 2, middle - TRACK_MIN / 2)
            right[net] = max(max(xs) + PAD / 2, middle + TRACK_MIN / 2)
            floor[net] = max(self.floor[net], self.obstacle_floor(drop))
            below[net] = self.conflicts(net, drop)

        rows = {}
        pending = set(self.nets)
        row = 0
        while pending:
            depth = self.depth(row)
            ready = sorted((net for net in pending if floor[net] <= depth + 1e-9
                            and all(other in rows for other in below[net])), key=lambda net: left[net])
            end = None
            placed = set()
            for net in ready:
                if end is None or left[net] >= end + METAL3_SPACE - 1e-9:
                    rows[net] = row
                    placed.add(net)
                    end = right[net]
            if not placed and all(floor[net] <= depth + 1e-9 for net in pending):
                raise RuntimeError(f"switch_bank: the drops of {', '.join(sorted(pending))} block one another")
            pending -= placed
            row += 1
        return rows, left, right, below

    # SHAPES

    def pin(self, net):
        x = self.pin_xs[net]
        inner, outer = self.y(self.pin_depth), self.y(self.pin_depth + PIN_HEIGHT)
        return magic.rect(x - PIN_WIDTH / 2, inner, x + PIN_WIDTH / 2, outer)

    def pin_centre(self, net):
        return self.y(self.pin_depth + PIN_HEIGHT / 2)

    def shapes(self):
        shapes = []
        for net, row in self.rows.items():
            y = self.y(self.depth(row))
            shapes.append((net, "metal3", magic.rect(self.left[net], y - TRACK / 2, self.right[net], y + TRACK / 2)))
            verticals = [(riser.x, riser.start, riser.width) for riser in self.risers if riser.net == net]
            verticals.append((self.drop_xs[net], self.pin_centre(net), RISER))
            for x, start, width in verticals:
                shapes.append((net, "metal2", magic.rect(x - width / 2, start, x + width / 2, y)))
                shapes.append((net, "metal2", magic.square(x, y, PAD)))
                shapes.append((net, "via2", magic.square(x, y, VIA2)))
            x, top = self.drop_xs[net], self.pin_centre(net)
            shapes.append((net, "metal2", magic.square(x, top, PAD)))
            shapes.append((net, "via2", magic.square(x, top, VIA2)))
            shapes.append((net, "metal3", self.pin(net)))
        return shapes


# FLOORPLAN

@dataclass(frozen=True)
class Row:
    """One device row for the tap check of levsab.blocks.opamp.strip_problems."""

    name: str
    form: str
    extent: tuple
    diffusion: tuple
    rings: tuple


class Floorplan:
    """The pairs stand in one row, in the order given, inside one p-tap ring.
    A transmission gate's PMOS row has its own n-tap ring, and neighbouring
    wells share their common band.  Switched nets run on metal3 tracks above
    the row to their pins on the top edge, gate nets on tracks below it to
    the bottom edge.  Coordinates are in um with the cell's lower left corner
    at the origin."""

    def __init__(self, bank):
        self.bank = bank
        self._lay_out(0.0, 0.0)
        x1, y1, _, _ = self.extent
        self._lay_out(magic.snap(-x1), magic.snap(-y1))

    def _lay_out(self, x0, y0):
        self.x0, self.y0 = x0, y0
        self.shapes = []            # (net, layer, rect)
        self.pins = {}              # net: (layer, rect)
        self._place_pairs()
        self._place_rings()
        self._route_switched()
        self._route_gates()
        self._place_labels()
        problems = strip_problems(self.rows())
        if problems:
            raise RuntimeError("switch_bank: " + "; ".join(problems))

    def add(self, net, layer, rect):
        self.shapes.append((net, layer, magic.rect(*rect)))

    # PAIRS

    def _well(self, pair, axis):
        x1, y1, x2, y2 = pair.pmos_extent()
        c = RING_CLEARANCE
        return GuardRing("ntap", "vdd", *magic.rect(axis + x1 - c, self.y0 + y1 - c, axis + x2 + c, self.y0 + y2 + c))

    def _place_pairs(self):
        self.pairs = [self.bank.switch_pair(pair) for pair in self.bank.pairs]
        self.axes = [self.x0]
        for before, pair in zip(self.pairs, self.pairs[1:]):
            gap = before.outer_x() + PAIR_SPACE + pair.outer_x()
            if before.form == pair.form == "tgate":
                # Neighbouring wells share a band, which also keeps their nwells merged.
                shared = self._well(before, 0.0).x2 + TAP_WIDTH - self._well(pair, 0.0).x1
                if shared < gap - 1e-9:
                    raise RuntimeError("switch_bank: shared wells would bring two pairs too close")
                gap = shared
            self.axes.append(magic.snap(self.axes[-1] + gap))
        self.pmos_y = {index: magic.snap(self.y0 + pair.rows[1][1])
                       for index, pair in enumerate(self.pairs) if pair.form == "tgate"}

    def pair_extent(self, index):
        x1, y1, x2, y2 = self.pairs[index].extent()
        axis = self.axes[index]
        return magic.rect(axis + x1, self.y0 + y1, axis + x2, self.y0 + y2)

    # RINGS

    def _place_rings(self):
        self.wells = {index: self._well(pair, self.axes[index])
                      for index, pair in enumerate(self.pairs) if pair.form == "tgate"}
        boxes = [self.pair_extent(index) for index in range(len(self.pairs))]
        boxes += [well.extent for well in self.wells.values()]
        x1, y1, x2, y2 = magic.union(boxes)
        c = RING_CLEARANCE
        self.substrate = GuardRing("ptap", "vss", *magic.rect(x1 - c, y1 - c, x2 + c, y2 + c))

        # vdd between wells that do not touch, on their top bands
        inset = magic.snap((TAP_WIDTH - guard_ring.METAL_WIDTH) / 2)
        indices = sorted(self.wells)
        for left, right in zip(indices, indices[1:]):
            if right == left + 1:
                continue
            a, b = self.wells[left], self.wells[right]
            _, low, _, high = a.band(inset, guard_ring.METAL_WIDTH)[1]
            self.add("vdd", "metal1", (a.x2 + inset, low, b.x1 - inset, high))

    # SWITCHED NETS

    def _top_risers(self, index, pair_spec):
        pair, axis = self.pairs[index], self.axes[index]
        so = pair.strap_offset
        risers = []
        if pair.form == "nmos":
            floor = so + VIA_HALF + METAL2_SPACE + PAD / 2
            for (node, terminal), side in zip(pair_spec.halves, (-1, 1)):
                node_x = pair.strip_x(side, pair.node_strips("n")[0])
                risers.append(Riser(node, axis + node_x, self.y0 + so - VIA_HALF, floor))
                risers.append(Riser(terminal, axis + pair.strip_x(side, 0), self.y0 - so - VIA_HALF, floor))
            return risers

        # transmission gate trunks, carried on up
        pmos_y = self.pmos_y[index]
        floor = pmos_y - self.y0 + so + VIA_HALF + METAL2_SPACE + PAD / 2
        inner = abs(pair.strip_x(1, pair.fingers))
        outer = abs(pair.strip_x(1, 0))
        for (node, terminal), side in zip(pair_spec.halves, (-1, 1)):
            risers.append(Riser(node, axis + side * (inner - TRUNK_OFFSET), pmos_y - so - VIA_HALF, floor,
                                2 * TRUNK_HALF))
            risers.append(Riser(terminal, axis + side * (outer + TRUNK_OFFSET), pmos_y + so, floor, 2 * TRUNK_HALF))
        return risers

    def _top_obstacles(self, index):
        pair, axis = self.pairs[index], self.axes[index]
        if pair.form != "tgate":
            return []
        reach = self.pmos_y[index] - self.y0 + pair.strap_offset + VIA_HALF
        return [Obstacle(axis - pair.outer_x(), axis + pair.outer_x(), reach)]

    def _route_switched(self):
        risers, obstacles = [], []
        for index, spec in enumerate(self.bank.pairs):
            risers += self._top_risers(index, spec)
            obstacles += self._top_obstacles(index)
        self.top = self._channel(1, risers, self.bank.switched, obstacles, self.substrate.outer[3] - self.y0)
        self.shapes += self.top.shapes()
        for net in self.bank.switched:
            self.pins[net] = ("metal3", self.top.pin(net))

    def _channel(self, direction, risers, nets, obstacles, ring_edge):
        ring = self.substrate.outer
        limits = (ring[0] + PIN_WIDTH / 2, ring[2] - PIN_WIDTH / 2)
        return Channel(direction, self.y0, risers, nets, limits, obstacles, ring_edge)

    # GATE NETS

    def _gate_taps(self, index, spec):
        """(net, x, y) of the via1 on each gate bar that the gate net leaves from."""
        pair, axis = self.pairs[index], self.axes[index]
        nmos_bar = self.y0 - pair.w / 2 - PAD_OFFSET["nmos"]
        if pair.form == "nmos":
            return [(spec.gate, axis, nmos_bar)]
        pmos_bar = self.pmos_y[index] - pair.w / 2 - PAD_OFFSET["pmos"]
        return [(spec.gate, axis + GATE_OFFSET, nmos_bar), (spec.gate_b, axis, pmos_bar)]

    def _route_gates(self):
        risers = []
        floor = None
        for index, spec in enumerate(self.bank.pairs):
            pair = self.pairs[index]
            nmos_bar = pair.w / 2 + PAD_OFFSET["nmos"]
            reach = nmos_bar + VIA1_PAD / 2 + METAL2_SPACE + PAD / 2
            floor = reach if floor is None else max(floor, reach)
            for net, x, y in self._gate_taps(index, spec):
                x, y = magic.snap(x), magic.snap(y)
                self.add(net, "metal1", (x - VIA1_PAD / 2, y - VIA1 / 2, x + VIA1_PAD / 2, y + VIA1 / 2))
                self.add(net, "via1", magic.square(x, y, VIA1))
                risers.append(Riser(net, x, magic.snap(y + VIA1_PAD / 2), 0.0, GATE_RISER))
        risers = [Riser(riser.net, riser.x, riser.start, floor, riser.width) for riser in risers]
        self.bottom = self._channel(-1, risers, self.bank.gates, (), self.y0 - self.substrate.outer[1])
        self.shapes += self.bottom.shapes()
        for net in self.bank.gates:
            self.pins[net] = ("metal3", self.bottom.pin(net))

    # LABELS

    def _place_labels(self):
        self.labels = dict(self.pins)
        if self.wells:
            self.labels["vdd"] = ("metal1", self.wells[min(self.wells)].label_box())
        self.labels["vss"] = ("metal1", self.substrate.label_box())

    # QUERIES

    @property
    def rings(self):
        return [*self.wells.values(), self.substrate]

    def rows(self):
        """Every device row with the rings around it, innermost first."""
        found = []
        for index, (spec, pair) in enumerate(zip(self.bank.pairs, self.pairs)):
            axis = self.axes[index]
            reach = pair.centre_x + pair.half_width
            extent = self.pair_extent(index)
            nmos_top = self.y0 + pair.w / 2 + DEVICE_OVERHANG["nmos"]
            found.append(Row(f"{spec.name}_nmos", "nmos", (extent[0], extent[1], extent[2], nmos_top),
                             magic.rect(axis - reach, self.y0 - pair.w / 2, axis + reach, self.y0 + pair.w / 2),
                             (self.substrate,)))
            if pair.form == "tgate":
                x1, y1, x2, y2 = pair.pmos_extent()
                pmos_y = self.pmos_y[index]
                found.append(Row(f"{spec.name}_pmos", "pmos", magic.rect(axis + x1, self.y0 + y1, axis + x2, self.y0 + y2),
                                 magic.rect(axis - reach, pmos_y - pair.w / 2, axis + reach, pmos_y + pair.w / 2),
                                 (self.wells[index], self.substrate)))
        return found

    def net_shapes(self, net):
        return [(layer, rect) for owner, layer, rect in self.shapes if owner == net]

    @property
    def extent(self):
        """Bounding box of the cell as written to GDS, the implant past the
        outer ring's taps included."""
        x1, y1, x2, y2 = self.substrate.outer
        s = IMPLANT_SURROUND
        return magic.union([(x1 - s, y1 - s, x2 + s, y2 + s)] + [rect for _, _, rect in self.shapes])

    @property
    def width(self):
        x1, _, x2, _ = self.extent
        return magic.snap(x2 - x1)

    @property
    def height(self):
        _, y1, _, y2 = self.extent
        return magic.snap(y2 - y1)

    @property
    def area_um2(self):
        return self.width * self.height


# DRAWING

def _paint_order(layer):
    return 1 if layer.startswith("via") else 0


def draw(script, plan):
    unlabelled = dict.fromkeys(("n1", "n2", "t1", "t2", "clk", "clkb"))
    for index, spec in enumerate(plan.bank.pairs):
        switch_pair.draw(script, plan.pairs[index], plan.axes[index], plan.y0, prefix=f"{spec.name.lower()}_",
                         nets=unlabelled)

    for layer, rect in sorted(((layer, rect) for _, layer, rect in plan.shapes),
                              key=lambda shape: _paint_order(shape[0])):
        script.paint(layer, *rect)

    for ring in plan.rings:
        guard_ring.draw(script, ring, label=False)

    for net in plan.bank.ports:
        layer, rect = plan.labels[net]
        script.label(net, layer, *rect)


def cell_script(plan, cell=CELL):
    script = magic.Script(cell)
    draw(script, plan)
    script.save()
    return script


def build(build_dir, bank=None, cell=CELL):
    """Writes the cell's views and gives its floorplan, whose extent and pin
    boxes the level above reads."""
    bank = bank or SwitchBank.from_biquad(biquad_block.Biquad.from_design())
    plan = Floorplan(bank)
    write_test_cell(build_dir, cell, [cell_script(plan, cell)], netlist(bank, cell))
    return plan


TEST_CELLS = {CELL: build}
