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
