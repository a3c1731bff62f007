import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402


def run(source, target):
    return subprocess.run(
        [sys.executable, "layout/merge_fingers.py", str(source), str(target)],
        cwd=ROOT, capture_output=True, text=True, timeout=60,
    )


def test_fingers_become_one_device(tmp_path):
    result = run(CASES / "magic_fingers.spice", tmp_path / "merged.spice")
    assert result.returncode == 0, result.stderr
    lines = (tmp_path / "merged.spice").read_text().splitlines()
    devices = [line for line in lines if line.startswith("XM")]

    # the three L = 0.45 um fingers merge; the L = 1 um device stays apart
    assert len(devices) == 2
    switch = next(line for line in devices if "l=0.45u" in line)
    assert switch.split()[1:5] == ["drain", "gate", "vss", "vss"]
    assert "w=6u" in switch and "ng=3" in switch
    # the swapped finger's source side counts as drain area
    assert "ad=1.14p" in switch and "as=1.74p" in switch
    assert "pd=7.14u" in switch and "ps=11.74u" in switch
    assert "Cw0 drain vss 3.7e-14" in lines
    assert lines[-1] == ".ends core"


def test_device_without_area_fails():
    lines = ["X0 d g s s sg13_hv_nmos w=2u l=0.45u", ".ends"]
    with pytest.raises(merge_fingers.MergeError, match="no ad"):
        merge_fingers.merge(lines)


def test_netlist_without_mos_fails(tmp_path):
    source = tmp_path / "empty.spice"
    source.write_text(".subckt core a b\nCw0 a b 1e-15\n.ends core\n")
    result = run(source, tmp_path / "merged.spice")
    assert result.returncode == 1
    assert "no MOS instance" in result.stderr


def test_missing_netlist_fails(tmp_path):
    result = run(tmp_path / "absent.spice", tmp_path / "merged.spice")
    assert result.returncode == 1
    assert "cannot read" in result.stderr


def device_lines(lines):
    return [line for line in lines if line.startswith("X")]


def sizes_of(words):
    settings = " ".join(word for word in words[6:] if not word.startswith("ng="))
    return merge_fingers.parameters(words[0], settings)[0]


# the areas are of order 1e-12, below pytest.approx's default absolute tolerance, so every
# comparison here is relative only


def totals(lines):
    """Width, diffusion area and perimeter summed per (gate, pair of diffusion nets)."""
    sums = {}
    for line in device_lines(lines):
        words = line.split()
        drain, gate, source = words[1:4]
        sizes = sizes_of(words)
        key = (gate, frozenset((drain, source)))
        entry = sums.setdefault(key, {"w": 0.0, "area": {}, "perimeter": {}})
        entry["w"] += sizes["w"]
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            entry["area"][net] = entry["area"].get(net, 0.0) + sizes[area]
            entry["perimeter"][net] = entry["perimeter"].get(net, 0.0) + sizes[perimeter]
    return sums


def joined(path):
    return merge_fingers.netlist_lines((CASES / path).read_text())


@pytest.mark.parametrize("case", ["magic_fingers.spice", "magic_fingers_asymmetric.spice"])
def test_merge_keeps_every_other_line_and_the_totals(case):
    lines = joined(case)
    merged = merge_fingers.merge(lines)
    others = [line for line in lines if not line.startswith("X")]
    assert [line for line in merged if not line.startswith("X")] == others

    before, after = totals(lines), totals(merged)
    assert before.keys() == after.keys()
    for key, entry in before.items():
        assert after[key]["w"] == pytest.approx(entry["w"], rel=1e-9, abs=0)
        for kind in ("area", "perimeter"):
            assert after[key][kind].keys() == entry[kind].keys()
            for net, value in entry[kind].items():
                assert after[key][kind][net] == pytest.approx(value, rel=1e-9, abs=0), (key, kind, net)


def test_swapped_finger_with_unequal_areas_keeps_each_net_its_area():
    merged = device_lines(merge_fingers.merge(joined("magic_fingers_asymmetric.spice")))
    assert len(merged) == 1
    words = merged[0].split()
    sizes = sizes_of(words)
    area = {words[1]: sizes["ad"], words[3]: sizes["as"]}
    perimeter = {words[1]: sizes["pd"], words[3]: sizes["ps"]}
    # out has 0.2 + 0.2 pm2, a_mid has 0.6 + 0.6 pm2
    assert area["out"] == pytest.approx(0.4e-12, rel=1e-9, abs=0)
    assert area["a_mid"] == pytest.approx(1.2e-12, rel=1e-9, abs=0)
    assert perimeter["out"] == pytest.approx(4.4e-6, rel=1e-9, abs=0)
    assert perimeter["a_mid"] == pytest.approx(9.2e-6, rel=1e-9, abs=0)
    assert "ng=2" in words and "w=4u" in words


@pytest.mark.parametrize("case", ["magic_fingers.spice", "magic_fingers_asymmetric.spice"])
def test_every_carried_parameter_reaches_the_merged_device(case):
    merged = device_lines(merge_fingers.merge(joined(case)))
    assert merged
    for line in merged:
        assert "pre_layout=0" in line.split()


def test_dummy_with_a_whole_rail_of_junction_merges():
    # Magic gives a rail's whole diffusion to one device on it, here a shorted dummy, in n and m units
    lines = [
        "X0 vl vl vl vl sg13_lv_pmos ad=0.38p pd=2.38u as=0.21223n ps=0.97172m w=2u l=0.3u pre_layout=0",
        "X1 vl vl vl vl sg13_lv_pmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.3u pre_layout=0",
        ".ends",
    ]
    merged = device_lines(merge_fingers.merge(lines))
    assert len(merged) == 1
    sizes = sizes_of(merged[0].split())
    assert sizes["ad"] + sizes["as"] == pytest.approx(0.21223e-9 + 1.14e-12, rel=1e-9, abs=0)
    assert sizes["pd"] + sizes["ps"] == pytest.approx(0.97172e-3 + 7.14e-6, rel=1e-9, abs=0)


def test_fingers_with_different_settings_stay_apart():
    lines = [
        "X0 d g vss vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=0",
        "X1 d g vss vss sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u pre_layout=1",
        ".ends",
    ]
    merged = device_lines(merge_fingers.merge(lines))
    assert sorted(line.split()[-1] for line in merged) == ["pre_layout=0", "pre_layout=1"]


@pytest.mark.parametrize("extra", ["m=2", "sa=1u", "mult=1"])
def test_unknown_parameter_fails(extra):
    lines = [f"X0 d g s s sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u {extra}", ".ends"]
    with pytest.raises(merge_fingers.MergeError, match="does not know"):
        merge_fingers.merge(lines)


def test_unreadable_parameter_fails():
    lines = ["X0 d g s s sg13_hv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.45u 7", ".ends"]
    with pytest.raises(merge_fingers.MergeError, match="cannot read"):
        merge_fingers.merge(lines)
