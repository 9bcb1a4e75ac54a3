import cmath
import math
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "scripts"))
import loop_gain  # noqa: E402

# the loop of tests/cases/two_pole_loop.sp: driving side a (10 uS, 0.5 pF), loaded side b (1.5 pF),
# dominant pole 1 MOhm with 10 pF, DC gain 100
GA, CA, CB = 10e-6, 0.5e-12, 1.5e-12
GM1, GM2, RO, CO = 1e-5, 1e-4, 1e6, 10e-12
FREQUENCIES = [10 ** (k / 20) for k in range(0, 181)]


def network(f, gm_sign=1.0):
    s = 2j * math.pi * f
    g = gm_sign * GM1 * GM2 * RO / (1 + s * RO * CO)   # current into a per volt at b
    return g, GA + s * CA, s * CB


def readings(gm_sign=1.0):
    """v(a), v(b) of the voltage run and i(vinj) of the current run, by nodal analysis."""
    v_a, v_b, i_a = [], [], []
    for f in FREQUENCIES:
        g, y1, y2 = network(f, gm_sign)
        vb = y1 / (y1 + y2 + g)          # series source b - a = 1
        v_a.append(vb - 1)
        v_b.append(vb)
        v = 1 / (y1 + y2 + g)            # 1 A into b, a and b joined
        i_a.append((y1 + g) * v)
    return v_a, v_b, i_a


def analytic_margin():
    p1 = 1 / (2 * math.pi * RO * CO)
    p2 = GA / (2 * math.pi * (CA + CB))
    t0 = GM1 * GM2 * RO / GA
    low, high = 1.0, 1e9
    for _ in range(200):
        mid = math.sqrt(low * high)
        if t0 / math.hypot(1, mid / p1) / math.hypot(1, mid / p2) > 1:
            low = mid
        else:
            high = mid
    return 180 - math.degrees(math.atan(low / p1) + math.atan(low / p2)), low


def test_double_injection_gives_the_joined_loop():
    v_a, v_b, i_a = readings()
    loop = loop_gain.double_injection(v_a, v_b, i_a)
    for f, value in zip(FREQUENCIES, loop):
        g, y1, y2 = network(f)
        assert cmath.isclose(value, g / (y1 + y2), rel_tol=1e-9)


def test_margin_of_known_two_pole_loop():
    expected, unity = analytic_margin()
    assert 30 < expected < 45  # the case is a real second pole, near the crossover
    result, magnitude = loop_gain.margin(FREQUENCIES, loop_gain.double_injection(*readings()))
    assert result["pm_deg"] == pytest.approx(expected, abs=0.3)
    assert result["unity_hz"] == pytest.approx(unity, rel=0.01)
    assert len(result["crossings"]) == 1
    assert magnitude[0] == pytest.approx(40.0, abs=0.01)


def test_plain_voltage_break_loses_the_pole():
    # an ideal source driving b with a left alone (the former deck) reads G/Y1
    expected, _ = analytic_margin()
    plain = []
    for f in FREQUENCIES:
        g, y1, _ = network(f)
        plain.append(g / y1)
    result, _ = loop_gain.margin(FREQUENCIES, plain)
    assert result["pm_deg"] > expected + 20


def wrong_readings():
    """Each injection alone, a reversed ammeter and swapped sides: none of them is the loop."""
    v_a, v_b, i_a = readings()
    return {
        "voltage only": [-a / b for a, b in zip(v_a, v_b)],
        "current only": [ia / (1 - ia) for ia in i_a],
        "reversed ammeter": loop_gain.double_injection(v_a, v_b, [-value for value in i_a]),
        "swapped sides": loop_gain.double_injection(v_b, v_a, i_a),
    }


@pytest.mark.parametrize("case", ["voltage only", "current only", "reversed ammeter", "swapped sides"])
def test_wrong_readings_are_not_the_loop(case):
    expected, _ = analytic_margin()
    try:
        result, _ = loop_gain.margin(FREQUENCIES, wrong_readings()[case])
    except ValueError:
        return
    assert abs(result["pm_deg"] - expected) > 5


def test_positive_feedback_fails():
    with pytest.raises(ValueError, match="positive feedback"):
        loop_gain.margin(FREQUENCIES, loop_gain.double_injection(*readings(gm_sign=-1.0)))


def crossing_loop(first_phase, second_phase):
    """|T| crosses 1 twice going down (at 100 Hz and 10 kHz) with the phases given there."""
    frequencies = [10.0, 50.0, 200.0, 500.0, 2e3, 5e3, 2e4, 1e5]
    decibels = [20.0, 6.0, -6.0, -3.0, 3.0, 6.0, -6.0, -20.0]
    phases = [0.0, first_phase, first_phase, -90.0, -90.0, second_phase, second_phase, -170.0]
    loop = [10 ** (d / 20) * cmath.exp(1j * math.radians(p)) for d, p in zip(decibels, phases)]
    return frequencies, loop


@pytest.mark.parametrize("first, second, worst", [(-120.0, -150.0, 30.0), (-150.0, -120.0, 30.0)])
def test_lowest_margin_in_either_order(first, second, worst):
    frequencies, loop = crossing_loop(first, second)
    result, _ = loop_gain.margin(frequencies, loop)
    assert len(result["crossings"]) == 3
    assert result["pm_deg"] == pytest.approx(worst, abs=1e-6)


