import importlib.util
import pathlib

import pytest

SCRIPT = pathlib.Path(__file__).resolve().parents[1] / "layout" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NETLIST = """* pair
.subckt pair a b g vdd
X0 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.29 as=1.45 ps=10.29 w=20 l=0.3
X1 vdd g a vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=2.9 ps=20.29 w=20 l=0.3
X2 b g vdd vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.29 as=2.9 ps=2.02k w=20 l=0.3
X3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=0.3
X4 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
X5 b b sky130_fd_pr__cap_mim_m3_1 l=10 w=10
C0 a b 1.5e-15
.ends pair
"""


def devices(lines):
    return [line for line in lines if line.startswith("X")]


def test_fingers_merge_and_dummies_drop():
    merged = merge_fingers.merge(NETLIST.splitlines())
    mos = [line for line in devices(merged) if "fet" in line]
    assert len(mos) == 2
    first = next(line for line in mos if " a g " in line)
    assert first.startswith("XM_a_g_vdd a g vdd vdd ")
    assert "w=40 " in first and "nf=2 " in first and "ad=5.8 " in first and "as=2.9 " in first
    second = next(line for line in mos if " b g " in line)
    assert second.startswith("XM_b_g_vdd ")
    assert second.endswith("ps=2020") and "nf=1 " in second
    caps = [line for line in devices(merged) if "cap_mim" in line]
    assert caps == ["X4 a b sky130_fd_pr__cap_mim_m3_1 l=10 w=10"]
    assert "C0 a b 1.5e-15" in merged


def test_names_follow_nets_not_order():
    lines = NETLIST.splitlines()
    body = lines[2:6]
    shuffled = lines[:2] + body[::-1] + lines[6:]
    names = sorted(line.split()[0] for line in devices(merge_fingers.merge(lines)) if "fet" in line)
    again = sorted(line.split()[0] for line in devices(merge_fingers.merge(shuffled)) if "fet" in line)
    assert names == again == ["XM_a_g_vdd", "XM_b_g_vdd"]


def test_source_without_bulk_goes_by_majority():
    netlist = NETLIST.replace("X2 b g vdd vdd", "X2 vdd g b vdd").replace(
        "X0 a g vdd vdd", "X0 a g n vdd").replace("X1 vdd g a vdd", "X1 n g a vdd")
    netlist = netlist.replace("X3 vdd vdd vdd vdd", "X3 a g n vdd")
    mos = [line for line in devices(merge_fingers.merge(netlist.splitlines())) if "fet" in line]
    assert any(line.startswith("XM_a_g_n a g n vdd ") and "nf=3 " in line for line in mos)
    assert any(line.startswith("XM_b_g_vdd b g vdd vdd ") for line in mos)


def test_shared_nets_get_suffixes():
    netlist = NETLIST.replace("X2 b g vdd vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.29 as=2.9 ps=2.02k w=20 l=0.3",
                              "X2 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=2.9 pd=20.29 as=2.9 ps=20.29 w=20 l=1")
    names = sorted(line.split()[0] for line in devices(merge_fingers.merge(netlist.splitlines())) if "fet" in line)
    assert names == ["XM_a_g_vdd_1", "XM_a_g_vdd_2"]


@pytest.mark.parametrize("broken", [
    NETLIST.replace("w=20 l=0.3\nX1", "w=2x l=0.3\nX1"),
    NETLIST.replace(".ends pair\n", ""),
    NETLIST.replace("X0 a g vdd vdd sky130_fd_pr__pfet_01v8 ad=2.9", "X0 a g vdd vdd sky130_fd_pr__pfet_01v8 2.9"),
])
def test_garbled_netlist_fails(broken):
    with pytest.raises(merge_fingers.MergeError):
        merge_fingers.merge(broken.splitlines())


def test_missing_file_fails(tmp_path, capsys):
    assert merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert "Error" in capsys.readouterr().err
