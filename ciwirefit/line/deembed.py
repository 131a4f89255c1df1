"""De-embed stage: the line's Y is the test structure's Y less the open's."""

from pathlib import Path

import numpy as np

from .measure import GRID_RTOL, Measurement, load, save


class DeembedError(ValueError):
    pass


def deembed(y_test, y_open):
    """Y of the line from the test and open measurements, as in section II of the paper."""
    for label, item in (("test", y_test), ("open", y_open)):
        if item.y.shape != item.freq.shape + (2, 2):
            raise DeembedError(f"{label}: Y has shape {item.y.shape} for {item.freq.size} frequencies")
    if y_test.freq.shape != y_open.freq.shape:
        raise DeembedError(f"test has {y_test.freq.size} frequencies, open {y_open.freq.size}")
    if not np.allclose(y_test.freq, y_open.freq, rtol=GRID_RTOL, atol=0.0):
        worst = np.argmax(np.abs(y_test.freq - y_open.freq))
        raise DeembedError(f"frequency grids differ: test {y_test.freq[worst]:.9g} Hz "
                           f"against open {y_open.freq[worst]:.9g} Hz at point {worst}")

    y_line = y_test.y - y_open.y
    return Measurement(freq=y_test.freq.copy(), y=y_line)


def deembed_files(test_npz, open_npz, folder, name="line"):
    """Read the two measurements, write <name>.npz (freq and y) into folder and return its path."""
    line = deembed(load(test_npz), load(open_npz))
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    return save(line, folder / f"{name}.npz")
