import pytest

from nikgic.mismatch import MismatchError, elements, flatten, logical_lines, networks, subcircuits


def test_series_string_reduces_to_its_series_value():
    cells = [(f"x.c{k}", (f"n{k}", f"n{k + 1}")) for k in range(4)]
    values = {path: 50e-15 for path, _ in cells}
    (terminals, count, capacitance), = networks(cells, values, {"n0", "n4"})
    assert terminals == ["n0", "n4"]
    assert count == 4
    assert capacitance == pytest.approx(12.5e-15)


def test_parallel_cells_add():
    cells = [(f"x.c{k}", ("top", "bottom")) for k in range(3)]
    values = {"x.c0": 50e-15, "x.c1": 51e-15, "x.c2": 49e-15}
    (_, count, capacitance), = networks(cells, values, {"top", "bottom"})
    assert count == 3
    assert capacitance == pytest.approx(150e-15)


def test_shorted_dummy_and_floating_network_are_left_out():
    cells = [("x.unit", ("top", "bottom")), ("x.shorted", ("bottom", "bottom")), ("x.loose", ("free", "bottom2"))]
    values = {path: 50e-15 for path, _ in cells}
    found = networks(cells, values, {"top", "bottom"})
    assert [count for _, count, _ in found] == [1]


def test_flatten_names_cells_by_path_and_marks_driven_nets():
    text = """.subckt unit top bottom
xc1 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xc2 top bottom sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
.ends unit
.subckt bank top bottom vss
xu0 plate bottom unit
m1 plate gate top vss nfet
.ends bank
"""
    library = subcircuits([line.lower() for line in logical_lines(text)])
    cells, driven = flatten([["xbank1", "b", "va", "0", "bank"]], library)
    assert [path for path, _ in cells] == ["xbank1.xu0.xc1", "xbank1.xu0.xc2"]
    assert cells[0][1] == ["xbank1.plate", "va"]
    assert {"xbank1.plate", "b"} <= driven


def test_a_missing_element_is_refused():
    with pytest.raises(MismatchError):
        elements([], {}, set())