def test_no_crossing_fails():
    with pytest.raises(ValueError, match="never crosses"):
        loop_gain.margin([1.0, 10.0, 100.0], [0.5, 0.4, 0.3])


def test_gain_over_one_at_sweep_end_fails():
    with pytest.raises(ValueError, match="end of the sweep"):
        loop_gain.margin([1.0, 10.0, 100.0], [10.0, 0.5, 2.0])


def raw(values, flags="complex", names=("frequency", "v(a)")):
    lines = ["Title: case", "Plotname: AC Analysis", f"Flags: {flags}", f"No. Variables: {len(names)}",
             f"No. Points: {len(values)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for index, (f, value) in enumerate(values):
        lines.append(f" {index}\t{f:.15e},0.0")
        lines.append(f"\t{value.real:.15e},{value.imag:.15e}")
    return "\n".join(lines) + "\n"


def test_read_ac_raw_reads_complex_values():
    frequencies, vectors = loop_gain.read_ac_raw(raw([(1.0, 2 - 1j), (10.0, 0.5j)]))
    assert frequencies == [1.0, 10.0]
    assert vectors["v(a)"] == [2 - 1j, 0.5j]


@pytest.mark.parametrize("text", [
    raw([(1.0, 1 + 0j), (10.0, 1 + 0j)], flags="real"),
    raw([(1.0, 1 + 0j), (10.0, 1 + 0j)]).replace("No. Points: 2", "No. Points: 3"),
    raw([(1.0, 1 + 0j), (10.0, 1 + 0j)]).replace("\t1.000", "\t1.0x0", 1),
    raw([(1.0, 1 + 0j), (10.0, 1 + 0j)]).replace("No. Variables: 2", "No. Variables: 3"),
    raw([(10.0, 1 + 0j), (1.0, 1 + 0j)]),
    raw([(1.0, 1 + 0j), (10.0, complex("nan"))]),
    "",
])
def test_garbled_rawfile_fails(text):
    with pytest.raises(ValueError):
        loop_gain.read_ac_raw(text)


def write_runs(folder, readings_):
    v_a, v_b, i_a = readings_
    (folder / "v.raw").write_text(two_vector_raw(v_a, v_b))
    (folder / "i.raw").write_text(raw(list(zip(FREQUENCIES, i_a)), names=("frequency", "i(vinj)")))


def two_vector_raw(v_a, v_b):
    lines = ["Title: case", "Plotname: AC Analysis", "Flags: complex", "No. Variables: 3",
             f"No. Points: {len(FREQUENCIES)}", "Variables:", "\t0\tfrequency\tfrequency",
             "\t1\tv(a)\tvoltage", "\t2\tv(b)\tvoltage", "Values:"]
    for index, (f, a, b) in enumerate(zip(FREQUENCIES, v_a, v_b)):
        lines += [f" {index}\t{f:.15e},0.0", f"\t{a.real:.15e},{a.imag:.15e}", f"\t{b.real:.15e},{b.imag:.15e}"]
    return "\n".join(lines) + "\n"


ARGS = ["--driving", "a", "--loaded", "b", "--ammeter", "vinj"]


def test_main_prints_the_margin(tmp_path, capsys):
    write_runs(tmp_path, readings())
    assert loop_gain.main([str(tmp_path / "v.raw"), str(tmp_path / "i.raw")] + ARGS) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected, unity = analytic_margin()
    assert float(printed["pm_deg"]) == pytest.approx(expected, abs=0.3)
    assert float(printed["unity_hz"]) == pytest.approx(unity, rel=0.01)
    assert float(printed["t_20hz"]) == pytest.approx(40.0, abs=0.05)


def test_main_fails_on_missing_file_or_vector(tmp_path):
    write_runs(tmp_path, readings())
    assert loop_gain.main([str(tmp_path / "v.raw"), str(tmp_path / "absent.raw")] + ARGS) == 1
    assert loop_gain.main([str(tmp_path / "v.raw"), str(tmp_path / "i.raw"),
                           "--driving", "a", "--loaded", "c", "--ammeter", "vinj"]) == 1
    assert loop_gain.main([str(tmp_path / "v.raw"), str(tmp_path / "i.raw"),
                           "--driving", "a", "--loaded", "b", "--ammeter", "vsrc"]) == 1


def test_main_fails_on_different_sweeps(tmp_path):
    write_runs(tmp_path, readings())
    text = (tmp_path / "i.raw").read_text().replace(f"{FREQUENCIES[3]:.15e},0", f"{FREQUENCIES[3] * 1.01:.15e},0")
    (tmp_path / "i.raw").write_text(text)
    assert loop_gain.main([str(tmp_path / "v.raw"), str(tmp_path / "i.raw")] + ARGS) == 1


def test_two_pole_loop_in_ngspice(tmp_path, capsys):
    assert shutil.which("ngspice"), "ngspice is needed to run the two-pole loop case"
    deck = HERE / "cases" / "two_pole_loop.sp"
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stderr
    assert loop_gain.main([str(tmp_path / "loop_voltage.raw"), str(tmp_path / "loop_current.raw")] + ARGS) == 0
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    expected, unity = analytic_margin()
    assert float(printed["pm_deg"]) == pytest.approx(expected, abs=0.3)
    assert float(printed["unity_hz"]) == pytest.approx(unity, rel=0.01)
