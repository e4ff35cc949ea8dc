import sys
from pathlib import Path

import numpy as np

from levsab.analysis import clocks, opamp_ac, reduction, spice, sweep
from levsab.analysis.spice import SimulationError

CELL = sweep.CELL
VCM = sweep.VCM
PERIODS = 40
AVERAGED = 8                    # last periods averaged for each level


def deck(header, netlist, ports, vdd, periods=PERIODS, start_ns=sweep.START_NS):
    """Zero input: V2 is read at the end of each e, V1 at the end of each o."""
    source = f"Vin vin 0 {VCM}"
    text = sweep.deck(header, netlist, ports, vdd, periods + 1, source, start_ns)
    lines = text.splitlines()
    measures = []
    for index in range(periods - AVERAGED, periods):
        measures.append(f"meas tran v1_{index} find v(vout) at={clocks.fall_ns('o', index, start_ns=start_ns) * 1e-9:.9e}")
    end = lines.index(".endc")
    lines[end:end] = measures
    return "\n".join(lines) + "\n"


def levels(printed, periods=PERIODS):
    """V1 and V2 against vcm, each the mean over the last AVERAGED periods."""
    try:
        v2 = [printed[f"y_{index}"] for index in range(periods - AVERAGED, periods)]
        v1 = [printed[f"v1_{index}"] for index in range(periods - AVERAGED, periods)]
    except KeyError as error:
        raise SimulationError(f"the transient printed no {error.args[0]}") from error
    return float(np.mean(v1)) - VCM, float(np.mean(v2)) - VCM


def measure(header, netlist, workdir, vdd=1.5, corner=None, reduce=True):
    netlist = reduction.bench_netlist(netlist, CELL, workdir, reduce)
    ports = sweep.checked_ports(header, netlist)
    text = deck(Path(header).resolve(), Path(netlist).resolve(), ports, vdd)
    opamp_ac.kit_init(workdir)
    printed = spice.run(text, workdir, "dc_level")
    v1, v2 = levels(printed)
    return {"v1_offset_mv": 1e3 * v1, "v2_offset_mv": 1e3 * v2,
            "v1_error_mv": 1e3 * abs(v1), "v2_error_mv": 1e3 * abs(v2)}


def main(argv=None):
    return opamp_ac.run_command("dc_level", measure, "build/dc_level", argv)


if __name__ == "__main__":
    sys.exit(main())
