import math
from pathlib import Path

import pytest

from levsab import synthesis
from levsab.analysis import model_7a
from levsab.analysis.model_7a import ModelError

CASES = Path(__file__).parent / "cases"
HIERARCHY = (CASES / "model_7a_hierarchy.spice").read_text()
UNITS = (CASES / "model_7a_units.spice").read_text()
FS = 2e6
FF = 1e-15

PAIRS = {
    "A": ("a_out", "a_sum"),
    "B": ("b_out", "sum"),
    "F": ("f_top", "sum"),
    "D": ("d_out", "sum"),
    "Ca": ("c_n1", "c_in"),
    "Cb": ("c_n2", "fixed"),
    "Ga": ("g_n1", "g_in"),
    "Gb": ("g_n2", "fixed"),
}

# hand sums in fF with the 9.85 um unit at 2 fF/um2 and 0.15 um growth, 200 fF
HAND_FF = {
    "A": 200 + 2 * 20 * 10,             # XA1 and XA2 in parallel
    "B": 2 * 10 * 5 + 1.3 + 0.7,
    "F": 250 + 250 + 0.5,
    "D": 2 * 200 + 3 * 10,              # m=2 on the MiM, m=3 on the capacitor
    "Ca": 200 + 1.5,                    # unit inside unit inside toggle, and Cw1
    "Cb": 200 + 1.5,
    "Ga": 200 + 1.5 + 8.5,
    "Gb": 200 + 1.5,
}

GROUPS = {
    "A": ("a_plate", "sum"),
    "B": ("v2", "sum"),
    "D": ("v1", "sum"),
    "F": ("f_plate", "sum"),
    "Ca": ("c_plate", "c_n1"),
    "Cb": ("c_n2", "vss"),
    "Ga": ("g_plate", "g_n1"),
    "Gb": ("g_n2", "vss"),
}


@pytest.fixture(scope="module")
def counts():
    return synthesis.design().counts


def garbled(old, new):
    assert old in HIERARCHY
    return HIERARCHY.replace(old, new)


# SUMS BY NET NAME

def test_sums_by_hand():
    measured = model_7a.capacitances(HIERARCHY, "bench", PAIRS)
    assert set(measured) == set(PAIRS)
    for name, value in HAND_FF.items():
        assert measured[name] == pytest.approx(value * FF, rel=1e-12), name


def test_internal_nets_by_instance_path():
    measured = model_7a.capacitances(HIERARCHY, "bench", {
        "edge_c": ("xc/xca/mid", "c_n1"),
        "edge_g": ("g_n2", "xg/xcb/mid"),
        "inner": ("xc/inner", "c_n1"),
        "stray": ("c_n1", "vss"),
    })
    assert measured["edge_c"] == pytest.approx(2 * FF, rel=1e-12)
    assert measured["edge_g"] == pytest.approx(2 * FF, rel=1e-12)
    assert measured["inner"] == pytest.approx(3 * FF, rel=1e-12)
    assert measured["stray"] == pytest.approx(5 * FF, rel=1e-12)


def test_pair_order_and_case_are_free():
    forward = model_7a.capacitances(HIERARCHY, "bench", {"A": ("a_out", "a_sum"), "F": ("F_TOP", "sum")})
    backward = model_7a.capacitances(HIERARCHY, "BENCH", {"A": ("a_sum", "a_out"), "F": ("sum", "f_top")})
    assert forward == backward


def test_high_corner_unit():
    unit = 2.23 * 10.095 ** 2
    assert unit == pytest.approx(227.25, abs=0.01)
    measured = model_7a.capacitances(HIERARCHY, "bench", PAIRS, corner="high")
    assert measured["Ca"] == pytest.approx((unit + 1.5) * FF, rel=1e-12)
    assert measured["A"] == pytest.approx((unit + 2.23 * 20.095 * 10.095) * FF, rel=1e-12)
    assert measured["F"] == pytest.approx(500.5 * FF, rel=1e-12)


