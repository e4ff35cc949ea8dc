import math
import numbers
import random
import re
from collections.abc import Mapping
from dataclasses import dataclass, field

from levsab import synthesis
from levsab.magic import Script, snap
from levsab.primitives import guard_ring, render, write_test_cell
from levsab.primitives.guard_ring import GuardRing

DEVICE = "sky130_fd_pr__cap_mim_m3_1"
TEMPLATE = "mim_array.spice.j2"
GROUND = "vss"

MAX_SIDE = 30.0  # lmax and wmax of Magic's cap_mim_m3_1 generator

# DRAWING RULES, um
BOTTOM_SURROUND = 0.14  # capm.3
CONTACT_INSET = 0.20
TOP_METAL_INSET = 0.195
CAPM_TO_METAL3 = 1.34  # capm.11, capm to any metal3 that is not its own plate
MIN_ROW_GAP = CAPM_TO_METAL3 + BOTTOM_SURROUND

TAB_LENGTH = 0.62
ISLAND_WIDTH = 0.34
TOP_TRACK_WIDTH = 0.28
TOP_TRACK_PITCH = 0.70  # room for a vss shield between two top-plate tracks
SHIELD_WIDTH = 0.14
BOTTOM_TRACK_WIDTH = 0.26
BOTTOM_TRACK_PITCH = 1.00  # 0.74 um between two bottom-plate nets, which run the array's height side by side
BUS_WIDTH = 0.30
BUS_PITCH = 0.50
BUS_CLEARANCE = 1.0
SPINE_WIDTH = 0.30
SPINE_GAP = 0.30
STUB_ROOT = -0.30

# Local slots of one unit, as (low, high) along the unit's side.  A unit that
# connects through its right channel uses them above its centre, one that
# connects through its left channel mirrors them below, so the two units that
# share a channel in one row never meet.
TAB_SLOT = (1.00, 2.30)
TAB_VIA2 = (1.05, 1.33)
TAB_VIA1 = (1.06, 1.32)
TAB_VIA3 = (1.75, 2.07)
TAB_STUB = (1.71, 2.11)
ISLAND_SLOT = (3.20, 4.00)
ISLAND_VIA2 = (3.225, 3.505)
ISLAND_VIA3 = (3.60, 3.92)
ISLAND_STUB = (3.56, 3.96)

EXAMPLE_UNITS = {"A": 9, "B": 7, "F": 3, "D": 17, "C1": 2, "C2": 2,
                 "G1": 2, "G2": 2, "X": 1, "Y": 1}

NAME = re.compile(r"[A-Za-z][A-Za-z0-9]*")


def _on_grid(value, step):
    return abs(round(value / step) * step - value) < 1e-6


def _ceil_to(value, step):
    return math.ceil(round(value / step, 6)) * step


# PARAMETERS

