import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE / "cases"))
import fake_ngspice  # noqa: E402

TEMPLATE = """* channel bench template for the runner test
@HEADER@
.param rrl_en=@RRL_EN@
.control
tran 100n @TSTOP@
wrdata @OUT@ v(outp,outn) v(hall) v(c) v(rst_n) i(vdda) i(vddd) i(vplate)
.endc
.end
"""
FIGURES = ["tone_gain_db", "suppression_db", "reference_drift_db", "settle_periods", "power_mw"]
PRESET_TEMPLATE = TEMPLATE.replace(".endc", "wrdata preset.dat gate_diff gate_cm tie en int_i int_q\n.endc")
PRESET_FIGURES = ["settle_periods", "tone_gain_db", "ripple_mv", "gate_diff_start_mv", "gate_diff_release_mv",
                  "gate_diff_enable_mv"]


@pytest.fixture
def bench(tmp_path):
    root = tmp_path / "project"
    (root / "benches/lib").mkdir(parents=True)
    (root / "benches/channel.sp").write_text(TEMPLATE)
    (root / "benches/preset_charge.sp").write_text(PRESET_TEMPLATE)
    (root / "benches/restart_enable.sp").write_text(PRESET_TEMPLATE)
    (root / "benches/lib/corner_tt.spice").write_text("* models\n")
    (root / "spice").mkdir()
    (root / "spice/lacspin.spice").write_text("* channel\n")
    (root / ".spiceinit").write_text("set num_threads=4\nset ngbehavior=hsa\n")
    tools = tmp_path / "bin"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(f"#!/bin/sh\nexec {sys.executable} {HERE / 'cases/fake_ngspice.py'} \"$@\"\n")
    fake.chmod(0o755)

    def run(mode="good", folder=None, preset=False, restart=False):
        environment = {name: value for name, value in os.environ.items() if not name.startswith("SIGNOFF_")}
        environment.update(PATH=f"{tools}:{environment['PATH']}", FAKE_NGSPICE=mode,
                           SIGNOFF_DIR=str(folder or tmp_path / "run"))
        extra = ["--mode", "preset"] if preset else ["--mode", "restart"] if restart else []
        done = subprocess.run([sys.executable, str(ROOT / "scripts/channel.py"), "--root", str(root), "--no-model"] + extra,
                              capture_output=True, text=True, env=environment, timeout=60)
        figures = {}
        for line in done.stdout.splitlines():
            name, _, value = line.partition(" = ")
            figures[name] = float(value)
        name = "preset_charge.log" if preset else "restart_enable.log" if restart else "channel.log"
        log = (Path(folder or tmp_path / "run") / name).read_text()
        return done, figures, log

    return run


def test_known_figures(bench, tmp_path):
    done, figures, log = bench()
    assert done.returncode == 0, done.stderr
    assert list(figures) == FIGURES
    assert len(done.stdout.splitlines()) == 5
    assert figures["tone_gain_db"] == pytest.approx(fake_ngspice.GAIN_DB, abs=0.01)
    lower = min(20 * math.log10(ratio) for ratio in fake_ngspice.FINAL_RATIO)
    assert figures["suppression_db"] == pytest.approx(lower, abs=0.05)
    assert figures["settle_periods"] == pytest.approx(fake_ngspice.SETTLE, abs=0.01)
    assert figures["reference_drift_db"] < 0.02
    power = ((fake_ngspice.I_VDDA - fake_ngspice.I_PLATE) * 3.3 + fake_ngspice.I_VDDD * 1.2) * 1e3
    assert figures["power_mw"] == pytest.approx(power, abs=1e-3)

    # decks, start-up files and log
    for name, enable, stop in (("on", "1", "5.03m"), ("off", "0", "1.3m")):
        deck = (tmp_path / "run" / name / "channel.sp").read_text()
        assert f"rrl_en={enable}" in deck and f"tran 100n {stop}" in deck and "wrdata channel.dat" in deck
        assert "corner_tt.spice" in deck and "lacspin.spice" in deck
        init = (tmp_path / "run" / name / ".spiceinit").read_text()
        assert "set num_threads=1" in init and "num_threads=4" not in init
    assert "in-phase 40.0" in log and "quadrature 33.9" in log and "judged above 5 mV" in log
    magnitude = math.hypot(*fake_ngspice.RIPPLE_OFF) * 4 / math.pi * 1e3
    assert reference_magnitudes(log) == pytest.approx((magnitude, magnitude), rel=0.005)
    # 48 whole periods from the first P1 a quarter period after rst_n, 10 of them final
    assert "the latest that this run can judge is 38.25 periods" in log