@pytest.mark.parametrize("text, farads", [
    ("1.3f", 1.3e-15), ("1.3e-15", 1.3e-15), ("0.25p", 0.25e-12), ("2n", 2e-9), ("4u", 4e-6),
    ("10pF", 10e-12), ("1.5fF", 1.5e-15), (".5p", 0.5e-12), ("3meg", 3e6), ("2E-3", 2e-3),
])
def test_spice_numbers(text, farads):
    assert model_7a.spice_number(text, "test") == pytest.approx(farads, rel=1e-12)


@pytest.mark.parametrize("text", ["1.3x", "{cunit}", "f", "1.3 f", "1e", "--1", "inf"])
def test_garbled_numbers_fail(text):
    with pytest.raises(ModelError, match="cannot read the value"):
        model_7a.spice_number(text, "test")


# FAILURES

def test_missing_net():
    with pytest.raises(ModelError, match="pair A: net nowhere is not in the flattened bench"):
        model_7a.capacitances(HIERARCHY, "bench", {"A": ("a_out", "nowhere")})


def test_internal_net_needs_its_path():
    with pytest.raises(ModelError, match="net mid is not in the flattened bench"):
        model_7a.capacitances(HIERARCHY, "bench", {"edge": ("mid", "c_n1")})


def test_missing_top():
    with pytest.raises(ModelError, match="no .subckt biquad in the netlist"):
        model_7a.capacitances(HIERARCHY, "biquad", PAIRS)


def test_include_is_not_followed():
    text = ".include " + str(CASES / "model_7a_units.spice") + "\n"
    with pytest.raises(ModelError, match="no .subckt biquad"):
        model_7a.capacitances(text, "biquad", GROUPS)


def test_unparsed_value():
    text = garbled("C12 sum b_out 1.3f", "C12 sum b_out {cwire}")
    with pytest.raises(ModelError, match=r"line \d+, c12 in bench: cannot read the value '\{cwire\}'"):
        model_7a.capacitances(text, "bench", PAIRS)


def test_capacitor_with_a_model_fails():
    text = garbled("C13 b_out sum c=0.7e-15", "C13 b_out sum cmodel l=1u w=1u")
    with pytest.raises(ModelError, match="c13 in bench"):
        model_7a.capacitances(text, "bench", PAIRS)


def test_mim_without_w():
    text = garbled("XB1 b_out sum sky130_fd_pr__cap_mim_m3_1 l = 4.85 w = 9.85",
                   "XB1 b_out sum sky130_fd_pr__cap_mim_m3_1 l = 4.85")
    with pytest.raises(ModelError, match="xb1 in bench: sky130_fd_pr__cap_mim_m3_1 without w"):
        model_7a.capacitances(text, "bench", PAIRS)


def test_mim_without_l_inside_hierarchy():
    text = garbled("w=9.85 l=9.85\nCedge", "w=9.85\nCedge")
    with pytest.raises(ModelError, match="xu in unit: sky130_fd_pr__cap_mim_m3_1 without l"):
        model_7a.capacitances(text, "bench", PAIRS)


def test_pair_with_no_capacitance():
    with pytest.raises(ModelError, match="pair plates: no capacitance between a_out and b_out"):
        model_7a.capacitances(HIERARCHY, "bench", {"A": ("a_out", "a_sum"), "plates": ("a_out", "b_out")})


@pytest.mark.parametrize("old, new", [
    ("XC c_in c_n1 c_n2 fixed sum vss toggle", "XC c_in c_n1 c_n2 fixed sum toggle"),
    ("XC c_in c_n1 c_n2 fixed sum vss toggle", "XC c_in c_n1 c_n2 fixed sum vss vss toggle"),
])
def test_wrong_port_count(old, new):
    with pytest.raises(ModelError, match="xc in bench: .* nets for the 6 ports of toggle"):
        model_7a.capacitances(garbled(old, new), "bench", PAIRS)


