import math

import numpy as np
import pytest

from ciwirefit import fit, report


def exact_rc_line(r_total, c_total, freq):
    omega = 2 * math.pi * freq
    gamma = np.sqrt(1j * omega * r_total * c_total)
    z0 = np.sqrt(r_total / (1j * omega * c_total))
    y11 = 1 / (np.tanh(gamma) * z0)
    y12 = -1 / (np.sinh(gamma) * z0)
    return np.stack([np.stack([y11, y12], -1), np.stack([y12, y11], -1)], -2)


def test_yfit_error_against_a_hand_calculation():
    freq = np.linspace(50e6, 25e9, 201)
    r_total, c_total = 130.0, 130e-15
    y = exact_rc_line(r_total, c_total, freq)
    result = fit.fit_line(freq, y, pins=["Ls", "Lsk", "Rsub"])
    rs, cox = result["elements"]["Rs"], result["elements"]["Cox"]

    # by hand at the top frequency: measured blocks from the Pi back-solution, model blocks 1/Rs and jwCox
    k = 200
    omega = 2 * math.pi * freq[k]
    y11, y12 = y[k, 0, 0], y[k, 0, 1]
    y1 = np.sqrt(2 * y12 * (y12 - y11))
    y1 = -y1 if y1.real < 0 else y1
    y2 = y11 - y12 - y1
    assert result["error"]["y1"][k] == pytest.approx(abs((1 / rs) / y1 - 1), rel=1e-9)
    assert result["error"]["y2"][k] == pytest.approx(abs((1j * omega * cox) / y2 - 1), rel=1e-9)

    # a two-section lumping of this line leaves about wRC/24 in Y1 at the top
    assert result["error"]["y1"][k] == pytest.approx(omega * r_total * c_total / 24, rel=0.25)


def test_histogram_counts_every_point_once():
    values = [0.0, 5e-5, 2e-4, 2e-3, 5e-3, 2e-2, 5e-2, 0.5]
    counts = report.histogram(values)
    assert counts.sum() == len(values)
    assert list(counts) == [2, 1, 1, 1, 1, 1, 1]
    assert len(report.bin_names()) == len(counts)
