import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.append(str(Path(__file__).resolve().parents[1] / "bench"))
import stress  # noqa: E402

CELL = """.subckt inv a y vdd vss
XMN y a vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15
+ ad=0.1
XMP y a vdd vdd sky130_fd_pr__pfet_01v8_hvt W=0.84 L=0.15
XC1 y vss sky130_fd_pr__cap_mim_m3_1 W=4 L=4
.ends inv
.subckt pair in out vdd vss
X1 in mid vdd vss inv
X2 mid out vdd vss inv
XMD out vdd mid vss sky130_fd_pr__nfet_g5v0d10v5 W=1 L=0.5
.ends pair
"""


def write_deck(tmp_path, top="Xdut a b vdd 0 pair"):
    (tmp_path / "cells.spice").write_text(CELL)
    deck = tmp_path / "bench.sp"
    deck.write_text(f'title\n.include "cells.spice"\n.include "/opt/pdk/sky130A/libs.tech/x/models.spice"\n{top}\n.end\n')
    return deck


def write_raw(path, vectors):
    names = list(vectors)
    points = len(vectors[names[0]])
    header = ["Title: t", "Plotname: Transient Analysis", "Flags: real", f"No. Variables: {len(names)}",
              f"No. Points: {points}", "Variables:"]
    header += [f"\t{index}\t{name}\t{'time' if name == 'time' else 'voltage'}" for index, name in enumerate(names)]
    table = np.array([vectors[name] for name in names]).T
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + table.astype("<f8").tobytes())


def test_flatten_names_nets_as_ngspice_does(tmp_path):
    devices = stress.flatten(write_deck(tmp_path), "xdut")
    assert ("xdut.x1.xmn", "sky130_fd_pr__nfet_01v8", "xdut.mid", "a", "0", "inv") in devices
    assert ("xdut.x2.xmp", "sky130_fd_pr__pfet_01v8_hvt", "b", "xdut.mid", "vdd", "inv") in devices
    assert ("xdut.xmd", "sky130_fd_pr__nfet_g5v0d10v5", "b", "vdd", "xdut.mid", "pair") in devices
    assert len(devices) == 5


def test_flatten_refuses_an_unknown_subcircuit(tmp_path):
    with pytest.raises(stress.StressError, match="nothere not found"):
        stress.flatten(write_deck(tmp_path, "Xdut a b vdd 0 pair\nXother a b nothere"), "xother")


def test_flatten_refuses_a_missing_instance(tmp_path):
    with pytest.raises(stress.StressError, match="no instance"):
        stress.flatten(write_deck(tmp_path), "xnone")


def test_stress_takes_the_largest_pair_over_time(tmp_path):
    devices = stress.flatten(write_deck(tmp_path), "xdut")
    time = np.linspace(0, 1e-9, 4)
    raw = tmp_path / "run.raw"
    write_raw(raw, {"time": time, "v(a)": [0, 1.8, 1.8, 0], "v(xdut.mid)": [1.8, 0, -0.2, 1.8],
                    "v(b)": [0, 1.8, 1.8, 0], "v(vdd)": [1.8, 1.8, 1.8, 1.8]})
    found = stress.figures(tmp_path / "bench.sp", raw, groups={"first": ["xdut.x1."]})
    # x1.xmp: gate a = 1.8, drain mid = -0.2, source vdd = 1.8: 2.0 V from drain to source
    assert found["device_max_v"] == pytest.approx(2.0)
    assert found["first"] == pytest.approx(2.0)
    assert {"xdut.x1.xmn", "xdut.x1.xmp"} <= {row[2] for row in found["over"]}
    assert found["thick_oxide_max_v"] == pytest.approx(2.0)


def test_a_missing_net_is_an_error(tmp_path):
    devices = stress.flatten(write_deck(tmp_path), "xdut")
    raw = tmp_path / "run.raw"
    write_raw(raw, {"time": [0.0, 1.0], "v(a)": [0.0, 1.0]})
    with pytest.raises(stress.StressError, match="no vector"):
        stress.stress(devices, stress.read_raw(raw))


def test_windows_take_their_own_maximum_and_time_above(tmp_path):
    devices = stress.flatten(write_deck(tmp_path), "xdut")
    time = np.array([0.0, 1e-9, 2e-9, 3e-9])
    raw = tmp_path / "run.raw"
    write_raw(raw, {"time": time, "v(a)": [0, 0, 0, 0], "v(xdut.mid)": [2.1, 2.1, 0.5, 0.5],
                    "v(b)": [0, 0, 0, 0], "v(vdd)": [1.8, 1.8, 1.8, 1.8]})
    rows = stress.stress(devices, stress.read_raw(raw), {"early": [(0, 1.5e-9)], "late": [(2e-9, 3e-9)]})
    early, late = stress.summary(rows["early"]), stress.summary(rows["late"])
    assert early["device_max_v"] == pytest.approx(2.1)
    assert early["above_rating_s"] == pytest.approx(2e-9)
    assert late["device_max_v"] == pytest.approx(1.8)
    assert late["above_rating_s"] == 0


def test_a_window_without_points_is_an_error(tmp_path):
    devices = stress.flatten(write_deck(tmp_path), "xdut")
    raw = tmp_path / "run.raw"
    write_raw(raw, {"time": [0.0, 1e-9], "v(a)": [0.0, 1.0], "v(xdut.mid)": [0, 0], "v(b)": [0, 0], "v(vdd)": [1, 1]})
    with pytest.raises(stress.StressError, match="no time point"):
        stress.stress(devices, stress.read_raw(raw), {"none": [(5e-9, 6e-9)]})


def test_read_raw_refuses_a_short_file(tmp_path):
    raw = tmp_path / "run.raw"
    write_raw(raw, {"time": [0.0, 1.0], "v(a)": [0.0, 1.0]})
    raw.write_bytes(raw.read_bytes()[:-8])
    with pytest.raises(stress.StressError, match="expected"):
        stress.read_raw(raw)


def test_a_short_kick_is_held_at_the_level_around_it(tmp_path):
    # A 0.2 ns kick to 2.3 V: its peak is 2.3 V, and for 1 ns it holds only the 1.8 V around it.
    (tmp_path / "cells.spice").write_text(CELL.replace("inv", "sky130_fd_sc_hd__inv_1"))
    deck = tmp_path / "bench.sp"
    deck.write_text('title\n.include "cells.spice"\nXdut a b vdd 0 pair\n.end\n')
    time = np.linspace(0, 4e-9, 401)
    mid = np.where((time > 1e-9) & (time < 1.2e-9), -0.5, 0.0)
    raw = tmp_path / "run.raw"
    write_raw(raw, {"time": time, "v(a)": np.full_like(time, 1.8), "v(xdut.mid)": mid,
                    "v(b)": np.full_like(time, 1.8), "v(vdd)": np.full_like(time, 1.8)})
    found = stress.figures(deck, raw)
    assert found["device_max_v"] == pytest.approx(2.3) and found["kit_cell_max_v"] == pytest.approx(2.3)
    assert found["device_held_max_v"] == pytest.approx(1.8)
    assert found["own_device_max_v"] == 0.0 and found["thick_oxide_max_v"] == pytest.approx(2.3)