def test_wrong_port_count_on_a_mim():
    text = garbled("XD1 d_out sum sky130", "XD1 d_out sum vss sky130")
    with pytest.raises(ModelError, match="3 nets for the 2 ports of sky130_fd_pr__cap_mim_m3_1"):
        model_7a.capacitances(text, "bench", PAIRS)


def test_other_capacitor_device_on_a_pair_fails():
    text = garbled("XD1 d_out sum sky130_fd_pr__cap_mim_m3_1", "XD1 d_out sum sky130_fd_pr__cap_mim_m3_2")
    with pytest.raises(ModelError, match="sky130_fd_pr__cap_mim_m3_2.* is not modelled"):
        model_7a.capacitances(text, "bench", PAIRS)


@pytest.mark.parametrize("old, new, cause", [
    (".ends bench", "", "subckt bench has no .ends"),
    (".ends toggle", "", "subckt inside .subckt toggle"),
    (".ends unit", ".ends toggle", "ends toggle closes .subckt unit"),
    (".subckt toggle", ".subckt unit", "subckt unit is defined twice"),
    ("XCA n1 plate unit", "XCA n1 plate n2 fixed sum vss toggle", "toggle instantiates itself"),
])
def test_garbled_structure(old, new, cause):
    text = garbled(old, new)
    with pytest.raises(ModelError, match=cause):
        model_7a.capacitances(text, "bench", PAIRS)


def test_continuation_with_nothing_before_it():
    with pytest.raises(ModelError, match="line 1: continuation line"):
        model_7a.capacitances("+ w=1\n", "bench", PAIRS)


@pytest.mark.parametrize("pairs, cause", [
    ({"A": ("a_out",)}, "two net names"),
    ({"A": "a_out a_sum"}, "two net names"),
    ({"A": ("a_out", "A_OUT")}, "twice"),
    ({}, "at least one pair"),
    ([("a_out", "a_sum")], "at least one pair"),
])
def test_garbled_pairs(pairs, cause):
    with pytest.raises(ModelError, match=cause):
        model_7a.capacitances(HIERARCHY, "bench", pairs)


def test_unknown_corner():
    with pytest.raises(ModelError, match="unknown MiM corner 'nominal'"):
        model_7a.capacitances(HIERARCHY, "bench", PAIRS, corner="nominal")


# PCT VALUE

def test_pct_value():
    assert model_7a.pct_value(400e-15, 400e-15) == pytest.approx(200e-15, rel=1e-12)
    assert model_7a.pct_value(300.0, 600.0) == pytest.approx(200.0, rel=1e-12)
    assert model_7a.pct_value(600.0, 300.0) == pytest.approx(200.0, rel=1e-12)


@pytest.mark.parametrize("ca, cb, cause", [
    (0.0, 400.0, "Ca must be a positive"), (400.0, 0.0, "Cb must be a positive"),
    (-1.0, 400.0, "Ca must be a positive"), (400.0, -1e-18, "Cb must be a positive"),
    (math.nan, 400.0, "Ca must be a positive"), (400.0, "400f", "Cb must be a positive"),
])
def test_pct_value_rejects(ca, cb, cause):
    with pytest.raises(ModelError, match=cause):
        model_7a.pct_value(ca, cb)


# MODEL OF (7a)

def hand_pole(values, fs):
    """f0 and Q from den(z) / DB = (1 + F/B) - (2 + F/B - AC/DB) z^-1 + z^-2:
    pole radius 1/sqrt(1 + F/B) and cos(arg) = (2 + F/B - AC/DB) / (2 sqrt(1 + F/B))."""
    ratio = values["F"] / values["B"]
    loop = values["A"] * values["C"] / (values["D"] * values["B"])
    radius = 1 / math.sqrt(1 + ratio)
    angle = math.acos((2 + ratio - loop) / (2 * math.sqrt(1 + ratio)))
    magnitude = math.hypot(math.log(radius), angle)
    return fs * magnitude / (2 * math.pi), magnitude / (2 * abs(math.log(radius)))


