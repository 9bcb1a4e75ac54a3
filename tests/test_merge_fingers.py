import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

NETLIST = """* cell, extracted by Magic
.subckt cell d1 d2 g1 g2 s vdd
X0 d1 g1 s vdd sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X1 s g1 d1 vdd sg13_hv_pmos ad=1.9p pd=10.38u as=3.4p ps=20.68u w=10u l=2u pre_layout=0
X2 d2 g2 s vdd sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=2u pre_layout=0
X3 d1 g1 s vdd sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=10u l=1u pre_layout=0
X4 d1 g1 s vdd sg13_hv_pmos ad=1.9p pd=10.38u as=1.9p ps=10.38u w=5u l=2u pre_layout=0
C0 d1 g2 1.5f
.ends
"""


def run(text, tmp_path):
    source, target = tmp_path / "in.spice", tmp_path / "out.spice"
    source.write_text(text)
    done = subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"), str(source), str(target)],
                          capture_output=True, text=True)
    return done, (target.read_text().splitlines() if target.exists() else [])


def device(lines, name):
    line = next(line for line in lines if line.startswith(name + " "))
    return line.split()[:6], dict(part.split("=") for part in line.split()[6:])


def test_fingers_in_parallel_merge(tmp_path):
    done, lines = run(NETLIST, tmp_path)
    assert done.returncode == 0, done.stderr
    assert "5 fingers into 3 transistors" in done.stdout
    # X0, X1 (drain and source swapped) and X4 share terminals and length: one device, widths added
    nodes, params = device(lines, "X0")
    assert nodes == ["X0", "d1", "g1", "s", "vdd", "sg13_hv_pmos"]
    assert float(params["w"]) == pytest.approx(25e-6)
    assert params["ng"] == "3"
    assert float(params["as"]) == pytest.approx(7.2e-12)
    assert float(params["ps"]) == pytest.approx(41.44e-6)
    assert not any(line.startswith(("X1 ", "X4 ")) for line in lines)


def test_other_gate_or_length_stays_apart(tmp_path):
    _, lines = run(NETLIST, tmp_path)
    assert device(lines, "X2")[1]["ng"] == "1" and device(lines, "X2")[0][2] == "g2"
    assert device(lines, "X3")[1]["l"] == "1u" and float(device(lines, "X3")[1]["w"]) == pytest.approx(10e-6)


def test_other_lines_are_copied(tmp_path):
    _, lines = run(NETLIST, tmp_path)
    assert "C0 d1 g2 1.5f" in lines and ".ends" in lines and lines[0] == "* cell, extracted by Magic"


@pytest.mark.parametrize("broken", [
    NETLIST.replace("w=5u", "w=5x"),
    NETLIST.replace(" w=5u", ""),
    NETLIST.replace(".subckt cell d1 d2 g1 g2 s vdd\n", ""),
    "* empty\n.subckt cell a\n.ends\n",
])
def test_garbled_input_fails(tmp_path, broken):
    done, lines = run(broken, tmp_path)
    assert done.returncode != 0 and lines == []


def test_missing_input_fails(tmp_path):
    done = subprocess.run([sys.executable, str(ROOT / "layout/merge_fingers.py"), str(tmp_path / "none"),
                           str(tmp_path / "out")], capture_output=True, text=True)
    assert done.returncode != 0
