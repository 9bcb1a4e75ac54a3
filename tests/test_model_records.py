"""scripts/model_records.py: spectrum figures, the residual samples' collection and statistics, the document."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))
import model_records  # noqa: E402

STEP = 1e-5


def record(tone=0.7, ripple=0.1, density=1e-4, seconds=2.0, seed=3):
    t = STEP * np.arange(int(round(seconds / STEP)))
    noise = density * math.sqrt(0.5 / STEP) * np.random.default_rng(seed).standard_normal(t.size)
    square = np.sign(np.sin(2 * np.pi * 10e3 * t + 0.1))
    return 0.2 + tone * np.sin(2 * np.pi * 1e3 * t + 0.4) + ripple * math.pi / 4 * square + noise


@pytest.mark.parametrize("tone, ripple, density", [(0.7, 0.1, 1e-4), (0.35, 0.2, 2e-4)])
def test_spectrum_figures_known(tone, ripple, density):
    figures = model_records.spectrum_figures(record(tone, ripple, density), STEP, 0.7e-3, 1000.0)
    assert figures["tone_v"] == pytest.approx(tone, rel=1e-3)
    assert figures["tone_gain_db"] == pytest.approx(20 * math.log10(tone / 0.7e-3), abs=0.01)
    # a square of pi/4 ripple sampled ten times a period has a fundamental of ripple pi / (10 sin(pi/10))
    fundamental = ripple * math.pi / (10 * math.sin(math.pi / 10))
    assert figures["ripple_v"] == pytest.approx(fundamental, rel=1e-3)
    assert figures["ripple_in_v"] == pytest.approx(fundamental / 1000, rel=1e-3)
    assert figures["floor_v"] == pytest.approx(density, rel=0.1)
    assert figures["floor_in_v"] == pytest.approx(density / 1000, rel=0.1)
    assert figures["ripple_noise_v"] == pytest.approx(math.sqrt(2 * density ** 2 / 2.0), rel=0.2)


def test_spectrum_figures_refuse_bad_records():
    with pytest.raises(ValueError):
        model_records.spectrum_figures(record()[:-3], STEP, 0.7e-3, 1000.0)
    with pytest.raises(ValueError):
        model_records.spectrum_figures(record(), STEP, 0.0, 1000.0)
    values = record()
    values[5] = math.nan
    with pytest.raises(ValueError):
        model_records.spectrum_figures(values, STEP, 0.7e-3, 1000.0)


@pytest.mark.parametrize("values, worst, index", [([1.0, 5.0, 3.0], 5.0, 1), ([5.0, 1.0, 3.0], 5.0, 0),
                                                  ([3.0, 1.0, 5.0], 5.0, 2)])
def test_statistics_known(values, worst, index):
    stats = model_records.statistics(values)
    assert stats["count"] == 3 and stats["mean"] == pytest.approx(3.0)
    assert stats["sigma"] == pytest.approx(2.0)
    assert stats["worst"] == worst and stats["worst_index"] == index


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf]])
def test_statistics_refuse(values):
    with pytest.raises(ValueError):
        model_records.statistics(values)


def test_statistics_of_one_value_has_no_sigma():
    assert math.isnan(model_records.statistics([2.0])["sigma"])


def sample(folder, name, text):
    (folder / name).mkdir(parents=True)
    if text is not None:
        (folder / name / "command.log").write_text(text)


def test_collect_samples(tmp_path):
    sample(tmp_path, "tt_sample_1", "corner tt\nripple_uv = 12.5000\n")
    sample(tmp_path, "tt_sample_3", "residual: gain: ngspice exit 0, Error (somewhere)\n")
    sample(tmp_path, "tt_sample_4", "ripple_uv = 1.2.3\n")
    sample(tmp_path, "tt_sample_5", "ripple_uv = 3\nripple_uv = 4\n")
    sample(tmp_path, "tt_sample_6", None)
    sample(tmp_path, "tt_sample_7", "")
    sample(tmp_path, "ss_hot_sample_2", "ripple_uv = 9\n")
    results = model_records.collect(tmp_path, "tt", 7)
    assert results[1] == (12.5, None)
    assert results[2] == (None, "no run folder")
    assert results[3] == (None, "residual: gain: ngspice exit 0, Error (somewhere)")
    assert results[4] == (None, "ripple_uv = 1.2.3")
    assert results[5][0] is None and "2 times" in results[5][1]
    assert results[6] == (None, "no command.log")
    assert results[7] == (None, "empty command.log")
    assert model_records.collect(tmp_path / "missing", "tt", 2) == {1: (None, "no run folder"),
                                                                    2: (None, "no run folder")}


def test_seeds_body_lists_values_and_failures():
    results = {1: (12.5, None), 2: (None, "gain: exit 0, Error (/a/tt_sample_2/gain)"), 3: (41.0, None),
               4: (None, "gain: exit 0, Error (/a/tt_sample_4/gain)"), 5: (None, "no run folder")}
    body = model_records.seeds_body(5, results, 40.0, 120.0, 200.0, None)
    assert "2 of 5 samples printed a figure" in body
    assert "| 2 | 26.750 | 20.153 | 41.000 | 3 | 1 |" in body
    assert "| 2 | 2, 4 | gain: exit 0, Error |" in body and "| 1 | 5 | no run folder |" in body
    body = model_records.seeds_body(2, {1: (None, "x"), 2: (None, "x")}, 40.0, 1.0, 1.0, "signoff sim exited with 1")
    assert "The run failed: signoff sim exited with 1" in body and "0 of 2" in body and "| 2 | 1, 2 | x |" in body


def test_residual_limit(tmp_path):
    assert model_records.residual_limit() == 40.0
    (tmp_path / "limits.toml").write_text('[[spec]]\nname = "x"\nfigure = "gain.gain_db"\nmax = 61\n')
    with pytest.raises(ValueError):
        model_records.residual_limit(tmp_path / "limits.toml")


def test_sections_keep_each_other(tmp_path):
    path = tmp_path / "records.md"
    model_records.write_section(path, model_records.SEEDS, "seeds body")
    model_records.write_section(path, model_records.SPECTRUM, "spectrum body\n\n| a |")
    model_records.write_section(path, model_records.SEEDS, "new seeds body")
    text = path.read_text()
    assert text.startswith("# Model records\n\nThis file is generated by scripts/model_records.py")
    assert model_records.read_sections(text) == {model_records.SPECTRUM: "spectrum body\n\n| a |",
                                                 model_records.SEEDS: "new seeds body"}
    assert text.index(model_records.SPECTRUM) < text.index(model_records.SEEDS)
    with pytest.raises(ValueError):
        model_records.write_section(path, "Other", "body")


def test_spectrum_body_of_a_failed_run():
    body = model_records.spectrum_body({}, {}, "gain: ngspice exit 1", 0.0)
    assert "The record failed: gain: ngspice exit 1" in body and "plots/model_spectrum.png" not in body


def test_spectrum_body_says_when_the_line_is_noise():
    figures = {"ripple_v": 1e-5, "ripple_in_v": 1e-8, "ripple_noise_v": 2e-5, "tone_v": 0.69, "tone_gain_db": 59.9,
               "floor_v": 1.2e-5, "floor_in_v": 1.2e-8, "cpu_s": 500.0}
    results = {"on": (figures, None, None), "off": ({**figures, "ripple_v": 0.1}, None, None)}
    body = model_records.spectrum_body({"GAIN": 1000.0}, results, None, 30.0)
    assert "by 74.0 dB or more" in body and "| GAIN | 1000 |" in body
    results["on"] = ({**figures, "ripple_v": 1e-4}, None, None)
    assert "lowers the 10 kHz line by 60.0 dB." in model_records.spectrum_body({}, results, None, 0.0)


def test_histogram_refuses_a_zero_ripple(tmp_path):
    with pytest.raises(ValueError):
        model_records.histogram_plot(tmp_path / "h.png", [0.0, 1.0], 40.0)
    model_records.histogram_plot(tmp_path / "h.png", [0.2, 1.0], 40.0)
    assert (tmp_path / "h.png").stat().st_size < 100e3
