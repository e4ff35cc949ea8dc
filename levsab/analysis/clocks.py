import os
from pathlib import Path

from levsab import synthesis

PERIOD_NS = 500.0
EDGE_NS = 1.0
PHASE_NS = synthesis.PHASE_TIME * 1e9          # flat top of e and of o
ADVANCE_NS = synthesis.JOIN_ADVANCE * 1e9      # advanced phases fall this much earlier
SETTLE_GAP_NS = 2.0                            # advanced edge done before the plain edge starts
O_DELAY_NS = PERIOD_NS / 2

# SIGNALS: phase, advanced, complement
SIGNALS = {
    "e": ("e", False, False),
    "e_b": ("e", False, True),
    "ea": ("e", True, False),
    "ea_b": ("e", True, True),
    "o": ("o", False, False),
    "o_b": ("o", False, True),
    "oa": ("o", True, False),
    "oa_b": ("o", True, True),
}


class ClockError(ValueError):
    pass


def _check_timing():
    dead = PERIOD_NS / 2 - PHASE_NS - 2 * EDGE_NS
    if dead <= 0:
        raise ClockError(f"e and o overlap: {PHASE_NS} ns phases with {EDGE_NS} ns edges in {PERIOD_NS} ns")
    if ADVANCE_NS - EDGE_NS < SETTLE_GAP_NS:
        raise ClockError(f"an advanced phase that falls {ADVANCE_NS} ns early with {EDGE_NS} ns edges"
                         f" is not done {SETTLE_GAP_NS} ns before the plain one moves")
    return dead


def rise_ns(phase, start_ns=0.0):
    """Start of the rising edge of a phase in the first period."""
    if phase not in ("e", "o"):
        raise ClockError(f"unknown phase {phase!r}")
    return start_ns + (O_DELAY_NS if phase == "o" else 0.0)


def fall_ns(phase, period, advanced=False, start_ns=0.0):
    """Start of the falling edge of a phase in the given period."""
    width = PHASE_NS - (ADVANCE_NS if advanced else 0.0)
    return rise_ns(phase, start_ns) + period * PERIOD_NS + EDGE_NS + width


def source(net, signal, vdd, start_ns=0.0, reset_ns=None):
    """One clock net. With reset_ns, every phase is also held asserted from 0
    to reset_ns by a second source in series, before the first edge."""
    if signal not in SIGNALS:
        raise ClockError(f"unknown clock signal {signal!r} for net {net!r}")
    _check_timing()
    phase, advanced, complement = SIGNALS[signal]
    low, high = (vdd, 0) if complement else (0, vdd)
    width = PHASE_NS - (ADVANCE_NS if advanced else 0.0)
    pulse = (f"PULSE({low:g} {high:g} {rise_ns(phase, start_ns):g}n {EDGE_NS:g}n {EDGE_NS:g}n"
             f" {width:g}n {PERIOD_NS:g}n)")
    if reset_ns is None:
        return [f"Vclk_{net} {net} 0 {pulse}"]
    if not 0 < reset_ns <= start_ns - EDGE_NS - SETTLE_GAP_NS:
        raise ClockError(f"the reset must end {EDGE_NS + SETTLE_GAP_NS:g} ns or more before the first edge at"
                         f" {start_ns:g} ns, not at {reset_ns:g} ns")
    hold = high - low
    return [f"Vclk_{net} {net} {net}_reset {pulse}",
            f"Vclk_{net}_reset {net}_reset 0 PWL(0 {hold:g} {reset_ns:g}n {hold:g} {reset_ns + EDGE_NS:g}n 0)"]


def clock_sources(vdd, nets=None, start_ns=0.0, reset_ns=None):
    """Voltage sources for the clock nets of a bench. nets maps each bench net
    to one of SIGNALS; by default every signal drives a net of its own name."""
    nets = dict(nets) if nets is not None else {name: name for name in SIGNALS}
    if not nets:
        raise ClockError("no clock nets asked for")
    return [line for net, signal in nets.items() for line in source(net, signal, vdd, start_ns, reset_ns)]


# STANDARD-CELL DRIVE: each clock net from one buffer of the kit's sky130_fd_sc_hd library on its own supply,
# whose input is the net's ideal source above, as logic on the chip would drive the block
DRIVERS = {"buf_4": "sky130_fd_sc_hd__buf_4", "buf_16": "sky130_fd_sc_hd__buf_16"}
CELL_LIBRARY = ("sky130A", "libs.ref", "sky130_fd_sc_hd", "spice", "sky130_fd_sc_hd.spice")


def cell_library():
    """The kit's SPICE netlist of the sky130_fd_sc_hd cells under $PDK_ROOT."""
    path = Path(os.environ.get("PDK_ROOT", "")).joinpath(*CELL_LIBRARY)
    if not os.environ.get("PDK_ROOT") or not path.is_file():
        raise ClockError(f"no netlist of the kit's standard cells at {path}")
    return path


def buffered_sources(vdd, driver, nets=None, start_ns=0.0, reset_ns=None):
    """Clock lines in which each net is the output X of one standard-cell
    buffer (DRIVERS) with its own supply at vdd and its body ties on that
    supply and on ground, whose input A is the net's ideal source."""
    if driver not in DRIVERS:
        raise ClockError(f"unknown clock driver {driver!r}; the drivers are {', '.join(DRIVERS)}")
    nets = dict(nets) if nets is not None else {name: name for name in SIGNALS}
    if not nets:
        raise ClockError("no clock nets asked for")
    lines = [f".include {cell_library()}"]
    for net, signal in nets.items():
        lines += source(f"{net}_drive", signal, vdd, start_ns, reset_ns)
        lines += [f"Vbuf_{net} {net}_vpwr 0 {vdd:g}",
                  f"Xbuf_{net} {net}_drive 0 0 {net}_vpwr {net}_vpwr {net} {DRIVERS[driver]}"]
    return lines


def drive_sources(vdd, drive="ideal", nets=None, start_ns=0.0, reset_ns=None):
    """The ideal sources, or each net through the named buffer."""
    if drive == "ideal":
        return clock_sources(vdd, nets, start_ns, reset_ns)
    return buffered_sources(vdd, drive, nets, start_ns, reset_ns)
