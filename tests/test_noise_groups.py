"""scripts/noise_groups.py: grouping of an ngspice device noise listing."""
import math
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import noise_groups  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "noise_groups.py"


def listing(pair=3e-6, sink=4e-6, resistor=1e-7, gain=1000.0):
    """A listing in the form ngspice prints: output densities in V/rtHz, the total and the input-referred."""
    total = math.sqrt(2 * pair**2 + 2 * sink**2 + resistor**2)
    return [
        "frequency = 1.0000000000e+03",
        f"inoise_spectrum = {total / gain:.10e}",
        f"onoise_spectrum = {total:.10e}",
        f"onoise_n.xdut.xstage1.xmp1a.nsg13_hv_pmos = {pair:.10e}",
        f"onoise_n.xdut.xstage1.xmp1a.nsg13_hv_pmos_flicker = {pair * 0.9:.10e}",
        f"onoise_n.xdut.xstage1.xmp2a.nsg13_hv_pmos = {pair:.10e}",
        f"onoise_n.xdut.xstage1.xmns1.nsg13_hv_nmos = {sink:.10e}",
        f"onoise_n.xdut.xstage1.xmns2.nsg13_hv_nmos = {sink:.10e}",
        f"onoise_n.xdut.xbias.xrv.nr1 = {resistor:.10e}",
        f"onoise_n.xdut.xbias.xrv.nr1_body thermal noise = {resistor:.10e}",
    ]


def test_known_shares():
    devices, total, referred = noise_groups.read(listing())
    rows = dict((key, (share, density)) for key, share, density in noise_groups.shares(devices, total, referred))
    # two pair devices of 3 uV and two sinks of 4 uV: powers 18 and 32 of 50.01
    assert rows["xdut.xstage1.xmp"][0] == pytest.approx(18 / 50.01, rel=1e-3)
    assert rows["xdut.xstage1.xmns"][0] == pytest.approx(32 / 50.01, rel=1e-3)
    # referred to the input: the group's own density, 4.24 and 5.66 nV/rtHz at a gain of 1000
    assert rows["xdut.xstage1.xmp"][1] == pytest.approx(math.sqrt(18) * 1e-9, rel=1e-3)
    assert rows["xdut.xstage1.xmns"][1] == pytest.approx(math.sqrt(32) * 1e-9, rel=1e-3)
    # a device's separate sources are not counted again
    assert sum(share for _, share, _ in noise_groups.shares(devices, total, referred)) == pytest.approx(1, rel=1e-3)


@pytest.mark.parametrize("pair, sink", [(3e-6, 4e-6), (4e-6, 3e-6)])
def test_largest_group_first_in_both_orders(pair, sink):
    devices, total, referred = noise_groups.read(listing(pair=pair, sink=sink))
    first = noise_groups.shares(devices, total, referred)[0][0]
    assert first == ("xdut.xstage1.xmns" if sink > pair else "xdut.xstage1.xmp")


def test_missing_totals_fail():
    lines = [line for line in listing() if not line.startswith("inoise")]
    with pytest.raises(ValueError):
        noise_groups.read(lines)


def test_garbled_value_fails():
    lines = listing()
    lines[3] = "onoise_n.xdut.xstage1.xmp1a.nsg13_hv_pmos = nan"
    with pytest.raises(ValueError):
        noise_groups.read(lines)


def test_missing_file_fails(tmp_path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.txt")], capture_output=True, text=True)
    assert done.returncode != 0


def test_cli_prints_total(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text("\n".join(listing()) + "\n")
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert done.returncode == 0
    assert "input-referred total 7.07 nV/rtHz" in done.stdout