@pytest.mark.parametrize("mode", ["exit1_off", "garbage", "garbage_off", "short", "error_log", "no_data"])
def test_failed_simulation_fails(bench, mode):
    done, figures, log = bench(mode)
    assert done.returncode != 0
    assert figures == {}
    assert "failed:" in log


def test_stale_data_is_not_reused(bench, tmp_path):
    assert bench("good", tmp_path / "again")[0].returncode == 0
    done, figures, _ = bench("no_data", tmp_path / "again")
    assert done.returncode != 0 and figures == {}


def test_clipped_reference_omits_suppression(bench):
    done, figures, log = bench("clip_off")
    assert done.returncode == 0, done.stderr
    assert list(figures) == ["tone_gain_db", "settle_periods", "power_mw"]
    assert "loop-off output clips" in log
    assert "reference_drift_db omitted" in log


@pytest.mark.parametrize("mode, sign", [("reference_falls", -1), ("reference_grows", 1)])
def test_reference_drift_known(bench, mode, sign):
    done, figures, log = bench(mode)
    assert done.returncode == 0, done.stderr
    assert list(figures) == FIGURES
    assert figures["reference_drift_db"] == pytest.approx(fake_ngspice.DRIFT_DB, abs=0.05)
    first = math.hypot(*fake_ngspice.RIPPLE_OFF) * 4 / math.pi * 1e3
    last = first * 10 ** (sign * fake_ngspice.DRIFT_DB / 20)
    assert reference_magnitudes(log) == pytest.approx((first, last), rel=0.005)


def reference_magnitudes(log):
    found = re.search(r"loop-off ripple ([0-9.]+) mV in the first measured period, ([0-9.]+) mV in the last", log)
    assert found, "no reference drift line in the log"
    return float(found[1]), float(found[2])


def test_unsettled_loop_omits_settling(bench):
    done, figures, log = bench("never_settles")
    assert done.returncode == 0, done.stderr
    assert "settle_periods" not in figures
    assert "tone_gain_db" in figures
    assert "settle_periods omitted" in log


def test_preset_known_figures(bench, tmp_path):
    done, figures, log = bench(preset=True)
    assert done.returncode == 0, done.stderr
    assert list(figures) == PRESET_FIGURES
    assert figures["settle_periods"] == pytest.approx(fake_ngspice.SETTLE, abs=0.01)
    assert figures["tone_gain_db"] == pytest.approx(fake_ngspice.GAIN_DB, abs=0.01)
    final = math.hypot(*(a / r for a, r in zip(fake_ngspice.RIPPLE_OFF, fake_ngspice.FINAL_RATIO)))
    assert figures["ripple_mv"] == pytest.approx(final * 4 / math.pi * 1e3, rel=0.02)
    assert figures["gate_diff_start_mv"] == pytest.approx(fake_ngspice.GATE_START * 1e3, abs=1e-3)
    assert abs(figures["gate_diff_release_mv"]) < 1e-3 and abs(figures["gate_diff_enable_mv"]) < 1e-3
    assert f"when the ties open at {fake_ngspice.T_RELEASE * 1e6:.3f} us" in log
    assert f"enabled at {fake_ngspice.T_ENABLE * 1e6:.3f} us" in log

    # one loop-on run only, from the preset template
    deck = (tmp_path / "run" / "preset" / "channel.sp").read_text()
    assert "rrl_en=1" in deck and "tran 100n 5.03m" in deck and "wrdata preset.dat" in deck
    assert not (tmp_path / "run" / "on").exists() and not (tmp_path / "run" / "off").exists()


def test_preset_charge_that_survives_is_reported(bench):
    done, figures, _ = bench("preset_kept", preset=True)
    assert done.returncode == 0, done.stderr
    assert figures["gate_diff_release_mv"] == pytest.approx(fake_ngspice.GATE_START * 1e3, abs=1e-3)


@pytest.mark.parametrize("mode", ["no_preset_data", "never_released", "garbage", "error_log"])
def test_preset_failures_fail(bench, mode):
    done, figures, log = bench(mode, preset=True)
    assert done.returncode != 0
    assert figures == {}
    assert "failed:" in log


def test_restart_runs_once_to_its_own_stop(bench, tmp_path):
    done, figures, log = bench(restart=True)
    assert done.returncode == 0, done.stderr
    assert list(figures) == PRESET_FIGURES
    assert figures["settle_periods"] == pytest.approx(fake_ngspice.SETTLE, abs=0.01)
    deck = (tmp_path / "run" / "restart" / "channel.sp").read_text()
    assert "rrl_en=1" in deck and "tran 100n 5.53m" in deck
    assert not (tmp_path / "run" / "preset").exists()
