import subprocess
import sys
from pathlib import Path

import pytest

import bus_ladder

ROOT = Path(__file__).resolve().parent.parent

# a 200 um bus fed at 100 um, four 25 um sections a half
BUSES = {"start": 0.0, "end": 200.0, "feed": 100.0, "width": 2.0, "spacing": 6.0,
         "cells": {"a": 10.0, "b": 95.0, "c": 180.0}, "weights": {"a": 8, "b": 1, "c": 2}}

NETLIST = """* array_main, extracted by Magic
.subckt array_main cp cn bp bn g0 vtail vss
Xq1_a cp bp tail_a vss npn13g2 nx=2 selft=0
Xq2_a cn bn tail_a vss npn13g2 nx=2 selft=0
Xq1_b cp bp tail_b vss npn13g2 nx=1 selft=0
Xq2_b cn bn tail_b vss npn13g2 nx=1 selft=0
Xq1_c cp bp tail_c vss npn13g2 nx=2 selft=0
Xq2_c cn bn tail_c vss npn13g2 nx=2 selft=0
X0 tail_a g0 mid_a vss sg13_lv_nmos w=8u l=0.13u ng=1
X1 bn cp cap_cmim l=1.61u w=1.61u
X2 bn cp cap_cmim l=1.61u w=1.61u
Cw0 cp vss 16e-15
Cw1 cn cp 8f
Cw2 cp tail_c 1e-16
.ends array_main
"""


def elements(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line and line[0] in "XCLK"}


def test_section_values_from_the_strip_formulas():
    # l = 0.1 mm, w + t = 0.004 mm, d = 0.006 mm
    # L = 0.02 (ln 50 + 0.5 + 0.00894) = 88.419 pH, M = 0.02 (ln 33.33 - 1 + 0.06) = 51.331 pH
    values = bus_ladder.ladder_values(BUSES, sections=4, thickness=2.0)
    assert values["inductance"] == pytest.approx(22.1048e-12, rel=1e-4)
    assert values["mutual"] == pytest.approx(12.8328e-12, rel=1e-4)
    assert values["coupling"] == pytest.approx(0.58054, rel=1e-4)

    result = elements(bus_ladder.ladder(NETLIST, BUSES))
    assert result["Lcp_left1"][1:3] == ["cp", "cp_left1"]
    assert result["Lcn_right4"][1:3] == ["cn_right3", "cn_right4"]
    assert float(result["Lcp_right2"][3]) == pytest.approx(22.1048e-12, rel=1e-4)
    assert result["Kleft3"][1:3] == ["Lcp_left3", "Lcn_left3"]
    assert float(result["Kleft3"][3]) == pytest.approx(0.58054, rel=1e-4)
    assert sum(name.startswith("L") for name in result) == 16


def test_each_collector_lands_on_the_node_of_its_cell():
    # a at 90 um left of the feed, b at 5 um left, c at 80 um right
    result = elements(bus_ladder.ladder(NETLIST, BUSES))
    assert result["Xq1_a"][1] == "cp_left4"
    assert result["Xq2_a"][1] == "cn_left4"
    assert result["Xq1_b"][1] == "cp"
    assert result["Xq2_b"][1] == "cn"
    assert result["Xq1_c"][1] == "cp_right3"
    assert result["Xq2_c"][1] == "cn_right3"
    assert result["Cw2"][1:3] == ["cp_right3", "tail_c"]
    assert result["X0"][1:4] == ["tail_a", "g0", "mid_a"]


def test_cells_together_see_the_sections_they_load():
    # a loads four left sections with 8, c three right ones with 2, b sits on the feed
    # (4 * 8 ** 2 + 3 * 2 ** 2) / 11 ** 2 = 268 / 121 sections of 22.105 pH
    assert bus_ladder.feed_equivalent({"a": -4, "b": 0, "c": 3}, BUSES["weights"]) == pytest.approx(2.21488, rel=1e-5)
    assert "L 48.96 pH" in bus_ladder.ladder(NETLIST, BUSES)


def test_ports_stay_and_the_ladder_is_marked_an_estimate():
    text = bus_ladder.ladder(NETLIST, BUSES)
    assert ".subckt array_main cp cn bp bn g0 vtail vss" in text.splitlines()
    assert "estimated from the strip's geometry" in text


def test_wiring_and_unnamed_devices_are_spread_along_the_bus():
    result = elements(bus_ladder.ladder(NETLIST, BUSES))
    parts = {name: words for name, words in result.items() if name.startswith("Cw0_")}
    assert len(parts) == 9
    assert sum(float(words[3]) for words in parts.values()) == pytest.approx(16e-15)
    assert float(parts["Cw0_0"][3]) == pytest.approx(1e-15)
    assert float(parts["Cw0_4"][3]) == pytest.approx(2e-15)
    assert result["Cw1_8"][1:3] == ["cn_right4", "cp_right4"]
    assert result["X1"][2] == "cp_left2"
    assert result["X2"][2] == "cp_right2"


def test_missing_or_misnamed_collector_fails():
    with pytest.raises(bus_ladder.LadderError, match="cells"):
        bus_ladder.ladder(NETLIST.replace("Xq2_b cn", "Xq2_b vss"), BUSES)
    with pytest.raises(bus_ladder.LadderError):
        bus_ladder.ladder(NETLIST.replace("Xq1_c ", "Xq1_d "), BUSES)


def test_garbled_netlist_fails():
    with pytest.raises(bus_ladder.LadderError):
        bus_ladder.ladder(NETLIST.replace("16e-15", "16x"), BUSES)
    with pytest.raises(bus_ladder.LadderError):
        bus_ladder.ladder(NETLIST.replace("X0 tail_a", "R0 tail_a"), BUSES)
    with pytest.raises(bus_ladder.LadderError):
        bus_ladder.ladder(NETLIST.replace("Cw2 cp tail_c 1e-16", "Cw2 cp tail_c"), BUSES)
    with pytest.raises(bus_ladder.LadderError):
        bus_ladder.ladder(NETLIST.replace(".ends array_main\n", ""), BUSES)
    with pytest.raises(bus_ladder.LadderError):
        bus_ladder.ladder(NETLIST.replace(".subckt array_main cp cn", ".subckt array_main cn"), BUSES)


def test_bad_geometry_fails():
    for change in ({"feed": 90.0}, {"spacing": 2.0}, {"width": 0.0}):
        with pytest.raises(bus_ladder.LadderError):
            bus_ladder.ladder(NETLIST, {**BUSES, **change})
    with pytest.raises(bus_ladder.LadderError):
        bus_ladder.ladder(NETLIST, BUSES, sections=0)
    with pytest.raises(bus_ladder.LadderError):
        bus_ladder.ladder(NETLIST, {**BUSES, "weights": {"a": 8, "b": 1}})
    with pytest.raises(bus_ladder.LadderError):
        bus_ladder.ladder(NETLIST, {**BUSES, "cells": {**BUSES["cells"], "c": 230.0}})


def test_missing_netlist_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "tools" / "bus_ladder.py"), str(tmp_path / "none.spice")],
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "missing" in run.stderr


def test_drawn_cells_sit_on_their_own_nodes():
    import layout_array_main

    buses = layout_array_main.collector_buses()
    assert buses["feed"] == pytest.approx((buses["start"] + buses["end"]) / 2)
    assert set(buses["cells"]) == {f"b{k}" for k in range(3)} | {f"u{k}" for k in range(7)}
    step = (buses["end"] - buses["start"]) / 8
    for name, x in buses["cells"].items():
        index = bus_ladder.position_index(x, buses, 4)
        assert abs(buses["feed"] + index * step - x) <= step / 2
