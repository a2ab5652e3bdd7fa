from pathlib import Path
import sys

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_parallel  # noqa: E402

NFET = "sky130_fd_pr__nfet_g5v0d10v5"
PFET = "sky130_fd_pr__pfet_g5v0d10v5"


def netlist(*body):
    return ["* extracted\n", ".subckt core in gate drain vdrv vss\n"] + [b + "\n" for b in body] + [".ends core\n"]


def devices(lines):
    return [line for line in lines if line.startswith("Xf")]


def multiplier(line):
    return int(line.split("m=")[1])


def test_three_equal_fingers_and_a_mirror_become_one_of_four():
    lines = merge_parallel.merge(netlist(
        f"X0 drain gate vss vss {NFET} ad=2.5 pd=10.5 as=2.5 ps=10.5 w=10 l=0.5",
        f"X1 vss gate drain vss {NFET} ad=2.5 pd=10.5 as=2.5 ps=10.5 w=10 l=0.5",
        f"X2 drain gate vss vss {NFET} ad=2.5 pd=10.5 as=2.5 ps=10.5 w=10 l=0.5",
        f"X3 drain gate vss vss {NFET} ad=2.5 pd=10.5 as=2.5 ps=10.5 w=10 l=0.5",
    ))
    merged = devices(lines)
    assert len(merged) == 1
    assert multiplier(merged[0]) == 4
    assert " w=10 " in merged[0] and " l=0.5 " in merged[0]


def test_edge_finger_with_its_areas_swapped_merges_with_its_mirror_only():
    # an edge finger has its larger area on vss; its mirror image lists vss first with the area swapped
    lines = merge_parallel.merge(netlist(
        f"X0 vss gate drain vss {NFET} ad=5 pd=21 as=2.5 ps=10.5 w=10 l=0.5",
        f"X1 drain gate vss vss {NFET} ad=2.5 pd=10.5 as=5 ps=21 w=10 l=0.5",
        f"X2 drain gate vss vss {NFET} ad=5 pd=21 as=2.5 ps=10.5 w=10 l=0.5",
    ))
    counts = sorted(multiplier(line) for line in devices(lines))
    assert counts == [1, 2]


def test_different_sizes_gates_and_models_stay_apart():
    lines = merge_parallel.merge(netlist(
        f"X0 gate in vdrv vdrv {PFET} ad=2.75 pd=11.5 as=2.75 ps=11.5 w=11 l=0.5",
        f"X1 gate in vss vss {NFET} ad=2.75 pd=11.5 as=2.75 ps=11.5 w=11 l=0.5",
        f"X2 gate in vdrv vdrv {PFET} ad=2.75 pd=11.5 as=2.75 ps=11.5 w=12 l=0.5",
        f"X3 gate drain vdrv vdrv {PFET} ad=2.75 pd=11.5 as=2.75 ps=11.5 w=11 l=0.5",
    ))
    assert [multiplier(line) for line in devices(lines)] == [1, 1, 1, 1]


def test_total_width_is_kept():
    body = [f"X{i} drain gate vss vss {NFET} ad=2.5 pd=10.5 as=2.5 ps=10.5 w=10 l=0.5" for i in range(100)]
    body += [f"X{100 + i} gate in vdrv vdrv {PFET} ad=2.75 pd=11.5 as=2.75 ps=11.5 w=11 l=0.5" for i in range(50)]
    lines = merge_parallel.merge(netlist(*body))
    width = {}
    for line in devices(lines):
        model = line.split()[5]
        w = float(line.split("w=")[1].split()[0])
        width[model] = width.get(model, 0) + w * multiplier(line)
    assert width == {NFET: pytest.approx(1000), PFET: pytest.approx(550)}


def test_capacitors_and_mim_pass_unchanged():
    lines = merge_parallel.merge(netlist(
        f"X0 drain gate vss vss {NFET} w=10 l=0.5",
        "X23 drain vss sky130_fd_pr__cap_mim_m3_1 l=47 w=47",
        "Cw2 drain vss 4.3139e-13",
    ))
    assert "X23 drain vss sky130_fd_pr__cap_mim_m3_1 l=47 w=47" in lines
    assert "Cw2 drain vss 4.3139e-13" in lines
    assert lines[-1].startswith(".ends")


@pytest.mark.parametrize("body", [
    [],                                                   # no transistor
    [f"X0 drain gate vss vss {NFET} ad=2.5 w10 l=0.5"],   # a size that is not name=value
    [f"X0 drain gate vss vss {NFET} ad=2.5 l=0.5"],       # no width
    [f"X0 drain gate vss vss {NFET} w=10 l=0.5 m=2"],     # already multiplied
    ["+ w=10"],                                           # continuation line
])
def test_garbled_netlist_fails(body):
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(netlist(*body))


def test_cut_short_netlist_fails():
    lines = netlist(f"X0 drain gate vss vss {NFET} w=10 l=0.5")[:-1]
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge(lines)


def test_missing_file_fails(tmp_path):
    assert merge_parallel.main(["merge_parallel.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1
    assert not (tmp_path / "out.spice").exists()
