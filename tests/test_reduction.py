import shutil

import pytest

from levsab.analysis import opamp_ac, reduction, spice
from levsab.analysis.reduction import ReductionError

NFET = "sky130_fd_pr__nfet_01v8_lvt"
PFET = "sky130_fd_pr__pfet_01v8_lvt"
MIM = "sky130_fd_pr__cap_mim_m3_1"


def cell(*lines, name="block"):
    return "\n".join([f"* {name}", f".subckt {name} a b c vdd vss"] + list(lines) + [f".ends {name}"]) + "\n"


def body(text, name="block"):
    lines = text.splitlines()
    start, end = spice.subckt_span(lines, name)
    return lines[start + 1:end]


def finger(name, drain, gate, source, bulk, ad, as_, pd, ps, model=NFET, w=2, l=0.35):
    return f"{name} {drain} {gate} {source} {bulk} {model} ad={ad} pd={pd} as={as_} ps={ps} w={w} l={l}"


def parameters(line):
    return dict(word.split("=") for word in line.split() if "=" in word)


# MERGING

def test_fingers_with_drain_and_source_exchanged_merge_with_their_diffusion_exchanged():
    text = cell(finger("X1", "a", "c", "b", "vss", 0.58, 0.29, 4.58, 2.29),
                finger("X2", "b", "c", "a", "vss", 0.29, 0.58, 2.29, 4.58))
    merged, = body(reduction.reduced(text, "block"))
    assert merged.split()[:6] == ["X1", "a", "c", "b", "vss", NFET]
    assert parameters(merged) == {"ad": "0.58", "pd": "4.58", "as": "0.29", "ps": "2.29", "w": "2", "l": "0.35",
                                  "m": "2"}


def test_merged_instance_is_written_with_its_nets_in_sorted_order():
    text = cell(finger("X1", "b", "c", "a", "vss", 0.58, 0.29, 4.58, 2.29),
                finger("X2", "b", "c", "a", "vss", 0.58, 0.29, 4.58, 2.29))
    merged, = body(reduction.reduced(text, "block"))
    assert merged.split()[1:5] == ["a", "c", "b", "vss"]
    assert parameters(merged)["ad"] == "0.29" and parameters(merged)["as"] == "0.58"
    assert parameters(merged)["pd"] == "2.29" and parameters(merged)["ps"] == "4.58"


@pytest.mark.parametrize("order", [1, -1])
def test_means_of_unequal_diffusion_values_in_either_order(order):
    fingers = [finger("X1", "a", "c", "b", "vss", 0.58, 0.29, 4.58, 2.29),
               finger("X2", "a", "c", "b", "vss", 0.29, 0.0, 2.29, 0.0),
               finger("X3", "b", "c", "a", "vss", 0.10, 0.40, 1.0, 3.0)]
    merged, = body(reduction.reduced(cell(*fingers[::order]), "block"))
    found = {name: float(value) for name, value in parameters(merged).items()}
    assert found["ad"] == pytest.approx((0.58 + 0.29 + 0.40) / 3, abs=1e-12)
    assert found["as"] == pytest.approx((0.29 + 0.0 + 0.10) / 3, abs=1e-12)
    assert found["pd"] == pytest.approx((4.58 + 2.29 + 3.0) / 3, abs=1e-12)
    assert found["ps"] == pytest.approx((2.29 + 0.0 + 1.0) / 3, abs=1e-12)
    assert found["m"] == 3
    assert merged.split()[1:5] == ["a", "c", "b", "vss"]


def test_merged_instance_takes_mult_only_for_mismatch():
    text = cell(finger("X1", "a", "c", "b", "vss", 0.58, 0.29, 4.58, 2.29),
                finger("X2", "a", "c", "b", "vss", 0.58, 0.29, 4.58, 2.29))
    assert "mult" not in parameters(body(reduction.reduced(text, "block"))[0])
    assert parameters(body(reduction.reduced(text, "block", mismatch=True))[0])["mult"] == "2"


