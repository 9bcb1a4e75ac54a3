"""Tests of the spin bench's judge on made-up waveforms."""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
spec = importlib.util.spec_from_file_location("spin_check", ROOT / "scripts" / "spin_check.py")
spin_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(spin_check)

TICK = 1.5625e-6
STEP = 5e-9
FIRST_EDGE = 1e-6
RESET = 20e-6
# the third rising edge after the reset starts tick 1
TICK_1 = FIRST_EDGE + 13 * TICK + 2 * TICK


def bias_new(tick):
    """Bias states loaded on the falling edge of a tick, as the sequencer makes them."""
    phase, slot = tick // 16 % 4, tick % 16
    if phase % 2:
        return {phase} | ({(phase + 1) % 4} if slot == 15 else set())
    states = {phase} if slot <= 13 else set()
    states |= {(phase + 2) % 4} if slot >= 13 else set()
    states |= {(phase + 1) % 4} if slot == 15 else set()
    return states


def bias_one_overlap(tick):
    """One overlap tick at every boundary, which shorts a contact at 180 degrees."""
    phase, slot = tick // 16 % 4, tick % 16
    return {phase} | ({(phase + 1) % 4} if slot == 15 else set())


def bias_break_first(tick):
    """The old state breaks before the new one makes at the 90-degree boundaries."""
    phase, slot = tick // 16 % 4, tick % 16
    if phase % 2 and slot == 15:
        return set()
    return bias_new(tick)


def waves(bias=bias_new, current=lambda tick, half: 200e-6, ticks=72, drift=0.0):
    """Columns of a run: clock, reset, gates with 5 ns edges a few ns after the falling clock edge."""
    t = np.arange(0, TICK_1 + ticks * TICK, STEP)
    cycles = (t - FIRST_EDGE) / TICK
    phase_in_cycle = np.mod(cycles, 1.0)
    clock = np.where(t < FIRST_EDGE, 0.0, np.where(phase_in_cycle < 0.5, 1.2, 0.0))
    reset = np.where(t < RESET, 0.0, 1.2)

    # tick number and half of each sample from tick 1 on; tick 0 (P1's bias) before
    since = np.floor((t - TICK_1) / TICK).astype(int)
    tick = np.where(t < TICK_1, 0, since + 1)
    late = np.mod(t - TICK_1, TICK) >= TICK / 2 + 10e-9
    loaded = np.where(late, tick, tick - 1)
    gates = np.zeros((4, len(t)))
    for k in range(len(t)):
        for state in (bias(loaded[k] % 64) if loaded[k] >= 0 else {0}):
            gates[state, k] = 3.3
    plate = np.array([current(tick[k] % 64, int(late[k])) if t[k] >= TICK_1 else 200e-6 for k in range(len(t))])

    # contact B creeps by the given drift over the 200 ns before tick 33's read-close edge
    close_33 = TICK_1 + 32 * TICK
    creep = drift * np.clip((t - close_33 + 200e-9) / 200e-9, 0, 1)

    return {"time": t, "v(clk)": clock, "v(rst_n)": reset, "v(vdda)": np.full_like(t, 3.3),
            "v(hb1)": gates[0], "v(hb2)": gates[1], "v(hb3)": gates[2], "v(hb4)": gates[3],
            "v(xspin.src)": np.full_like(t, 0.7),
            "i(vsa)": -plate, "i(vsb)": np.zeros_like(t), "i(vsc)": plate, "i(vsd)": np.zeros_like(t),
            "v(pa)": np.full_like(t, 0.69), "v(pb)": 0.36 + creep, "v(pc)": np.full_like(t, 0.03),
            "v(pd)": np.full_like(t, 0.36)}


