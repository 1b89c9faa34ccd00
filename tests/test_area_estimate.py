import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("area_estimate", ROOT / "doc/area_estimate.py")
area_estimate = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(area_estimate)


# FOOTPRINTS
# Sizes of device cells that the kit's generators drew in the bank (build/layout/varbank.gds).

@pytest.mark.parametrize("model, params, width, height", [
    ("sky130_fd_pr__nfet_01v8", {"w": 16, "l": 0.15, "nf": 8}, 9.24, 3.99),
    ("sky130_fd_pr__nfet_01v8", {"w": 32, "l": 0.15, "nf": 16}, 16.92, 3.99),
    ("sky130_fd_pr__cap_mim_m3_1", {"w": 23.7, "l": 23.7}, 25.56, 24.1),
    ("sky130_fd_pr__cap_mim_m3_1", {"w": 6.1, "l": 6.1}, 7.96, 6.5),
    ("sky130_fd_pr__res_high_po", {"w": 0.35, "l": 20.56}, 1.9, 26.27),
    ("sky130_fd_pr__res_high_po", {"w": 1.41, "l": 3.35}, 2.96, 9.06),
    ("sky130_fd_pr__cap_var_lvt", {"w": 2, "l": 0.18, "vm": 20}, 26.53, 7.1),
])
def test_footprint_matches_the_drawn_device_cells(model, params, width, height):
    assert area_estimate.footprint(model, params) == pytest.approx(width * height, rel=0.01)


def test_footprint_scales_with_fingers_and_units():
    one = area_estimate.footprint("sky130_fd_pr__cap_mim_m3_1", {"w": 8, "l": 8})
    assert area_estimate.footprint("sky130_fd_pr__cap_mim_m3_1", {"w": 8, "l": 8, "mf": 3}) == pytest.approx(3 * one)
    narrow = area_estimate.footprint("sky130_fd_pr__pfet_01v8", {"w": 2, "l": 1, "nf": 1})
    wide = area_estimate.footprint("sky130_fd_pr__pfet_01v8", {"w": 4, "l": 1, "nf": 2})
    assert wide > narrow


def test_footprint_of_an_unknown_device_is_none():
    assert area_estimate.footprint("sky130_fd_pr__diode_pw2nd_05v5", {"area": 1}) is None


# NETLISTS

LEAF = """* leaf
.subckt leaf vdd vss a
XM1 a a vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=8 ad=2.32
+ mult=1 m=1
XC1 a vss sky130_fd_pr__cap_mim_m3_1 W=6.1 L=6.1 MF=1 m=1
x1 a vss vss vdd vdd b sky130_fd_sc_hd__inv_1
.ends leaf
"""

LEVEL = """.subckt level vdd vss a
xone vdd vss a leaf
xtwo vdd vss a leaf
cwire a vss 10f
.ends level
"""


def test_device_area_of_a_leaf(tmp_path):
    (tmp_path / "leaf.spice").write_text(LEAF)
    circuits = area_estimate.subcircuits([tmp_path / "leaf.spice"])
    area, gate = area_estimate.device_area("leaf", circuits, {"sky130_fd_sc_hd__inv_1": 3.75}, {})
    assert area == pytest.approx(9.24 * 3.99 + 7.96 * 6.5 + 3.75, rel=0.01)
    assert gate == pytest.approx(16 * 0.15)


def test_leaves_are_counted_through_the_levels(tmp_path):
    (tmp_path / "leaf.spice").write_text(LEAF)
    (tmp_path / "level.spice").write_text(LEVEL)
    circuits = area_estimate.subcircuits([tmp_path / "leaf.spice", tmp_path / "level.spice"])
    counts, loose = {}, []
    area_estimate.leaves("level", circuits, {"leaf"}, counts, loose)
    assert counts == {"leaf": 2} and loose == []


def test_a_bare_element_in_a_leaf_fails(tmp_path):
    (tmp_path / "leaf.spice").write_text(LEAF.replace(".ends leaf", "cideal a vss 1p\n.ends leaf"))
    circuits = area_estimate.subcircuits([tmp_path / "leaf.spice"])
    with pytest.raises(SystemExit):
        area_estimate.device_area("leaf", circuits, {"sky130_fd_sc_hd__inv_1": 3.75}, {})


def test_an_unknown_device_or_a_second_definition_fails(tmp_path):
    (tmp_path / "leaf.spice").write_text(LEAF)
    circuits = area_estimate.subcircuits([tmp_path / "leaf.spice"])
    with pytest.raises(SystemExit):
        area_estimate.device_area("leaf", circuits, {}, {})
    with pytest.raises(SystemExit):
        area_estimate.subcircuits([tmp_path / "leaf.spice", tmp_path / "leaf.spice"])