@pytest.mark.parametrize("changed", [
    ("X2", "c", "c", "b", "vss", 0.58, 0.29, 4.58, 2.29),                 # drain
    ("X2", "a", "b", "b", "vss", 0.58, 0.29, 4.58, 2.29),                 # gate
    ("X2", "a", "c", "c", "vss", 0.58, 0.29, 4.58, 2.29),                 # source
    ("X2", "a", "c", "b", "vdd", 0.58, 0.29, 4.58, 2.29),                 # body
])
def test_fingers_that_differ_in_one_net_stay_apart(changed):
    text = cell(finger("X1", "a", "c", "b", "vss", 0.58, 0.29, 4.58, 2.29), finger(*changed))
    assert body(reduction.reduced(text, "block")) == body(text)


@pytest.mark.parametrize("change", [{"model": PFET}, {"w": 2.5}, {"l": 0.5}])
def test_fingers_that_differ_in_model_w_or_l_stay_apart(change):
    text = cell(finger("X1", "a", "c", "b", "vss", 0.58, 0.29, 4.58, 2.29),
                finger("X2", "a", "c", "b", "vss", 0.58, 0.29, 4.58, 2.29, **change))
    assert body(reduction.reduced(text, "block")) == body(text)


def test_equal_sizes_written_differently_merge():
    text = cell(finger("X1", "a", "c", "b", "vss", 0.58, 0.29, 4.58, 2.29, w="2"),
                finger("X2", "a", "c", "b", "vss", 0.58, 0.29, 4.58, 2.29, w="2.0"))
    assert parameters(body(reduction.reduced(text, "block"))[0])["m"] == "2"


def test_instance_that_carries_a_multiplier_is_kept_as_it_is():
    first = finger("X1", "a", "c", "b", "vss", 0.58, 0.29, 4.58, 2.29) + " m=2"
    text = cell(first, finger("X2", "a", "c", "b", "vss", 0.58, 0.29, 4.58, 2.29))
    assert body(reduction.reduced(text, "block")) == body(text)


def test_own_subcircuit_instances_are_never_merged():
    own = ".subckt switch d g s\nX1 d g s vss " + NFET + " w=2 l=0.35\n.ends switch\n"
    text = own + cell("X1 a c b switch", "X2 a c b switch")
    assert body(reduction.reduced(text, "block")) == ["X1 a c b switch", "X2 a c b switch"]


# LEFT OUT AND KEPT

def test_dummies_on_one_net_are_left_out_and_everything_else_kept():
    text = cell(finger("X1", "vss", "vss", "vss", "vss", 0.29, 37.12, 2.29, 268.76),
                f"X2 vss vss {MIM} l=9.85 w=9.85",
                f"X3 a b {MIM} l=9.85 w=9.85",
                "Cw0 a b 7.7987e-14",
                "R1 b c 12.5",
                finger("X4", "a", "c", "b", "vss", 0.58, 0.29, 4.58, 2.29))
    reduced, counts = reduction.reduce_cell(text, "block")
    assert body(reduced) == [f"X3 a b {MIM} l=9.85 w=9.85", "Cw0 a b 7.7987e-14", "R1 b c 12.5",
                             finger("X4", "a", "c", "b", "vss", 0.58, 0.29, 4.58, 2.29)]
    assert counts == reduction.Counts(transistors=2, transistors_left_out=1, transistors_reduced=1, mims=2,
                                      mims_left_out=1)


def test_transistor_on_two_nets_is_kept():
    line = finger("X1", "vdd", "vss", "vdd", "vdd", 0.58, 0.29, 4.58, 2.29, model=PFET)
    assert body(reduction.reduced(cell(line), "block")) == [line]


def test_lines_outside_the_cell_are_kept():
    other = ".subckt other a b\n" + finger("X1", "a", "b", "a", "a", 1, 1, 1, 1) + "\n.ends other\n"
    text = other + cell(finger("X1", "a", "a", "a", "a", 1, 1, 1, 1))
    assert reduction.reduced(text, "block").startswith(other)