def test_record_counts(counts):
    assert counts == {"A": 9, "B": 7, "C": 1, "D": 17, "F": 3, "G": 3}
    f0, q = model_7a.model(counts, FS)
    assert f"{f0 / 1e3:.3f}" == "80.069"
    assert f"{q:.4f}" == "0.7052"
    assert (f0, q) == pytest.approx(hand_pole(counts, FS), rel=1e-9)


def test_scaled_counts_give_the_same_poles(counts):
    f0, q = model_7a.model(counts, FS)
    scaled = {name: 1.13 * 200e-15 * value for name, value in counts.items()}
    assert model_7a.model(scaled, FS) == pytest.approx((f0, q), rel=1e-9)


def test_large_d_moves_f0_down(counts):
    f0, q = model_7a.model(counts, FS)
    large = {**counts, "D": 1.2 * counts["D"]}
    f0_large, q_large = model_7a.model(large, FS)
    hand_f0, hand_q = hand_pole(large, FS)
    assert f"{hand_f0 / 1e3:.3f}" == "73.061"
    assert f0_large == pytest.approx(hand_f0, rel=1e-9)
    assert q_large == pytest.approx(hand_q, rel=1e-9)
    # w0 goes as sqrt(AC/DB) at low w0 T, so f0 falls by about 1/sqrt(1.2)
    shift = f0_large / f0 - 1
    assert shift == pytest.approx(-0.0875, abs=5e-4)
    assert shift == pytest.approx(1 / math.sqrt(1.2) - 1, abs=1e-3)


def test_peak_gain(counts):
    gain, frequency = model_7a.peak_gain(counts, FS)
    assert f"{gain:.3f}" == "1.008"
    assert f"{frequency / 1e3:.1f}" == "80.3"
    scaled = {name: 1.13 * value for name, value in counts.items()}
    assert model_7a.peak_gain(scaled, FS) == pytest.approx((gain, frequency), rel=1e-9)


def test_peak_gain_is_the_largest(counts):
    gain, frequency = model_7a.peak_gain(counts, FS)
    for offset in (-50.0, -1.0, 1.0, 50.0):
        assert model_7a.bandpass_gain(counts, frequency + offset, FS) < gain


def test_values_from_the_units_netlist(counts):
    values = model_7a.biquad_values(UNITS, "biquad", GROUPS)
    expected = {name: 200e-15 * value for name, value in counts.items()}
    assert values == pytest.approx(expected, rel=1e-12)
    assert model_7a.model(values, FS) == pytest.approx(model_7a.model(counts, FS), rel=1e-9)


def test_values_at_the_high_corner():
    # 2.23 fF/um2 and 0.245 um growth on the drawn sides of each device
    def mim(width, length):
        return 2.23 * (width + 0.245) * (length + 0.245) * FF

    unit = mim(9.85, 9.85)
    expected = {"A": mim(9.85, 89.85), "B": mim(9.85, 69.85), "D": mim(9.85, 169.85), "F": mim(9.85, 29.85),
                "C": unit, "G": mim(9.85, 59.85) / 2}
    values = model_7a.biquad_values(UNITS, "biquad", GROUPS, "high")
    assert values == pytest.approx(expected, rel=1e-12)

    # growth adds less to the long devices here than to the square units of the PCTs, so f0 moves
    f0, q = model_7a.model(values, FS)
    assert f"{f0 / 1e3:.3f}" == "80.404"
    assert f"{q:.4f}" == "0.7071"


@pytest.mark.parametrize("groups, cause", [
    ({name: pair for name, pair in GROUPS.items() if name != "Gb"}, "missing Gb"),
    ({**GROUPS, "G": ("g_n1", "g_n2")}, "unknown G"),
])
def test_biquad_values_needs_every_group(groups, cause):
    with pytest.raises(ModelError, match=cause):
        model_7a.biquad_values(UNITS, "biquad", groups)