def write(path, columns, garble=None):
    names = list(spin_check.COLUMNS)
    table = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.10e}" for value in row) for row in table]
    if garble is not None:
        row = lines[len(lines) // 2].split()
        row[4] = garble
        lines[len(lines) // 2] = " ".join(row)
    path.write_text("\n".join(lines) + "\n")
    return path


def test_good_run():
    figures, _, failures = spin_check.judge(waves())
    assert failures == []
    assert figures["overlap_ticks"] == 0
    assert figures["gap_ticks"] == 0
    assert figures["ticks_judged"] >= spin_check.MIN_TICKS
    assert figures["plate_current_min_ua"] == pytest.approx(200.0, abs=0.5)
    assert figures["plate_current_max_ua"] == pytest.approx(200.0, abs=0.5)
    assert figures["plate_drift_uv"] == pytest.approx(0.0, abs=0.1)


@pytest.mark.parametrize("amps", [100e-6, 400e-6, 178e-6, 222e-6])
def test_plate_current_off_fails(amps):
    figures, _, failures = spin_check.judge(waves(current=lambda tick, half: amps))
    assert failures
    assert figures["plate_current_min_ua"] == pytest.approx(amps * 1e6, rel=0.01)


def test_overlap_at_180_degrees_fails():
    figures, notes, failures = spin_check.judge(waves(bias=bias_one_overlap))
    assert failures
    # each 180-degree overlap spans the second half of slot 15 and the first half of slot 0
    assert figures["overlap_ticks"] == 4
    assert any("contact A" in note and "tick 15" in note for note in notes)
    assert any("contact D" in note and "tick 48" in note for note in notes)


def test_overlap_time_known():
    _, notes, _ = spin_check.judge(waves(bias=bias_one_overlap))
    times = [float(note.split(" for ")[1].split(" ns")[0]) for note in notes if "contact B" in note]
    assert sum(times) == pytest.approx(TICK * 1e9, rel=0.02)


def test_break_before_make_fails():
    figures, _, failures = spin_check.judge(waves(bias=bias_break_first))
    assert failures
    assert figures["gap_ticks"] > 0
    assert figures["overlap_ticks"] == 0


@pytest.mark.parametrize("first, second, worst", [
    (190e-6, 215e-6, 40), (215e-6, 190e-6, 5), (188e-6, 209e-6, 5), (209e-6, 188e-6, 40)])
def test_worst_tick_in_both_orders(first, second, worst):
    def current(tick, half):
        return {5: first, 40: second}.get(tick, 200e-6) if half else 200e-6
    figures, _, failures = spin_check.judge(waves(current=current))
    assert failures == []
    assert figures["worst_tick"] == worst
    assert figures["plate_current_min_ua"] == pytest.approx(min(first, second) * 1e6, rel=0.01)
    assert figures["plate_current_max_ua"] == pytest.approx(max(first, second) * 1e6, rel=0.01)


@pytest.mark.parametrize("drift, fails", [(0.3e-3, False), (-0.3e-3, False), (1.0e-3, True), (-1.0e-3, True)])
def test_plate_drift_before_read_close(drift, fails):
    figures, _, failures = spin_check.judge(waves(drift=drift))
    assert figures["plate_drift_uv"] == pytest.approx(abs(drift) * 1e6, rel=0.05)
    assert bool(failures) == fails


def test_short_run_fails():
    _, _, failures = spin_check.judge(waves(ticks=40))
    assert any("ticks after the reset" in failure for failure in failures)


def test_main_prints_figures(tmp_path, capsys):
    path = write(tmp_path / "spin.dat", waves())
    assert spin_check.main(["spin_check.py", str(path)]) == 0
    out = capsys.readouterr().out
    assert "overlap_ticks = 0" in out
    assert "plate_current_min_ua = 200.00" in out


def test_main_fails_on_overlap(tmp_path):
    path = write(tmp_path / "spin.dat", waves(bias=bias_one_overlap))
    assert spin_check.main(["spin_check.py", str(path)]) == 1


def test_missing_file_fails(tmp_path):
    assert spin_check.main(["spin_check.py", str(tmp_path / "absent.dat")]) == 2


@pytest.mark.parametrize("garble", ["nan", "inf", "1.2.3", "-"])
def test_garbled_value_fails(tmp_path, garble):
    path = write(tmp_path / "spin.dat", waves(), garble=garble)
    assert spin_check.main(["spin_check.py", str(path)]) == 2


def test_missing_column_fails(tmp_path):
    path = write(tmp_path / "spin.dat", waves())
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0].replace("v(hb3)", "v(hb9)")] + lines[1:]) + "\n")
    assert spin_check.main(["spin_check.py", str(path)]) == 2


def test_truncated_row_fails(tmp_path):
    path = write(tmp_path / "spin.dat", waves())
    lines = path.read_text().splitlines()
    lines[100] = " ".join(lines[100].split()[:5])
    path.write_text("\n".join(lines) + "\n")
    assert spin_check.main(["spin_check.py", str(path)]) == 2


def test_reset_never_rising_fails():
    columns = waves()
    columns["v(rst_n)"] = np.zeros_like(columns["time"])
    with pytest.raises(spin_check.BenchError):
        spin_check.judge(columns)
