"""Datasheet plots: the channel log's settling line and the noise log's group table."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import datasheet_plots  # noqa: E402

NOISE_LOG = """estimate from one held .noise sweep, input-referred at 1000 Hz, densities in nV/rtHz
group                      domain devices     held  chopped   share  held at 151 kHz
input pair                 spun         2    17.40     7.57   49.1%             6.51
plate                      plate        4     7.39     7.39   excl.             7.39
stage1 bias and CMFB       after       55     0.63     0.63    0.3%             0.63
blanking sample: kT/C on 20 pF held for 0.1976 of 25 us, 20.05 in all
  read switches' share 5.5%: 4.72 (in the estimate, 19.1% of it)
"""


def test_settling_line():
    final, periods = datasheet_plots.settling("x\nsettling: final 1.2655 mV; per period from the first P1 after "
                                              "rst_n, mV: 33.240 82.979 0.5\nmore\n")
    assert final == pytest.approx(1.2655)
    assert list(periods) == pytest.approx([33.24, 82.979, 0.5])
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.settling("settling: omitted\n")


def test_noise_groups_take_the_chopped_column_without_the_plate():
    groups = datasheet_plots.noise_groups(NOISE_LOG)
    assert groups == {"input pair": 7.57, "stage1 bias and CMFB": 0.63, "read switches' blanking sample": 4.72}
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.noise_groups(NOISE_LOG.replace("read switches' share", "switches"))
    with pytest.raises(datasheet_plots.PlotError):
        datasheet_plots.noise_groups("no table here\n")