def test_real_roots_just_past_critical_damping():
    # den(z) / DB with D = B = 1 has a double root when AC = 2 + F - 2 sqrt(1 + F)
    ratio = 3 / 7
    critical = 2 + ratio - 2 * math.sqrt(1 + ratio)
    values = {"A": 1.0, "B": 1.0, "D": 1.0, "F": ratio, "G": 1.0}
    f0, q = model_7a.model({**values, "C": 1.001 * critical}, FS)
    assert q == pytest.approx(0.5, abs=0.01)
    with pytest.raises(ModelError, match="real roots"):
        model_7a.model({**values, "C": 0.999 * critical}, FS)
    with pytest.raises(ModelError, match="real roots"):
        model_7a.peak_gain({**values, "C": 0.999 * critical}, FS)


def test_real_roots_with_a_large_loop(counts):
    with pytest.raises(ModelError, match="real roots"):
        model_7a.model({**counts, "C": 300}, FS)


def test_lossless_pair_is_not_inside_the_unit_circle(counts):
    model_7a.model({**counts, "F": 1e-6}, FS)
    with pytest.raises(ModelError, match="not inside the unit circle"):
        model_7a.model({**counts, "F": 0}, FS)


@pytest.mark.parametrize("change, cause", [
    ({"D": None}, "no value for D"),
    ({"A": 0}, "A must be positive"),
    ({"F": -1}, "F must be positive"),
    ({"C": math.inf}, "C must be a finite number"),
    ({"B": "7"}, "B must be a finite number"),
])
def test_garbled_values(counts, change, cause):
    values = {**counts, **change}
    values = {name: value for name, value in values.items() if value is not None}
    with pytest.raises(ModelError, match=cause):
        model_7a.model(values, FS)


def test_peak_gain_needs_g(counts):
    with pytest.raises(ModelError, match="no value for G"):
        model_7a.peak_gain({name: value for name, value in counts.items() if name != "G"}, FS)


@pytest.mark.parametrize("fs", [0, -2e6, math.nan])
def test_garbled_rate(counts, fs):
    with pytest.raises(ModelError, match="fs must be a positive frequency"):
        model_7a.model(counts, fs)


# NODE PARASITICS OF THE PCTS

NODES = {"Cb": ("c_n1", "vss"), "Gb": ("g_n1", "vss")}


def with_node_parasitics(n1_ff, n2_ff):
    """The units netlist with equal-named strays on node 1 and node 2 of the loop PCT."""
    stray = f"Cn1 c_n1 vss {n1_ff}f\n" + (f"Cn2 c_n2 vss {n2_ff}f\n" if n2_ff else "") + ".ends biquad"
    assert UNITS.count(".ends biquad") == 1
    return UNITS.replace(".ends biquad", stray)


def test_equal_node_parasitics_leave_c(counts):
    # 10 fF on each node: Cb reads 400 + 10 fF, less node 1's 10 fF, so C stays 200 fF
    values = model_7a.biquad_values(with_node_parasitics(10, 10), "biquad", GROUPS, node_parasitics=NODES)
    assert values["C"] == pytest.approx(200e-15 * counts["C"], rel=1e-12)


def test_node_parasitic_left_in_moves_c(counts):
    # without the node list the 10 fF on node 2 counts as Cb: 400 * 410 / 810 fF
    values = model_7a.biquad_values(with_node_parasitics(10, 10), "biquad", GROUPS)
    assert values["C"] == pytest.approx(400 * 410 / 810 * FF, rel=1e-12)


@pytest.mark.parametrize("n1, n2", [(4, 12), (12, 4)])
def test_unequal_node_parasitics_in_both_orders(n1, n2):
    # what is left in Cb is node 2's less node 1's: 400 + n2 - n1 fF
    values = model_7a.biquad_values(with_node_parasitics(n1, n2), "biquad", GROUPS, node_parasitics=NODES)
    cb = 400 + n2 - n1
    assert values["C"] == pytest.approx(400 * cb / (400 + cb) * FF, rel=1e-12)