def test_continuation_lines_are_joined():
    text = cell(f"X1 a c b vss {NFET}", "+ ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.35",
                finger("X2", "a", "c", "b", "vss", 0.58, 0.29, 4.58, 2.29))
    assert parameters(body(reduction.reduced(text, "block"))[0])["m"] == "2"


# GARBLED INPUT

@pytest.mark.parametrize("line", [
    f"X1 a c b {NFET} w=2 l=0.35",                                  # three terminals
    f"X1 a c b vss {NFET} w=2 l",                                   # a parameter without a value
    f"X1 a c b vss {NFET} w=two l=0.35",                            # a size that is not a number
    f"X1 a c w=2 b vss {NFET} l=0.35",                              # a parameter before the model
    f"X1 a {MIM} l=9.85 w=9.85",                                    # a MiM with one terminal
])
def test_garbled_instance_line_fails(line):
    with pytest.raises(ReductionError):
        reduction.reduced(cell(line), "block")


def test_missing_cell_fails():
    with pytest.raises(spice.SimulationError, match="no .subckt other"):
        reduction.reduced(cell(finger("X1", "a", "c", "b", "vss", 1, 1, 1, 1)), "other")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ReductionError, match="no netlist"):
        reduction.reduced_copy(tmp_path / "absent.spice", "block", tmp_path)


def test_bench_netlist_is_the_reduced_copy_unless_asked(tmp_path):
    netlist = tmp_path / "block.spice"
    netlist.write_text(cell(finger("X1", "a", "c", "b", "vss", 1, 1, 1, 1),
                            finger("X2", "a", "c", "b", "vss", 1, 1, 1, 1)))
    copy = reduction.bench_netlist(netlist, "block", tmp_path / "run")
    assert copy == tmp_path / "run" / "block_reduced.spice"
    assert "m=2" in copy.read_text()
    assert reduction.bench_netlist(netlist, "block", tmp_path / "run", reduce=False) == netlist


# NGSPICE

def current_deck(header, instances):
    return "\n".join([
        "* fingers against one instance with m",
        f".include {header}",
        "Vd d 0 0.6", "Vg g 0 0.9",
        *instances,
        ".control", "op", "let id_a = -i(vd)", "print id_a", ".endc", ".end"]) + "\n"


def test_ngspice_honours_m_on_a_kit_transistor(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    header = opamp_ac.corner_header("tt", tmp_path)
    fingers = [finger(f"X{index}", "d", "g", "0", "0", 0.58, 0.29, 4.58, 2.29) for index in range(4)]
    merged, = body(reduction.reduced(cell(*fingers, name="fingers"), "fingers"), "fingers")
    apart = spice.run(current_deck(header, fingers), tmp_path / "apart", "apart")["id_a"]
    together = spice.run(current_deck(header, [merged]), tmp_path / "together", "together")["id_a"]
    single = spice.run(current_deck(header, fingers[:1]), tmp_path / "single", "single")["id_a"]
    assert together == pytest.approx(apart, rel=1e-6)
    assert apart == pytest.approx(4 * single, rel=1e-6)


# BENCHES

REDUCED_BENCHES = ("sweep", "dc_level", "sweep_methods", "parasitic", "noise", "thd", "opamp_ac", "opamp_step",
                   "pct_cancel", "startup", "psrr")


@pytest.mark.parametrize("name", REDUCED_BENCHES)
def test_every_bench_but_the_mismatch_bench_simulates_the_reduced_copy(name):
    import importlib
    import inspect

    module = importlib.import_module(f"levsab.analysis.{name}")
    assert inspect.signature(module.measure).parameters["reduce"].default is True


def test_mismatch_bench_keeps_every_finger_unless_asked():
    import inspect

    from levsab.analysis import mismatch

    assert inspect.signature(mismatch.measure).parameters["reduce"].default is False


def test_configured_benches_are_the_listed_ones():
    from levsab.analysis import cost

    assert set(cost.bench_runs()) == set(REDUCED_BENCHES) | {"mismatch"}
