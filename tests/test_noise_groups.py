"""scripts/noise_groups.py: device noise gathered into groups by the nets each device touches."""
import re
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))
sys.path.insert(0, str(HERE / "cases"))
import noise_case  # noqa: E402
import noise_groups  # noqa: E402

DUT = {"xctrl", "xdut"}


def key(source):
    """A source total's name as device_totals gives it: without ngspice's device letter."""
    return re.sub(r"^[a-z]\.", "", source)


def group_all(deck):
    top, subckts = noise_groups.read_netlist(deck)
    return {device: noise_groups.classify(key(device), top, subckts, DUT, "xplate") for device in noise_case.DEVICES}


def test_every_device_in_its_group():
    groups = group_all(noise_case.DECK)
    wrong = {device: (group, noise_case.DEVICES[device]) for device, group in groups.items() if group != noise_case.DEVICES[device]}
    assert not wrong


def test_extracted_names_give_the_same_groups(tmp_path):
    # an extracted stage1: devices renumbered, drain and source swapped, inner nets named by position
    cells = (HERE / "cases" / "noise_cells.spice").read_text()
    head, body = cells.split(".subckt stage1", 1)
    body, tail = body.split(".ends", 1)
    names = {}
    inner = ["g1", "g2", "k1", "r1", "ts", "vbn", "hn", "u1", "wn", "vcn", "vcp", "cx", "ca", "sai", "sbi", "dai", "dump"]
    lines = []
    for number, line in enumerate(body.splitlines()):
        if line.startswith("X"):
            name = line.split()[0].lower()
            names[name] = f"x{number + 40}"
            tokens = line.split()
            if "mos" in line:
                tokens[1], tokens[3] = tokens[3], tokens[1]
            line = f"X{number + 40} " + " ".join(tokens[1:]) + " "
            for index, net in enumerate(inner):
                line = re.sub(rf"(?<=\s){net}(?=\s)", f"a_{index}_{7 * index}#", line)
        lines.append(line)
    (tmp_path / "noise_cells.spice").write_text(head + ".subckt stage1" + "\n".join(lines) + ".ends" + tail)
    (tmp_path / "noise_deck.sp").write_text(noise_case.DECK.read_text())

    top, subckts = noise_groups.read_netlist(tmp_path / "noise_deck.sp")
    for device, group in noise_case.DEVICES.items():
        parts = device.split(".")
        if len(parts) > 3 and parts[2] == "xstage1":
            parts[3] = names[parts[3]]
        assert noise_groups.classify(key(".".join(parts)), top, subckts, DUT, "xplate") == group, device


def test_device_totals_skip_separate_sources():
    sources = {
        "n.xdut.xstage1.xmp1a.nsg13_hv_pmos": 3.0,
        "n.xdut.xstage1.xmp1a.nsg13_hv_pmos_flicker": 2.0,
        "n.xdut.xspin.xrb.nr1": 1.0,
        "n.xdut.xspin.xrb.nr1_body thermal noise": 0.5,
        "r.xplate.rab": 4.0,
        "r.xplate.rab_thermal": 4.0,
        "r.xplate.rbc": 5.0,
        "rrst": 6.0,
        "rrst_1overf": 0.0,
    }
    assert noise_groups.device_totals(sources) == {
        "xdut.xstage1.xmp1a.nsg13_hv_pmos": 3.0,
        "xdut.xspin.xrb.nr1": 1.0,
        "xplate.rab": 4.0,
        "xplate.rbc": 5.0,
        "rrst": 6.0,
    }


def read(spectra, **options):
    return noise_groups.read_raw(noise_case.rawfile(spectra, **options))


def test_group_spectra_known_answer():
    # pair 4e-18 and sinks 9e-18 V^2/Hz at the input: each group's own share, whatever the gain
    points = read({**{group: noise_case.white(1e-20) for group in noise_groups.REQUIRED},
                   "input pair": noise_case.white(4e-18), "folding sinks": noise_case.flicker(9e-18)})
    top, subckts = noise_groups.read_netlist(noise_case.DECK)
    spectra, members = noise_groups.group_spectra(points, top, subckts, DUT, "xplate")
    assert spectra["input pair"][1e3] == pytest.approx(4e-18, rel=1e-6)
    assert spectra["folding sinks"][29e3] == pytest.approx(9e-18 / 29, rel=1e-6)
    assert sorted(members["input pair"]) == ["xdut.xstage1.xmp1a.nsg13_hv_pmos", "xdut.xstage1.xmp2a.nsg13_hv_pmos"]


@pytest.mark.parametrize("text", ["nan", "-1.0e-09", "x"])
def test_garbled_value_fails(text):
    lines = noise_case.rawfile({"input pair": noise_case.white(1e-18)}).splitlines()
    lines[-5] = "\t" + text
    with pytest.raises(ValueError):
        noise_groups.read_raw("\n".join(lines) + "\n")


def test_truncated_rawfile_fails():
    text = noise_case.rawfile({"input pair": noise_case.white(1e-18)})
    with pytest.raises(ValueError):
        noise_groups.read_raw(text[: text.rindex("\n\t")])


def test_missing_total_fails():
    text = noise_case.rawfile({"input pair": noise_case.white(1e-18)}).replace("\tinoise_spectrum\t", "\tinoise_other\t")
    with pytest.raises(ValueError):
        noise_groups.read_raw(text)


def test_parameters_read_and_garbled_fail():
    assert noise_groups.read_parameters(["temperature = -40", "last_harmonic = 15"]) == {"temperature": -40, "last_harmonic": 15}
    for line in ["temperature = nan", "temperature -40", "temperature = warm"]:
        with pytest.raises(ValueError):
            noise_groups.read_parameters([line])


def test_lines_that_do_not_add_up_fail():
    points = read({group: noise_case.white(1e-18) for group in noise_groups.REQUIRED})
    points[9e3]["onoise_spectrum"] *= 2
    top, subckts = noise_groups.read_netlist(noise_case.DECK)
    with pytest.raises(ValueError, match="add up"):
        noise_groups.group_spectra(points, top, subckts, DUT, "xplate")


def test_missing_device_fails():
    points = read({group: noise_case.white(1e-18) for group in noise_groups.REQUIRED},
                  skip={"n.xdut.xstage1.xmp1a.nsg13_hv_pmos"})
    top, subckts = noise_groups.read_netlist(noise_case.DECK)
    with pytest.raises(ValueError, match="xdut.xstage1.xmp1a"):
        noise_groups.group_spectra(points, top, subckts, DUT, "xplate")


def test_unknown_device_fails():
    top, subckts = noise_groups.read_netlist(noise_case.DECK)
    with pytest.raises(ValueError):
        noise_groups.classify("xdut.xstage1.xm99.nsg13_hv_pmos", top, subckts, DUT, "xplate")


def test_silent_poly_resistor_found():
    points = read({group: noise_case.white(1e-18) for group in noise_groups.DOMAINS})
    points[1e3]["sources"]["n.xdut.xspin.xrb.nr1"] = 0.0
    top, subckts = noise_groups.read_netlist(noise_case.DECK)
    assert noise_groups.silent_resistors(points, top, subckts) == ["xdut.xspin.xrb.nr1"]