def test_no_node_parasitic_reads_zero(counts):
    # the schematic has no stray on node 1; its values are those without the list
    assert model_7a.biquad_values(UNITS, "biquad", GROUPS, node_parasitics=NODES) == pytest.approx(
        model_7a.biquad_values(UNITS, "biquad", GROUPS), rel=1e-12)


def test_node_parasitic_as_large_as_the_group_fails():
    with pytest.raises(ModelError, match="not less than"):
        model_7a.biquad_values(with_node_parasitics(401, 0), "biquad", GROUPS, node_parasitics=NODES)


def test_node_parasitic_of_an_unknown_group_fails():
    with pytest.raises(ModelError, match="unknown groups: Cx"):
        model_7a.biquad_values(UNITS, "biquad", GROUPS, node_parasitics={"Cx": ("c_n1", "vss")})


def test_node_parasitic_on_a_missing_net_fails():
    with pytest.raises(ModelError, match="c_n9"):
        model_7a.biquad_values(UNITS, "biquad", GROUPS, node_parasitics={"Cb": ("c_n9", "vss")})


# WHOLE NODE CAPACITANCE AND EQ. (3)

def test_net_totals_by_hand():
    # c_n1 carries Ca (400 fF) and 10 fF; sum carries A, B, F and D (36 units) and nothing of the PCTs
    text = with_node_parasitics(10, 0)
    totals = model_7a.net_totals(text, "biquad", ("c_n1", "sum", "c_n2"))
    assert totals["c_n1"] == pytest.approx(410 * FF, rel=1e-12)
    assert totals["c_n2"] == pytest.approx(400 * FF, rel=1e-12)
    assert totals["sum"] == pytest.approx(36 * 200 * FF, rel=1e-12)


def test_net_totals_follow_the_corner():
    low = model_7a.net_totals(UNITS, "biquad", ("c_n1",), "low")["c_n1"]
    high = model_7a.net_totals(UNITS, "biquad", ("c_n1",), "high")["c_n1"]
    assert low == pytest.approx(2 * 1.78 * 9.905 ** 2 * FF, rel=1e-12)
    assert high == pytest.approx(2 * 2.23 * 10.095 ** 2 * FF, rel=1e-12)


def test_net_totals_of_a_missing_net_fail():
    with pytest.raises(ModelError, match="c_n9"):
        model_7a.net_totals(UNITS, "biquad", ("c_n1", "c_n9"))


def test_net_totals_need_a_list():
    with pytest.raises(ModelError, match="at least one net"):
        model_7a.net_totals(UNITS, "biquad", "c_n1")


def test_net_totals_of_a_bare_net_fail():
    text = UNITS.replace(".ends biquad", "R1 c_n1 lone 1k\n.ends biquad")
    with pytest.raises(ModelError, match="no capacitance on lone"):
        model_7a.net_totals(text, "biquad", ("lone",))


def test_net_totals_refuse_other_capacitor_devices():
    text = UNITS.replace(".ends biquad", "XV c_n1 vss sky130_fd_pr__cap_var_lvt w=1 l=1\n.ends biquad")
    with pytest.raises(ModelError, match="not modelled"):
        model_7a.net_totals(text, "biquad", ("c_n1",))


def test_pct_share_by_hand():
    assert model_7a.pct_share(400 * FF, 400 * FF) == pytest.approx(0.5)
    # eq. (3) with C = 200 fF and 100 fF more on node 1: 2C (2C) / (4C + 100 fF) over 2C
    assert model_7a.pct_share(500 * FF, 400 * FF) == pytest.approx(400 / 900)
    assert model_7a.pct_share(400 * FF, 500 * FF) == pytest.approx(500 / 900)


@pytest.mark.parametrize("node1, node2", [(0.0, 400 * FF), (400 * FF, -1 * FF), (math.nan, 400 * FF),
                                          (True, 400 * FF), (400 * FF, "400f")])
def test_pct_share_rejects(node1, node2):
    with pytest.raises(ModelError, match="must be positive"):
        model_7a.pct_share(node1, node2)