@dataclass
class MimArray:
    units: Mapping
    side: float = 9.85
    row_gap: float = MIN_ROW_GAP
    ring: bool = True  # a ring of dummy units around the active ones

    def __post_init__(self):
        if not isinstance(self.units, Mapping):
            raise ValueError(f"mim_array: units must map capacitor names to unit counts, "
                             f"got {type(self.units).__name__}")
        if not self.units:
            raise ValueError("mim_array: no capacitors given")
        seen = {}
        for name, count in self.units.items():
            if not isinstance(name, str) or not NAME.fullmatch(name):
                raise ValueError(f"mim_array: capacitor name {name!r} must be a letter "
                                 "followed by letters or digits")
            if name.lower() in seen or name.lower() == GROUND:
                raise ValueError(f"mim_array: capacitor name {name!r} clashes with "
                                 f"{seen.get(name.lower(), GROUND)!r} once nets are lower case")
            seen[name.lower()] = name
            if isinstance(count, bool) or not isinstance(count, numbers.Integral):
                raise ValueError(f"mim_array: capacitor {name} needs a whole number of units, "
                                 f"got {count!r}")
            if count < 1:
                raise ValueError(f"mim_array: capacitor {name} needs at least one unit, got {count}")
        if not isinstance(self.side, (int, float)) or isinstance(self.side, bool):
            raise ValueError(f"mim_array: unit side must be a number in um, got {self.side!r}")
        if not _on_grid(self.side, 0.01):
            raise ValueError(f"mim_array: unit side {self.side} um is not a multiple of 0.01 um")
        if self.side > MAX_SIDE:
            raise ValueError(f"mim_array: unit side {self.side} um is above the {MAX_SIDE} um "
                             "that Magic's MIM generator allows")
        if self.unit_ff < synthesis.MIN_UNIT_FF - 1e-9:
            raise ValueError(f"mim_array: a {self.side} um unit gives {self.unit_ff:.1f} fF, "
                             f"below the {synthesis.MIN_UNIT_FF:.0f} fF unit")
        if self.row_gap < MIN_ROW_GAP - 1e-9 or not _on_grid(self.row_gap, 0.01):
            raise ValueError(f"mim_array: row gap {self.row_gap} um must be at least "
                             f"{MIN_ROW_GAP} um and a multiple of 0.01 um")
        if not isinstance(self.ring, bool):
            raise ValueError(f"mim_array: ring must be True or False, got {self.ring!r}")
        self.units = {name: int(count) for name, count in self.units.items()}

    @property
    def unit_ff(self):
        return synthesis.mim_unit_ff(self.side)

    @property
    def active(self):
        return sum(self.units.values())

    def top(self, name):
        return f"{name.lower()}_top"

    def bottom(self, name):
        return f"{name.lower()}_bottom"

    @property
    def ports(self):
        nets = []
        for name in self.units:
            nets += [self.top(name), self.bottom(name)]
        return nets + [GROUND]

    def netlist(self, cell):
        devices = [{"instance": f"{name}_{index}", "top": self.top(name), "bottom": self.bottom(name)}
                   for name, count in self.units.items() for index in range(1, count + 1)]
        return render(TEMPLATE, cell=cell, ports=self.ports, devices=devices,
                      device=DEVICE, w=f"{self.side:.2f}", l=f"{self.side:.2f}")


# PLACEMENT

@dataclass
class Site:
    row: int
    column: int
    name: str = None  # None for a dummy
    side: int = 1  # +1 connects through the right channel, -1 through the left


@dataclass
class Plan:
    params: MimArray
    rows: int
    columns: int
    sites: dict = field(default_factory=dict)  # (row, column) -> Site
    pitch_x: float = 0.0
    pitch_y: float = 0.0
    top_tracks: dict = field(default_factory=dict)  # channel -> capacitor names
    bottom_tracks: dict = field(default_factory=dict)  # column -> nets

    def centre(self, row, column):
        return ((column - (self.columns - 1) / 2) * self.pitch_x,
                (row - (self.rows - 1) / 2) * self.pitch_y)

    def units_of(self, name):
        return [site for site in self.sites.values() if site.name == name]

    def centroid_offset(self, name):
        """Offset of a capacitor's centroid from the array centre, in um."""
        points = [self.centre(site.row, site.column) for site in self.units_of(name)]
        return (sum(x for x, _ in points) / len(points), sum(y for _, y in points) / len(points))

    def is_ring(self, row, column):
        if not self.params.ring:
            return False
        return row in (0, self.rows - 1) or column in (0, self.columns - 1)

    @property
    def width(self):
        return self.columns * self.pitch_x

    @property
    def height(self):
        return self.rows * self.pitch_y


def inner_grid(count):
    """The smallest near-square grid (rows equal to columns or one more) holding count units."""
    size = math.isqrt(count - 1) + 1 if count > 1 else 1
    if size * (size - 1) >= count:
        return size, size - 1
    return size, size


