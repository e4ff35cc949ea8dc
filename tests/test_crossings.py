import pytest

from levsab.analysis import crossings
from levsab.analysis.crossings import Crossing
from levsab.analysis.spice import SimulationError

# include order of the header that signoff writes for its ff_hot corner (ff, 85 C, passives low)
SIGNOFF_FF_HOT = [
    "continuous/parameters_fet_ff.spice", "continuous/parameters_res_low.spice",
    "continuous/parameters_cap_low.spice", "continuous/models_global.spice", "continuous/models_fet.spice",
    "continuous/models_bjt.spice", "continuous/models_diodes.spice", "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice", "corners/ff.spice", "corners/ff/specialized_cells.spice",
    "rescap/res_low__cap_low.spice", "rescap/res_low__cap_low__lin.spice",
]


def includes(text):
    return [line.split("combined/", 1)[1] for line in text.splitlines() if line.startswith(".include")]


def test_header_matches_signoff_corner():
    text = Crossing("ff_hot", "ff", 85, "low").header()
    assert includes(text) == SIGNOFF_FF_HOT
    assert ".temp 85" in text


def test_typical_passives_use_nominal_files():
    names = includes(Crossing("sf_cold", "sf", -40, "typical").header())
    assert "continuous/parameters_cap_nom.spice" in names
    assert "rescap/res_typical__cap_typical.spice" in names
    assert "continuous/parameters_fet_sf.spice" in names


@pytest.mark.parametrize("fields", [
    {"process": "xx"}, {"passives": "nominal"}, {"temperature": 86}, {"temperature": -41}])
def test_bad_crossing_fails(fields):
    values = {"name": "bad", "process": "ss", "temperature": 27, "passives": "low", **fields}
    with pytest.raises(ValueError):
        Crossing(**values)


def test_unknown_kit_fails():
    with pytest.raises(SimulationError, match="nokit"):
        crossings.CROSSINGS[0].header(kit="nokit")


def test_missing_pdk_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(SimulationError, match="PDK_ROOT"):
        crossings.CROSSINGS[0].header()


def test_crossings_pair_transistors_against_passives():
    by_name = {crossing.name: crossing for crossing in crossings.CROSSINGS}
    assert by_name["ss_cold_passives_low"].passives == "low"
    assert by_name["ff_hot_passives_high"].passives == "high"
    assert {crossing.process for crossing in crossings.CROSSINGS} >= {"sf", "fs"}
