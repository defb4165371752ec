import sys
from pathlib import Path

import pytest

sys.path.append(str(Path(__file__).resolve().parents[1] / "layout"))
import compare_sides  # noqa: E402

NETLIST = """\
* cdac_array, extracted by Magic
.subckt cdac_array yp xp bp9 yn xn bn9 vss
X0 yp bp9 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
X1 yn bn9 sky130_fd_pr__cap_mim_m3_1 l=4.85 w=4.85
Cw0 yp vss 3e-15
Cw1 vss yp 1e-15
Cw2 yn vss 2.5e-15
Cw3 yp xn 0.5f
Cw4 yn xp 0.2f
Cw5 yp bp9 7e-15
Cw6 bn9 yn 6e-15
Cw7 xp untied_substrate 1e-15
Cw8 xn untied_substrate 3e-15
Rsubstrate untied_substrate 0 1m
.ends cdac_array
"""


def rows_of(text):
    return {(twin, name): (p, n) for twin, name, p, n in compare_sides.compare(*compare_sides.parasitics(text))}


# PARSER

def test_capacitors_in_both_orders_add_up():
    _, couplings = compare_sides.parasitics(NETLIST)
    assert couplings["vss", "yp"] == pytest.approx(4e-15)
    assert couplings["xn", "yp"] == pytest.approx(0.5e-15)


def test_mim_devices_are_left_out():
    assert compare_sides.parasitics(NETLIST)[1]["bp9", "yp"] == pytest.approx(7e-15)


def test_classes_follow_the_side():
    assert compare_sides.net_class("bn9", "p") == "other b9"
    assert compare_sides.net_class("bn9", "n") == "own b9"
    assert compare_sides.net_class("untied_substrate", "p") == "substrate"
    assert compare_sides.net_class("vss", "n") == "vss"


# COMPARISON

def test_twins_line_up_class_by_class():
    rows = rows_of(NETLIST)
    assert rows["y", "vss"] == pytest.approx((4.0, 2.5))
    assert rows["y", "other x"] == pytest.approx((0.5, 0.2))
    assert rows["y", "own b9"] == pytest.approx((7.0, 6.0))
    assert rows["y", "total"] == pytest.approx((11.5, 8.7))
    assert rows["x", "substrate"] == pytest.approx((1.0, 3.0))
    assert rows["b9", "own y"] == pytest.approx((7.0, 6.0))


def test_main_prints_the_largest_difference(tmp_path, capsys):
    netlist = tmp_path / "cdac_array.spice"
    netlist.write_text(NETLIST)
    assert compare_sides.main([str(netlist)]) == 0
    assert "largest difference: 2.80 fF (y, total)" in capsys.readouterr().out


# BAD INPUT

def test_missing_extraction_fails(tmp_path, capsys):
    assert compare_sides.main([str(tmp_path / "none.spice")]) == 1
    assert "none.spice" in capsys.readouterr().err


def test_garbled_capacitor_fails():
    with pytest.raises(compare_sides.ExtractionError, match="line 5"):
        compare_sides.parasitics(NETLIST.replace("Cw0 yp vss 3e-15", "Cw0 yp vss"))


def test_unreadable_value_fails():
    with pytest.raises(compare_sides.ExtractionError, match="unreadable"):
        compare_sides.parasitics(NETLIST.replace("3e-15", "3x-15"))


def test_unknown_line_fails():
    with pytest.raises(compare_sides.ExtractionError, match="unparsed line"):
        compare_sides.parasitics(NETLIST.replace("Rsubstrate", "Lsubstrate"))


def test_other_subcircuit_fails():
    with pytest.raises(compare_sides.ExtractionError, match="cdac_array"):
        compare_sides.parasitics(NETLIST.replace(".subckt cdac_array", ".subckt other"))


def test_empty_file_fails():
    with pytest.raises(compare_sides.ExtractionError, match="subckt"):
        compare_sides.parasitics("")


def test_twin_without_capacitance_fails():
    text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith(("Cw5", "Cw6")))
    with pytest.raises(compare_sides.ExtractionError, match="bp9 or bn9"):
        compare_sides.compare(*compare_sides.parasitics(text))


def test_port_without_twin_fails():
    with pytest.raises(compare_sides.ExtractionError, match="ports missing: bn9"):
        compare_sides.parasitics(NETLIST.replace(" bn9 vss", " vss"))