def _place(params, rows, columns, pitch_ratio):
    """Assigns capacitors to the inner sites about the grid centre.  Whole
    mirrored pairs keep a centroid on the centre, so only a capacitor with an
    odd count carries one lone unit, and the smallest counts get the nearest
    lone sites."""
    def distance(site):
        return math.hypot((site[1] - (columns - 1) / 2) * pitch_ratio, site[0] - (rows - 1) / 2)

    def mirror(site):
        return (rows - 1 - site[0], columns - 1 - site[1])

    order = sorted(((r, c) for r in range(rows) for c in range(columns)),
                   key=lambda site: (round(distance(site), 9), abs(site[1] - (columns - 1) / 2), site))
    taken = {}

    # LONE UNITS
    odd = sorted((name for name, count in params.units.items() if count % 2),
                 key=lambda name: (params.units[name], list(params.units).index(name)))
    for name in odd:
        site = next(site for site in order if site not in taken)
        taken[site] = name

    # MIRRORED PAIRS
    pairs = []
    for site in order:
        partner = mirror(site)
        if site < partner and site not in taken and partner not in taken:
            pairs.append((site, partner))
    need = {name: count // 2 for name, count in params.units.items()}
    given = dict.fromkeys(params.units, 0)
    names = list(params.units)
    for pair in pairs:
        open_names = [name for name in names if given[name] < need[name]]
        if not open_names:
            break
        name = min(open_names, key=lambda name: (given[name] / need[name], -need[name], names.index(name)))
        given[name] += 1
        for site in pair:
            taken[site] = name
    if any(given[name] < need[name] for name in names):
        raise RuntimeError("mim_array: the inner grid cannot hold the units in mirrored pairs")
    return taken


def _channel(site):
    return site.column + (1 if site.side > 0 else 0)


def _choose_sides(sites, restarts=200):
    """Picks the channel of every active unit so that the channel with the
    most top-plate nets carries as few as possible.  Single flips from seeded
    random starts, so the result repeats from run to run."""
    active = [site for site in sites if site.name is not None]
    rng = random.Random(0)

    def score(users):
        counts = [len(names) for names in users.values() if names]
        return (max(counts), sum(count * count for count in counts))

    def move(users, site, sign):
        names = users.setdefault(_channel(site), {})
        names[site.name] = names.get(site.name, 0) + sign
        if not names[site.name]:
            del names[site.name]

    best, best_sides = None, None
    for _ in range(restarts):
        users = {}
        for site in active:
            site.side = rng.choice((1, -1))
            move(users, site, 1)
        current = score(users)
        improved = True
        while improved:
            improved = False
            for site in active:
                move(users, site, -1)
                site.side = -site.side
                move(users, site, 1)
                trial = score(users)
                if trial < current:
                    current, improved = trial, True
                else:
                    move(users, site, -1)
                    site.side = -site.side
                    move(users, site, 1)
        if best is None or current < best:
            best, best_sides = current, [site.side for site in active]
    for site, side in zip(active, best_sides):
        site.side = side


def plan_array(params):
    inner_rows, inner_columns = inner_grid(params.active)
    border = 1 if params.ring else 0
    rows, columns = inner_rows + 2 * border, inner_columns + 2 * border
    plan = Plan(params=params, rows=rows, columns=columns)
    plan.pitch_y = round(params.side + params.row_gap, 6)

    # The column pitch waits for the track count, so distances use a typical one.
    estimate = params.side + 4.0
    placed = _place(params, inner_rows, inner_columns, estimate / plan.pitch_y)
    for row in range(rows):
        for column in range(columns):
            name = placed.get((row - border, column - border))
            plan.sites[(row, column)] = Site(row, column, name)
    _choose_sides(plan.sites.values())

    # TRACKS
    for site in plan.sites.values():
        if site.name is not None:
            channel = _channel(site)
            plan.top_tracks.setdefault(channel, set()).add(site.name)
        net = GROUND if site.name is None else params.bottom(site.name)
        plan.bottom_tracks.setdefault(site.column, set()).add(net)
    order = list(params.units)
    nets = [params.bottom(name) for name in order] + [GROUND]
    plan.top_tracks = {channel: sorted(names, key=order.index)
                       for channel, names in sorted(plan.top_tracks.items())}
    plan.bottom_tracks = {column: sorted(names, key=nets.index)
                          for column, names in sorted(plan.bottom_tracks.items())}

    # The vss shield between two top-plate tracks hangs from a bottom-row
    # dummy, which a bare array does not have.
    shared = [channel for channel, names in plan.top_tracks.items() if len(names) > 1]
    if shared and not params.ring:
        raise RuntimeError(f"mim_array: channel(s) {', '.join(map(str, shared))} of the bare array carry "
                           "two top-plate nets and need a vss shield, which hangs from a dummy; "
                           "draw the array with its ring")
    if max(len(names) for names in plan.bottom_tracks.values()) * BOTTOM_TRACK_PITCH > params.side - 1.0:
        raise RuntimeError("mim_array: too many bottom-plate nets under one column")

    most = max((len(names) for names in plan.top_tracks.values()), default=1)
    channel = 2 * (CAPM_TO_METAL3 + ISLAND_WIDTH / 2) + (most - 1) * TOP_TRACK_PITCH
    plan.pitch_x = round(params.side + _ceil_to(channel, 0.01), 6)
    return plan


# DRAWING

def _top_track_x(plan, channel, name):
    names = plan.top_tracks[channel]
    middle = (channel - plan.columns / 2) * plan.pitch_x
    return middle + (names.index(name) - (len(names) - 1) / 2) * TOP_TRACK_PITCH


def _bottom_track_x(plan, column, net):
    nets = plan.bottom_tracks[column]
    return plan.centre(0, column)[0] + (nets.index(net) - (len(nets) - 1) / 2) * BOTTOM_TRACK_PITCH


class _Frame:
    """Boxes in one unit's channel frame: u runs from the unit's capm edge into
    its channel, v runs along the edge, mirrored for a left-channel unit."""

    def __init__(self, script, x, y, half, side, dx, dy):
        self.script, self.x, self.y, self.half, self.side = script, x, y, half, side
        self.dx, self.dy = dx, dy

    def at(self, u, v):
        return (self.dx + self.x + self.side * (self.half + u), self.dy + self.y + self.side * v)

    def paint(self, layer, u1, u2, v):
        x1, y1 = self.at(u1, v[0])
        x2, y2 = self.at(u2, v[1])
        self.script.paint(layer, x1, y1, x2, y2)

    def u_of(self, x):
        return self.side * (x - self.x) - self.half


def draw(script, plan, dx=0.0, dy=0.0):
    """Paints the array into script with its centre at (dx, dy).  Returns the
    pin boxes as {net: (layer, x1, y1, x2, y2)}, top nets on metal1 above the
    array, bottom nets and vss on metal2 below it."""
    params = plan.params
    half = params.side / 2
    top_vias = {}
    bottom_vias = {}

    # UNITS
    for site in plan.sites.values():
        x, y = plan.centre(site.row, site.column)
        script.paint("metal3", dx + x - half - BOTTOM_SURROUND, dy + y - half - BOTTOM_SURROUND,
                     dx + x + half + BOTTOM_SURROUND, dy + y + half + BOTTOM_SURROUND)
        script.paint("mimcap", dx + x - half, dy + y - half, dx + x + half, dy + y + half)
        inset = half - CONTACT_INSET
        script.paint("mimcapcontact", dx + x - inset, dy + y - inset, dx + x + inset, dy + y + inset)
        metal = half - TOP_METAL_INSET
        script.paint("metal4", dx + x - metal, dy + y - metal, dx + x + metal, dy + y + metal)
        frame = _Frame(script, x, y, half, site.side, dx, dy)

        # bottom plate tab down to its metal1 track
        net = GROUND if site.name is None else params.bottom(site.name)
        track = frame.u_of(_bottom_track_x(plan, site.column, net))
        frame.paint("metal3", -BOTTOM_SURROUND, TAB_LENGTH, TAB_SLOT)
        frame.paint("via2", 0.12, 0.40, TAB_VIA2)
        frame.paint("metal2", track - 0.16, 0.445, TAB_VIA2)
        frame.paint("via1", track - 0.13, track + 0.13, TAB_VIA1)
        bottom_vias.setdefault((site.column, net), []).append(frame.at(track, TAB_VIA1[0])[1])
        bottom_vias[(site.column, net)].append(frame.at(track, TAB_VIA1[1])[1])

        if site.name is None:
            # dummy top plate shorted onto its own tab
            frame.paint("via3", 0.10, 0.42, TAB_VIA3)
            frame.paint("metal4", STUB_ROOT, 0.485, TAB_STUB)
            continue

        # top plate out to an island over its metal2 track
        channel = _channel(site)
        centre = frame.u_of(_top_track_x(plan, channel, site.name))
        frame.paint("metal3", centre - ISLAND_WIDTH / 2, centre + ISLAND_WIDTH / 2, ISLAND_SLOT)
        frame.paint("via2", centre - 0.14, centre + 0.14, ISLAND_VIA2)
        frame.paint("via3", centre - 0.16, centre + 0.16, ISLAND_VIA3)
        frame.paint("metal4", STUB_ROOT, centre + 0.20, ISLAND_STUB)
        top_vias.setdefault((channel, site.name), []).append(min(frame.at(0, v)[1] for v in ISLAND_VIA2))

    # SHIELDS
    # Every pair of neighbouring top-plate tracks gets a vss line between them,
    # hung from the tab of the bottom-row dummy where no track has begun yet.
    array_top = dy + plan.height / 2 - params.row_gap / 2 + BOTTOM_SURROUND
    array_bottom = dy - plan.height / 2 + params.row_gap / 2 - BOTTOM_SURROUND
    for channel, names in plan.top_tracks.items():
        if len(names) < 2:
            continue
        anchor = plan.sites[(0, channel - 1)]
        x, y = plan.centre(anchor.row, anchor.column)
        frame = _Frame(script, x, y, half, anchor.side, dx, dy)
        positions = [(_top_track_x(plan, channel, first) + _top_track_x(plan, channel, second)) / 2
                     for first, second in zip(names, names[1:])]
        far = max(frame.u_of(position) for position in positions) + SHIELD_WIDTH / 2
        frame.paint("metal2", 0.30, far, TAB_VIA2)
        base = frame.at(0, TAB_VIA2[0])[1]
        for position in positions:
            script.paint("metal2", dx + position - SHIELD_WIDTH / 2, base,
                         dx + position + SHIELD_WIDTH / 2, array_top + BUS_CLEARANCE - 0.20)

    # TOP BUSES
    # Signal lines alternate with vss lines, which a metal1 spine at the left
    # joins to the vss bottom bus.
    left = dx - plan.width / 2 - BUS_CLEARANCE
    spine = left - SPINE_GAP - SPINE_WIDTH
    pins = {}
    top_names = list(params.units)
    widest = left + 1.0
    for index, name in enumerate(top_names):
        low = array_top + BUS_CLEARANCE + (2 * index + 1) * BUS_PITCH
        right = left + 1.0
        for (channel, owner), lows in top_vias.items():
            if owner != name:
                continue
            x = dx + _top_track_x(plan, channel, name)
            script.paint("metal2", x - TOP_TRACK_WIDTH / 2, min(lows) - 0.06,
                         x + TOP_TRACK_WIDTH / 2, low + BUS_WIDTH + 0.05)
            script.paint("via1", x - 0.13, low + 0.02, x + 0.13, low + 0.28)
            right = max(right, x + 0.30)
        script.paint("metal1", left, low, right, low + BUS_WIDTH)
        widest = max(widest, right)
        pins[params.top(name)] = ("metal1", left, low, left + BUS_WIDTH, low + BUS_WIDTH)
    for index in range(len(top_names) + 1):
        low = array_top + BUS_CLEARANCE + 2 * index * BUS_PITCH
        script.paint("metal1", spine, low, widest, low + BUS_WIDTH)
    spine_top = array_top + BUS_CLEARANCE + 2 * len(top_names) * BUS_PITCH + BUS_WIDTH

    # BOTTOM BUSES
    # Signal lines alternate with vss lines here too, each joined by a via1 to
    # the spine; without them two neighbouring bottom plates couple by some
    # 40 fF over the array's width.  vss is the lowest line.
    bottom_nets = [params.bottom(name) for name in top_names] + [GROUND]
    bottom_right = left + 1.0
    for index, net in enumerate(bottom_nets):
        line = 2 * len(top_names) - 1 if net == GROUND else 2 * index
        high = array_bottom - BUS_CLEARANCE - line * BUS_PITCH
        right = left + 1.0
        for (column, owner), ys in bottom_vias.items():
            if owner != net:
                continue
            x = dx + _bottom_track_x(plan, column, net)
            script.paint("metal1", x - BOTTOM_TRACK_WIDTH / 2, high - BUS_WIDTH - 0.05,
                         x + BOTTOM_TRACK_WIDTH / 2, max(ys) + 0.06)
            script.paint("via1", x - 0.13, high - 0.28, x + 0.13, high - 0.02)
            right = max(right, x + 0.30)
        start = spine if net == GROUND else left
        script.paint("metal2", start, high - BUS_WIDTH, right, high)
        pins[net] = ("metal2", left, high - BUS_WIDTH, left + BUS_WIDTH, high)
        bottom_right = max(bottom_right, right)
    for index in range(len(top_names) - 1):
        low = array_bottom - BUS_CLEARANCE - (2 * index + 1) * BUS_PITCH - BUS_WIDTH
        script.paint("metal2", spine - 0.05, low, bottom_right, low + BUS_WIDTH)
        script.paint("via1", spine + 0.02, low + 0.02, spine + 0.28, low + 0.28)

    # vss spine
    script.paint("metal1", spine, high - BUS_WIDTH - 0.10, spine + SPINE_WIDTH, spine_top)
    script.paint("via1", spine + 0.02, high - 0.28, spine + 0.28, high - 0.02)
    return pins


def extent(plan, dx=0.0, dy=0.0):
    """Bounding box of what draw() paints."""
    params = plan.params
    names = len(params.units)
    left = dx - plan.width / 2 - BUS_CLEARANCE - SPINE_GAP - SPINE_WIDTH
    right = dx + plan.width / 2 - plan.pitch_x / 2 + params.side / 2 + TAB_LENGTH
    top = (dy + plan.height / 2 - params.row_gap / 2 + BOTTOM_SURROUND + BUS_CLEARANCE
           + 2 * names * BUS_PITCH + BUS_WIDTH)
    bottom = (dy - plan.height / 2 + params.row_gap / 2 - BOTTOM_SURROUND - BUS_CLEARANCE
              - (2 * names - 1) * BUS_PITCH - BUS_WIDTH - 0.10)
    return left, bottom, right, top


def cell_script(plan, cell):
    """The array as a cell of its own, every net labelled as a port."""
    script = Script(cell)
    pins = draw(script, plan)
    for net in plan.params.ports:
        layer, x1, y1, x2, y2 = pins[net]
        script.label(net, layer, x1, y1, x2, y2)
    script.save()
    return script


# TEST CELL

TEST_CELL = "mim_array_test"
RING_MARGIN = 0.60


def design_units():
    return dict(synthesis.design().units)


def ring(plan):
    """The vss tap ring around the array of ringed_script."""
    left, bottom, right, top = extent(plan)
    return GuardRing("ptap", GROUND, snap(left - RING_MARGIN), snap(bottom - RING_MARGIN),
                     snap(right + RING_MARGIN), snap(top + RING_MARGIN))


def ringed_script(plan, cell=TEST_CELL):
    script = Script(cell)
    pins = draw(script, plan)

    # GUARD RING
    left, bottom, right, top = extent(plan)
    guard = ring(plan)
    guard_ring.draw(script, guard, label=False)

    # vss bus onto the ring
    _, _, bus_low, _, bus_high = pins[GROUND]
    outer = guard.outer[0]
    script.paint("metal2", outer, bus_low, left + SPINE_WIDTH, bus_high)
    script.paint("via1", outer + 0.105, bus_low + 0.02, outer + 0.365, bus_high - 0.02)

    # PORTS
    for net in plan.params.ports:
        layer, *box = pins[net]
        script.label(net, layer, *box)
    script.save()
    return script


def build_test_cell(build_dir):
    plan = plan_array(MimArray(design_units()))
    write_test_cell(build_dir, TEST_CELL, [ringed_script(plan)], plan.params.netlist(TEST_CELL))
    return plan


TEST_CELLS = {TEST_CELL: build_test_cell}
